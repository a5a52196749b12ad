# ------------------------------------------------------------------------------------------------
# assemble.py  rows of devices joined through one trunk channel
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import gdstk

from sursig.cells.devices import Mim, Mos
from sursig.layout import rules
from sursig.layout.guard import draw_guard_ring
from sursig.layout.mim import MimParams, draw_mim
from sursig.layout.mos import MosParams, draw_mos, draw_pair
from sursig.layout.route import Rect, bounds, height, label, rect, rectangle, shift, via_stack, width
from sursig.layout.tap import TAP_WIDTH, TapParams, draw_tap

DEVICE_GAP      = 2.5       # between device boxes in a row
GROUP_GAP       = 3.0       # between a side's group and the middle group of a row
ROW_GAP         = 1.5       # between a row and its tap strip or the next row
CAP_ROW_GAP     = 3.0       # between a tap strip and a row of capacitors
CHANNEL_MARGIN  = 1.5       # between the channel and the nearest row
COLUMN_WIDTH    = 0.30      # met2
COLUMN_PITCH    = 0.60
COLUMN_STEP     = 0.05
TRUNK_WIDTH     = 0.40      # met3
TRUNK_PITCH     = 0.80
TRUNK_END_GAP   = 1.5       # between two trunks that share a track
SUPPLY_WIDTH    = 0.80
RAIL_WIDTH      = 2.0       # met3 over a row's tap strip
RAIL_VIA_PITCH  = 40.0
RAIL_VIA_CUTS   = 2         # along the strip, in each cut layer of a rail's via array
RAIL_VIA_CLEAR  = 0.75      # rail via to a crossing column, centre to centre
RAIL_VIA_MARGIN = 0.4       # tap strap end to a rail via's centre
STRAP_WIDTH     = 3.0       # met4 from a supply trunk across the rails of its side, under wide-metal spacing
LANDING         = 2.0       # capm edge to a capacitor terminal's via
TAB_WIDTH       = 3.0
TAB_GAP         = 1.0       # between the bottom plate's met3 tab and the top plate's met4 tab
TAB_MARGIN      = 0.45      # tab edge to the nearest via centre
STRAP_REACH     = DEVICE_GAP / 2 - 0.3
MIN_TRUNK       = 2.0
SHORT_BLOCK     = 4.0       # a block this much shorter than its row gets its own tap
PASSES          = 8
QUIET_GAP       = 0.6       # more between a quiet gate's strap and its drain strap

# The metal pair that a column's via joins at a terminal of each layer.
COLUMN_VIA = {"met1": ("met1", "met2"), "met3": ("met2", "met3"), "met4": ("met2", "met4")}


class LayoutError(ValueError):
    pass


@dataclass
class Terminal:
    net:   str
    strap: Rect
    owner: str
    layer: str = "met1"
    reach: float = 0.0      # how far past its ends a met1 strap may be drawn out to a column


@dataclass
class Block:
    name:      str
    cell:      gdstk.Cell
    bbox:      Rect         # local
    terminals: list         # (net, local strap, layer)
    nwell:     list         # local nwell rectangles that the row nwell may merge with
    p_type:    bool
    source:    tuple | None = None      # (net, local strap) of a source that may join its row's tap
    capacitor: bool = False
    reach:     float = 0.0
    flipped:   bool = False
    origin:    tuple = (0.0, 0.0)

    def placed(self, box: Rect) -> Rect:
        """A local rectangle in the top cell's coordinates."""
        ox, oy = self.origin
        if self.flipped:
            return rect(box[0] + ox, oy - box[3], box[2] + ox, oy - box[1])
        return shift(box, ox, oy)


@dataclass
class Assembly:
    name:     str
    library:  gdstk.Library = field(default_factory=gdstk.Library)

    def __post_init__(self):
        self.top = self.library.new_cell(self.name)


@dataclass
class Tap:
    net:   str
    strap: Rect
    above: bool


@dataclass
class Column:
    x:        float
    low:      float
    high:     float
    terminal: Terminal
    strap_y:  float
    trunk_y:  float


# ================================================================================================
# Blocks
# ================================================================================================

def mos_block(assembly: Assembly, device: Mos, supplies: tuple, local_ports: tuple, strapped: tuple = (),
              quiet: tuple = ()) -> Block:
    kind = "nfet_01v8_lvt" if device.kind == "nfet" else "pfet_01v8_lvt"
    cell = assembly.library.new_cell(f"{assembly.name}_{device.name}")
    own_supply = supplies[1] if device.kind == "nfet" else supplies[0]
    carries = device.source in (own_supply, *local_ports)
    ports = draw_mos(cell, MosParams(kind, device.w_um, device.l_um, device.fingers),
                     strap_sources=carries or device.source in strapped, strap_drains=device.drain in strapped,
                     gate_space=QUIET_GAP if device.gate in quiet else 0.0)
    terminals = [(device.drain, ports.straps["d"], "met1"), (device.gate, ports.straps["g"], "met1")]
    nwell = [ports.nwell] if ports.nwell else []
    return Block(device.name, cell, ports.bbox, terminals, nwell, device.kind == "pfet",
                 source=(device.source, ports.straps["s"]), reach=STRAP_REACH)


def pair_block(assembly: Assembly, cell_name: str, a: Mos, b: Mos, ring_net: str, well_net: str) -> Block:
    """A common-centroid pair with its nwell tap, inside a closed p+ guard ring."""
    if (a.w_um, a.l_um, a.fingers, a.kind, a.source) != (b.w_um, b.l_um, b.fingers, b.kind, b.source):
        raise LayoutError(f"{a.name} and {b.name} are not a matched pair")
    kind = "nfet_01v8_lvt" if a.kind == "nfet" else "pfet_01v8_lvt"
    pair = draw_pair(cell_name, MosParams(kind, a.w_um, a.l_um, a.fingers))
    assembly.library.add(pair.cell)
    holder = assembly.library.new_cell(f"{cell_name}_ring")
    holder.add(gdstk.Reference(pair.cell))
    terminals = [(a.gate, pair.straps["gate_a"], "met1"), (b.gate, pair.straps["gate_b"], "met1"),
                 (a.drain, pair.straps["drain_a"], "met1"), (b.drain, pair.straps["drain_b"], "met1"),
                 (a.source, pair.straps["source"], "met1")]
    inner = pair.bbox
    if pair.nwell is not None:
        length = rules.snap(width(pair.diffusion))
        x0 = rules.snap(pair.diffusion[0])
        upper = draw_tap(holder, TapParams("ntap", length), (x0, rules.snap(pair.bbox[3] + ROW_GAP)))
        lower = draw_tap(holder, TapParams("ntap", length), (x0, rules.snap(pair.bbox[1] - ROW_GAP - TAP_WIDTH)))
        well = bounds([pair.nwell, upper.nwell, lower.nwell])
        rectangle(holder, "nwell", well)
        terminals += [(well_net, upper.strap, "met1"), (well_net, lower.strap, "met1")]
        inner = bounds([pair.bbox, upper.bbox, lower.bbox, well])
    ring = draw_guard_ring(holder, tuple(rules.snap_up(v) if i > 1 else rules.snap_down(v)
                                         for i, v in enumerate(inner)))
    # The ring's local top side faces the channel in either orientation.
    terminals.append((ring_net, ring.straps[2], "met1"))
    return Block(a.name + "+" + b.name, holder, ring.bbox, terminals, [], False)


def cap_block(assembly: Assembly, mim: Mim, mirrored: bool) -> Block:
    """A MiM capacitor with a met3 tab of its bottom plate and a met4 tab of its top plate.

    Both tabs leave the local top edge, side by side, and end in a landing for a column's via
    held clear of the capm edge.
    """
    cell = assembly.library.new_cell(f"{assembly.name}_{mim.name}")
    ports = draw_mim(cell, MimParams(mim.w_um, mim.l_um))
    capm = ports.capm
    middle = rules.snap((capm[0] + capm[2]) / 2)
    inner = TAB_GAP / 2
    left = (max(capm[0], middle - inner - TAB_WIDTH), middle - inner)
    right = (middle + inner, min(capm[2], middle + inner + TAB_WIDTH))
    for span in (left, right):
        if span[1] - span[0] < 2 * TAB_MARGIN:
            raise LayoutError(f"{mim.name}: {mim.w_um} um is too narrow for the landings of both plates")
    bottom_span, top_span = (right, left) if mirrored else (left, right)
    landing = rules.snap(capm[3] + LANDING)
    reach = rules.snap(landing + TAB_MARGIN)
    rectangle(cell, "met3", rect(bottom_span[0], capm[3], bottom_span[1], reach))
    rectangle(cell, "met4", rect(top_span[0], capm[3] - 1.0, top_span[1], reach))
    half = COLUMN_WIDTH / 2
    terminals = [(mim.bottom, rect(bottom_span[0] + TAB_MARGIN, landing - half, bottom_span[1] - TAB_MARGIN,
                                   landing + half), "met3"),
                 (mim.top, rect(top_span[0] + TAB_MARGIN, landing - half, top_span[1] - TAB_MARGIN,
                                landing + half), "met4")]
    box = rect(ports.bbox[0], ports.bbox[1], ports.bbox[2], reach)
    return Block(mim.name, cell, box, terminals, [], False, capacitor=True)


# ================================================================================================
# Rows
# ================================================================================================

def group_width(blocks: list) -> float:
    return sum(width(block.bbox) for block in blocks) + DEVICE_GAP * max(0, len(blocks) - 1)


def row_starts(groups: tuple) -> list:
    """Left edge of each group: the middle group centred on x = 0, the sides packed against it."""
    left, middle, right = groups
    if middle:
        half = group_width(middle) / 2
        return [-half - GROUP_GAP - group_width(left), -half, half + GROUP_GAP]
    return [-GROUP_GAP / 2 - group_width(left), 0.0, GROUP_GAP / 2]


def place_rows(assembly: Assembly, rows: list, above: bool, start_y: float, supply: dict) -> tuple[list, list]:
    """Rows of blocks outward from the channel, each with its tap strip on the far side.

    Blocks above the channel are mirrored, so that every block turns its sources away from
    the channel and toward its row's tap.
    """
    terminals, taps = [], []
    y = start_y
    for groups in rows:
        blocks = [block for group in groups for block in group]
        capacitors = all(block.capacitor for block in blocks)
        if not capacitors and any(block.capacitor for block in blocks):
            raise LayoutError(f"{assembly.name}: capacitors take a row of their own")
        if capacitors:
            y = rules.snap(y + (CAP_ROW_GAP - ROW_GAP) * (1 if above else -1))
        row_height = max(height(block.bbox) for block in blocks)
        row_boxes, row_wells = [], []
        p_row = any(block.p_type for block in blocks)
        for group, start in zip(groups, row_starts(groups)):
            x = start
            for block in group:
                block.flipped = above
                if above:
                    origin = (rules.snap(x - block.bbox[0]), rules.snap(y + block.bbox[3]))
                else:
                    origin = (rules.snap(x - block.bbox[0]), rules.snap(y - block.bbox[3]))
                block.origin = origin
                assembly.top.add(gdstk.Reference(block.cell, origin, x_reflection=above))
                placed = block.placed(block.bbox)
                row_boxes.append(placed)
                row_wells += [block.placed(well) for well in block.nwell]
                for net, strap, layer in block.terminals:
                    terminals.append(Terminal(net, block.placed(strap), block.name, layer, block.reach))
                x = placed[2] + DEVICE_GAP

        extent = bounds(row_boxes)
        if capacitors:
            y = rules.snap(extent[3] + ROW_GAP) if above else rules.snap(extent[1] - ROW_GAP)
            continue

        tap_kind = "ntap" if p_row else "ptap"
        tap_net = supply[tap_kind]
        tap_y = rules.snap(extent[3] + ROW_GAP) if above else rules.snap(extent[1] - ROW_GAP - TAP_WIDTH)
        row_tap = draw_tap(assembly.top, TapParams(tap_kind, rules.snap(width(extent))), (rules.snap(extent[0]), tap_y))
        taps.append(Tap(tap_net, row_tap.strap, above))
        if p_row:
            row_wells.append(row_tap.nwell)

        # Short blocks get their own tap, jumped to the row tap, to keep every diffusion near a tap.
        own_taps = {}
        for block, box in zip(blocks, row_boxes):
            if (p_row and not block.p_type) or height(extent) - height(box) < SHORT_BLOCK:
                continue
            y0 = rules.snap(box[3] + ROW_GAP) if above else rules.snap(box[1] - ROW_GAP - TAP_WIDTH)
            tap = draw_tap(assembly.top, TapParams(tap_kind, rules.snap(width(box))), (rules.snap(box[0]), y0))
            own_taps[block.name] = tap
            if p_row:
                row_wells.append(tap.nwell)
            middle = rules.snap((box[0] + box[2]) / 2)
            low, high = sorted((tap.strap[1], row_tap.strap[3])) if above else sorted((row_tap.strap[1], tap.strap[3]))
            rectangle(assembly.top, "met1", rect(middle - 0.15, low, middle + 0.15, high))

        # A source on the tap's net joins the row tap through a sheet of met1 as wide as the device.
        for block in blocks:
            if block.source is None:
                continue
            net, strap = block.source[0], block.placed(block.source[1])
            if net != tap_net:
                terminals.append(Terminal(net, strap, block.name, reach=block.reach))
                continue
            if above:
                sheet = rect(strap[0], strap[1], strap[2], row_tap.strap[3])
            else:
                sheet = rect(strap[0], row_tap.strap[1], strap[2], strap[3])
            rectangle(assembly.top, "met1", sheet)

        if p_row:
            for group in contiguous_wells(blocks, row_boxes):
                span = bounds(group)
                wells = [clip_x(well, span) for well in row_wells if well[2] > span[0] and well[0] < span[2]]
                rectangle(assembly.top, "nwell", bounds(group + wells))

        outer = bounds([row_tap.bbox, extent])
        y = rules.snap(outer[3] + ROW_GAP) if above else rules.snap(outer[1] - ROW_GAP)
    return terminals, taps


def contiguous_wells(blocks: list, boxes: list) -> list:
    """Runs of neighbouring p-type blocks, each to be covered by one nwell with the tap."""
    groups, current = [], []
    for block, box in zip(blocks, boxes):
        if block.p_type:
            current.append(box)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    return groups


def clip_x(box: Rect, span: Rect) -> Rect:
    return rect(max(box[0], span[0]), box[1], min(box[2], span[2]), box[3])


# ================================================================================================
# Channel
# ================================================================================================

def trunk_extent(span: tuple) -> tuple[float, float]:
    low, high = span[0] - 0.3, span[1] + 0.3
    if high - low < MIN_TRUNK:
        high = low + MIN_TRUNK
    return rules.snap(low), rules.snap(high)


def pack_tracks(order: list, spans: dict, supplies: tuple) -> dict:
    """Track of each net, vss at 0 and vdd on top.

    Two nets whose trunks overlap keep their order from the floorplan; nets apart along the
    channel share a track.
    """
    tracks, laid = {}, []
    for net in order:
        if net in supplies:
            continue
        low, high = trunk_extent(spans[net])
        below = [tracks[other] for other, (start, end) in laid
                 if high + TRUNK_END_GAP > start and low < end + TRUNK_END_GAP]
        tracks[net] = max(below, default=0) + 1
        laid.append((net, (low, high)))
    tracks[supplies[1]] = 0
    tracks[supplies[0]] = max(tracks.values(), default=0) + 1
    return tracks


def track_heights(tracks: dict, supplies: tuple) -> tuple[dict, float]:
    """Centre of each track, bottom first, and the channel's height."""
    top = tracks[supplies[0]]
    centres = {0: CHANNEL_MARGIN + SUPPLY_WIDTH / 2}
    y = CHANNEL_MARGIN + SUPPLY_WIDTH + (TRUNK_PITCH - TRUNK_WIDTH)
    for index in range(1, top):
        centres[index] = y + TRUNK_WIDTH / 2
        y += TRUNK_PITCH
    centres[top] = y + SUPPLY_WIDTH / 2
    heights = {net: rules.snap(centres[index]) for net, index in tracks.items()}
    return heights, rules.snap(y + SUPPLY_WIDTH + CHANNEL_MARGIN)


def column_range(terminal: Terminal) -> tuple[float, float]:
    strap = terminal.strap
    if terminal.layer == "met1":
        return strap[0] - terminal.reach + 0.25, strap[2] + terminal.reach - 0.25
    return strap[0], strap[2]


def targets(terminals: list, supplies: tuple) -> dict:
    """Where each net's columns would rather stand: the mean of its terminals along x."""
    sums = {}
    for terminal in terminals:
        total, count = sums.get(terminal.net, (0.0, 0))
        sums[terminal.net] = (total + (terminal.strap[0] + terminal.strap[2]) / 2, count + 1)
    return {net: total / count for net, (total, count) in sums.items() if net not in supplies}


def preferred_x(terminal: Terminal, aims: dict) -> float:
    low, high = column_range(terminal)
    aim = aims.get(terminal.net, (terminal.strap[0] + terminal.strap[2]) / 2)
    return min(max(aim, low), high)


def allocate_columns(terminals: list, heights: dict, aims: dict) -> list:
    """One met2 column a terminal, as near its net's other terminals as the columns allow.

    Terminals go narrowest first. One that finds no free column is moved ahead of the others,
    after any moved before it, and the allocation starts again.
    """
    first = []
    while True:
        order = first + sorted((terminal for terminal in terminals if terminal not in first),
                               key=lambda terminal: width(terminal.strap))
        placed, blocked = place_columns(order, heights, aims)
        if blocked is None:
            return placed
        if blocked in first:
            raise LayoutError(f"no free column for {blocked.net} of {blocked.owner}")
        first.append(blocked)


def place_columns(order: list, heights: dict, aims: dict) -> tuple[list, Terminal | None]:
    """Columns in the given order, up to the first terminal that finds none."""
    placed = []
    for terminal in order:
        if terminal.net not in heights:
            raise LayoutError(f"net {terminal.net} of {terminal.owner} has no trunk")
        strap_y = (terminal.strap[1] + terminal.strap[3]) / 2
        trunk_y = heights[terminal.net]
        low, high = min(strap_y, trunk_y) - 0.3, max(strap_y, trunk_y) + 0.3
        left, right = column_range(terminal)
        aim = preferred_x(terminal, aims)
        steps = int((right - left) / COLUMN_STEP + 1e-6)
        # A column of the same net may stand on one already placed, and is tried there first.
        shared = sorted({other.x for other in placed if other.terminal.net == terminal.net and left <= other.x <= right},
                        key=lambda x: abs(x - aim))
        candidates = shared + sorted((rules.snap(left + k * COLUMN_STEP) for k in range(steps + 1)),
                                     key=lambda x: abs(x - aim))
        for x in candidates:
            clear = all(abs(x - other.x) >= COLUMN_PITCH or high < other.low or low > other.high
                        or (other.terminal.net == terminal.net and other.x == x)
                        for other in placed)
            if clear:
                placed.append(Column(x, low, high, terminal, strap_y, trunk_y))
                break
        else:
            return placed, terminal
    return placed, None


def column_spans(columns: list) -> dict:
    spans = {}
    for column in columns:
        low, high = spans.get(column.terminal.net, (column.x, column.x))
        spans[column.terminal.net] = (min(low, column.x), max(high, column.x))
    return spans


def draw_columns(assembly: Assembly, columns: list) -> None:
    for column in columns:
        x, terminal = column.x, column.terminal
        strap = terminal.strap
        if terminal.layer == "met1" and (x - 0.2 < strap[0] or x + 0.2 > strap[2]):
            reach = rect(min(strap[0], x - 0.2), strap[1], max(strap[2], x + 0.2), strap[3])
            rectangle(assembly.top, "met1", reach)
        lower, upper = COLUMN_VIA[terminal.layer]
        via_stack(assembly.top, lower, upper, x, column.strap_y, along="x")
        via_stack(assembly.top, "met2", "met3", x, column.trunk_y, along="x")
        rectangle(assembly.top, "met2", rect(rules.snap(x - COLUMN_WIDTH / 2), rules.snap(min(column.strap_y, column.trunk_y)),
                                             rules.snap(x + COLUMN_WIDTH / 2), rules.snap(max(column.strap_y, column.trunk_y))))


def draw_trunks(assembly: Assembly, heights: dict, spans: dict, supplies: tuple) -> None:
    for net, y in heights.items():
        if net not in spans:
            raise LayoutError(f"net {net} has a trunk but no terminal")
        low, high = spans[net] if net in supplies else trunk_extent(spans[net])
        half = (SUPPLY_WIDTH if net in supplies else TRUNK_WIDTH) / 2
        rectangle(assembly.top, "met3", rect(low, rules.snap(y - half), high, rules.snap(y + half)))


# ================================================================================================
# Supply
# ================================================================================================

def cut_count(span: float, size: float, space: float, margin: float) -> int:
    return max(1, int((span - 2 * margin + space) / (size + space) + 1e-6))


def draw_supplies(assembly: Assembly, taps: list, heights: dict, extent: tuple, columns: list,
                  supplies: tuple) -> None:
    """A met3 rail over every tap strip of its side's supply, and one met4 strap down to the trunk.

    A device's source joins its row's tap strip through met1 as wide as the device, and the
    rails and the strap carry its current on to the trunk without passing through a column.
    The supplies are drawn as a tree of few wide pieces, since Magic's resistance extraction
    turns every loop of a mesh into resistors that the benches then carry.
    """
    low, high = extent
    for net, above in ((supplies[0], True), (supplies[1], False)):
        rails = [tap for tap in taps if tap.net == net and tap.above == above]
        trunk_y = heights[net]
        for tap in rails:
            centre = rules.snap((tap.strap[1] + tap.strap[3]) / 2)
            rectangle(assembly.top, "met3", rect(low, centre - RAIL_WIDTH / 2, high, centre + RAIL_WIDTH / 2))
            crossing = [column.x for column in columns if column.low <= centre <= column.high]
            for spot in rail_via_spots(tap.strap, crossing):
                via_stack(assembly.top, "met1", "met3", spot, centre, columns=RAIL_VIA_CUTS, along="x")
        if not rails:
            continue

        outer = max(rails, key=lambda tap: abs(tap.strap[1] - trunk_y))
        outer_y = rules.snap((outer.strap[1] + outer.strap[3]) / 2)
        if above:
            y0, y1 = trunk_y - SUPPLY_WIDTH / 2, outer_y + RAIL_WIDTH / 2
        else:
            y0, y1 = outer_y - RAIL_WIDTH / 2, trunk_y + SUPPLY_WIDTH / 2
        rectangle(assembly.top, "met4", rect(-STRAP_WIDTH / 2, y0, STRAP_WIDTH / 2, y1))
        columns_across = cut_count(STRAP_WIDTH, rules.VIA3_SIZE, rules.VIA3_SPACE, rules.MET3_ENCLOSE_VIA3_END)
        for y, across in [(trunk_y, SUPPLY_WIDTH)] + [(rules.snap((tap.strap[1] + tap.strap[3]) / 2), RAIL_WIDTH)
                                                      for tap in rails]:
            rows = cut_count(across, rules.VIA3_SIZE, rules.VIA3_SPACE, rules.MET3_ENCLOSE_VIA3)
            via_stack(assembly.top, "met3", "met4", 0.0, y, columns=columns_across, rows=rows, along="x")


def rail_via_spots(strap: Rect, crossing: list) -> list:
    """Via centres at most a pitch apart along a tap strap, each moved to the nearest spot clear of the columns."""
    first, last = strap[0] + RAIL_VIA_MARGIN, strap[2] - RAIL_VIA_MARGIN
    if last < first:
        first = last = (strap[0] + strap[2]) / 2
    count = math.ceil((last - first) / RAIL_VIA_PITCH - 1e-9) + 1
    step = (last - first) / (count - 1) if count > 1 else 0.0
    spots = []
    for index in range(count):
        aim = rules.snap(first + index * step)
        reach = int(min(RAIL_VIA_PITCH / 2, last - first) / COLUMN_STEP + 1e-6)
        for offset in sorted(range(-reach, reach + 1), key=abs):
            spot = rules.snap(aim + offset * COLUMN_STEP)
            if (first - 1e-9 <= spot <= last + 1e-9 and spot not in spots
                    and all(abs(spot - other) >= RAIL_VIA_CLEAR - 1e-9 for other in crossing)):
                spots.append(spot)
                break
    if not spots:
        raise LayoutError(f"no spot for a rail via on the tap strap at {strap}: columns cross it all along")
    return spots


# ================================================================================================
# The cell
# ================================================================================================

def build(name: str, devices: list, top_rows: list, bottom_rows: list, net_order: list, ports: list,
          pair: tuple | None = None, supplies: tuple = ("vdd", "vss"), local_ports: tuple = (),
          strapped: tuple = (), quiet: tuple = ()) -> gdstk.Library:
    """Rows named by device, listed from the channel outward; nets bottom to top in the channel.

    Each row is a left, a middle and a right group of devices or capacitors. A local port is
    labelled on its one terminal, without a trunk. A device's drain or source on a strapped net
    carries met1 along its strips, and a device whose gate is on a quiet net keeps its gate strap
    further from its drain strap.
    """
    tracks = None
    for _ in range(PASSES):
        assembly, terminals, taps, channel = lay_out(name, devices, top_rows, bottom_rows, pair, supplies,
                                                     local_ports, tracks, net_order, strapped, quiet)
        aims = targets(terminals, supplies)
        if tracks is None:
            spans = {}
            for terminal in terminals:
                x = preferred_x(terminal, aims)
                low, high = spans.get(terminal.net, (x, x))
                spans[terminal.net] = (min(low, x), max(high, x))
            tracks = pack_tracks(channel_order(name, net_order, spans, supplies), spans, supplies)
            continue
        heights, _ = track_heights(tracks, supplies)
        columns = allocate_columns(terminals, heights, aims)
        spans = column_spans(columns)
        packed = pack_tracks(channel_order(name, net_order, spans, supplies), spans, supplies)
        if packed == tracks:
            break
        tracks = packed
    else:
        raise LayoutError(f"{name}: the channel's tracks did not settle in {PASSES} passes")

    drawn = assembly.top.bounding_box()
    extent = (rules.snap(min(drawn[0][0], min(s[0] for s in spans.values()) - 1.0)),
              rules.snap(max(drawn[1][0], max(s[1] for s in spans.values()) + 1.0)))
    for net in supplies:
        spans[net] = extent
    draw_columns(assembly, columns)
    draw_trunks(assembly, heights, spans, supplies)
    draw_supplies(assembly, taps, heights, extent, columns, supplies)

    for port in ports:
        if port in local_ports:
            continue
        if port not in heights:
            raise LayoutError(f"{name}: port {port} has no trunk")
        low, high = spans[port]
        middle = 0.0 if port in supplies else (low + high) / 2
        label(assembly.top, "met3", port, rules.snap(middle), heights[port])
    return assembly.library


def channel_order(name: str, net_order: list, spans: dict, supplies: tuple) -> list:
    unknown = sorted(set(spans) - set(net_order) - set(supplies))
    if unknown:
        raise LayoutError(f"{name}: nets without a trunk: {', '.join(unknown)}")
    idle = [net for net in net_order if net not in spans and net not in supplies]
    if idle:
        raise LayoutError(f"{name}: nets with a trunk but no terminal: {', '.join(idle)}")
    return net_order


def lay_out(name: str, devices: list, top_rows: list, bottom_rows: list, pair: tuple | None, supplies: tuple,
            local_ports: tuple, tracks: dict | None, net_order: list, strapped: tuple = (),
            quiet: tuple = ()) -> tuple:
    """Blocks and rows around a channel of the given tracks; the terminals that need columns."""
    assembly = Assembly(name)
    by_name = {device.name: device for device in devices}
    used = set()

    def blocks_of(rows):
        result = []
        for row in rows:
            groups = []
            for index, group in enumerate(row):
                blocks = []
                for entry in group:
                    if pair is not None and entry == pair[0]:
                        a, b = by_name[pair[1]], by_name[pair[2]]
                        blocks.append(pair_block(assembly, pair[0], a, b, supplies[1], supplies[0]))
                        used.update((pair[1], pair[2]))
                    elif isinstance(by_name.get(entry), Mos):
                        blocks.append(mos_block(assembly, by_name[entry], supplies, local_ports, strapped, quiet))
                        used.add(entry)
                    elif isinstance(by_name.get(entry), Mim):
                        blocks.append(cap_block(assembly, by_name[entry], index == 2))
                        used.add(entry)
                    else:
                        raise LayoutError(f"{name}: row entry {entry} is not a device of the cell")
                groups.append(blocks)
            if len(groups) != 3:
                raise LayoutError(f"{name}: a row is a left, a middle and a right group, not {len(groups)} groups")
            result.append(tuple(groups))
        return result

    top_blocks = blocks_of(top_rows)
    bottom_blocks = blocks_of(bottom_rows)
    missing = [device.name for device in devices if device.name not in used]
    if missing:
        raise LayoutError(f"{name}: devices not placed: {', '.join(missing)}")

    if tracks is None:
        channel = 2 * CHANNEL_MARGIN
    else:
        _, channel = track_heights(tracks, supplies)
    supply = {"ntap": supplies[0], "ptap": supplies[1]}
    terminals, taps = place_rows(assembly, top_blocks, True, channel + CHANNEL_MARGIN, supply)
    below, below_taps = place_rows(assembly, bottom_blocks, False, -CHANNEL_MARGIN, supply)
    terminals += below
    taps += below_taps

    # Taps of the other supply than their side's reach the channel through a column.
    for tap in taps:
        if tap.net != (supplies[0] if tap.above else supplies[1]):
            terminals.append(Terminal(tap.net, tap.strap, "tap row"))

    for net in local_ports:
        own = [terminal for terminal in terminals if terminal.net == net]
        if len(own) != 1:
            raise LayoutError(f"{name}: local port {net} has {len(own)} terminals, not one")
        strap = own[0].strap
        label(assembly.top, own[0].layer, net, rules.snap((strap[0] + strap[2]) / 2),
              rules.snap((strap[1] + strap[3]) / 2))
    wired = [terminal for terminal in terminals if terminal.net not in local_ports]
    return assembly, wired, taps, channel
