# ------------------------------------------------------------------------------------------------
# assemble.py  rows of devices joined through one trunk channel
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass, field

import gdstk

from sursig.cells.devices import Mim, Mos
from sursig.layout import rules
from sursig.layout.guard import draw_guard_ring
from sursig.layout.mim import MimParams, draw_mim
from sursig.layout.mos import MosParams, draw_mos, draw_pair
from sursig.layout.route import Rect, bounds, grow, height, label, rect, rectangle, shift, via_stack, width
from sursig.layout.tap import TAP_WIDTH, TapParams, draw_tap

DEVICE_GAP      = 2.0       # between device boxes in a row
ROW_GAP         = 1.5       # between a row and its tap strip or the next row
CHANNEL_MARGIN  = 1.5       # between the channel and the nearest row
COLUMN_WIDTH    = 0.30      # met2
COLUMN_PITCH    = 0.60
COLUMN_STEP     = 0.05
TRUNK_WIDTH     = 0.40      # met3
TRUNK_PITCH     = 0.80
SUPPLY_WIDTH    = 0.80
CAP_GAP         = 2.0       # capm edge to the nearest foreign met3, beyond capm.2b
STRAP_REACH     = DEVICE_GAP / 2 - 0.3
MIN_TRUNK       = 2.0
SHORT_BLOCK     = 4.0       # a block this much shorter than its row gets its own tap


class LayoutError(ValueError):
    pass


@dataclass
class Terminal:
    net:   str
    strap: Rect
    owner: str


@dataclass
class Block:
    name:      str
    cell:      gdstk.Cell
    bbox:      Rect         # local
    terminals: list         # (net, local strap)
    nwell:     list         # local nwell rectangles that the row nwell may merge with
    p_type:    bool
    origin:    tuple = (0.0, 0.0)


@dataclass
class Assembly:
    name:     str
    library:  gdstk.Library = field(default_factory=gdstk.Library)

    def __post_init__(self):
        self.top = self.library.new_cell(self.name)


# ================================================================================================
# Blocks
# ================================================================================================

def mos_block(assembly: Assembly, device: Mos) -> Block:
    kind = "nfet_01v8_lvt" if device.kind == "nfet" else "pfet_01v8_lvt"
    cell = assembly.library.new_cell(f"{assembly.name}_{device.name}")
    ports = draw_mos(cell, MosParams(kind, device.w_um, device.l_um, device.fingers))
    terminals = [(device.drain, ports.straps["d"]), (device.gate, ports.straps["g"]),
                 (device.source, ports.straps["s"])]
    nwell = [ports.nwell] if ports.nwell else []
    return Block(device.name, cell, ports.bbox, terminals, nwell, device.kind == "pfet")


def pair_block(assembly: Assembly, cell_name: str, a: Mos, b: Mos, ring_net: str, well_net: str) -> Block:
    """A common-centroid pair with its nwell tap, inside a closed p+ guard ring."""
    if (a.w_um, a.l_um, a.fingers, a.kind, a.source) != (b.w_um, b.l_um, b.fingers, b.kind, b.source):
        raise LayoutError(f"{a.name} and {b.name} are not a matched pair")
    kind = "nfet_01v8_lvt" if a.kind == "nfet" else "pfet_01v8_lvt"
    pair = draw_pair(cell_name, MosParams(kind, a.w_um, a.l_um, a.fingers))
    assembly.library.add(pair.cell)
    holder = assembly.library.new_cell(f"{cell_name}_ring")
    holder.add(gdstk.Reference(pair.cell))
    terminals = [(a.gate, pair.straps["gate_a"]), (b.gate, pair.straps["gate_b"]),
                 (a.drain, pair.straps["drain_a"]), (b.drain, pair.straps["drain_b"]),
                 (a.source, pair.straps["source"])]
    inner = pair.bbox
    if pair.nwell is not None:
        length = rules.snap(width(pair.diffusion))
        x0 = rules.snap(pair.diffusion[0])
        upper = draw_tap(holder, TapParams("ntap", length), (x0, rules.snap(pair.bbox[3] + ROW_GAP)))
        lower = draw_tap(holder, TapParams("ntap", length), (x0, rules.snap(pair.bbox[1] - ROW_GAP - TAP_WIDTH)))
        well = bounds([pair.nwell, upper.nwell, lower.nwell])
        rectangle(holder, "nwell", well)
        terminals += [(well_net, upper.strap), (well_net, lower.strap)]
        inner = bounds([pair.bbox, upper.bbox, lower.bbox, well])
    ring = draw_guard_ring(holder, tuple(rules.snap_up(v) if i > 1 else rules.snap_down(v)
                                         for i, v in enumerate(inner)))
    terminals.append((ring_net, ring.straps[0]))
    return Block(a.name + "+" + b.name, holder, ring.bbox, terminals, [], False)


# ================================================================================================
# Rows
# ================================================================================================

def place_rows(assembly: Assembly, rows: list, above: bool, start_y: float, supply: dict) -> list:
    """Rows of blocks outward from the channel, each with its tap strip on the far side."""
    terminals = []
    y = start_y
    for blocks in rows:
        row_height = max(height(block.bbox) for block in blocks)
        x = 0.0
        row_boxes, row_wells = [], []
        p_row = any(block.p_type for block in blocks)
        for block in blocks:
            if above:
                origin = (rules.snap(x - block.bbox[0]), rules.snap(y - block.bbox[1]))
            else:
                origin = (rules.snap(x - block.bbox[0]), rules.snap(y - block.bbox[3]))
            block.origin = origin
            assembly.top.add(gdstk.Reference(block.cell, origin))
            placed = shift(block.bbox, *origin)
            row_boxes.append(placed)
            row_wells += [shift(well, *origin) for well in block.nwell]
            for net, strap in block.terminals:
                terminals.append(Terminal(net, shift(strap, *origin), block.name))
            x = placed[2] + DEVICE_GAP

        extent = bounds(row_boxes)
        tap_kind = "ntap" if p_row else "ptap"
        tap_y = rules.snap(extent[3] + ROW_GAP) if above else rules.snap(extent[1] - ROW_GAP - TAP_WIDTH)
        row_tap = draw_tap(assembly.top, TapParams(tap_kind, rules.snap(width(extent))), (rules.snap(extent[0]), tap_y))
        terminals.append(Terminal(supply[tap_kind], row_tap.strap, f"{tap_kind} row"))
        if p_row:
            row_wells.append(row_tap.nwell)

        # Short blocks get their own tap, jumped to the row tap, to keep every diffusion near a tap.
        for block, box in zip(blocks, row_boxes):
            if (p_row and not block.p_type) or height(extent) - height(box) < SHORT_BLOCK:
                continue
            y0 = rules.snap(box[3] + ROW_GAP) if above else rules.snap(box[1] - ROW_GAP - TAP_WIDTH)
            tap = draw_tap(assembly.top, TapParams(tap_kind, rules.snap(width(box))), (rules.snap(box[0]), y0))
            if p_row:
                row_wells.append(tap.nwell)
            middle = rules.snap((box[0] + box[2]) / 2)
            low, high = sorted((tap.strap[1], row_tap.strap[3])) if above else sorted((row_tap.strap[1], tap.strap[3]))
            rectangle(assembly.top, "met1", rect(middle - 0.15, low, middle + 0.15, high))

        if p_row:
            for group in contiguous_wells(blocks, row_boxes):
                span = bounds(group)
                wells = [clip_x(well, span) for well in row_wells if well[2] > span[0] and well[0] < span[2]]
                rectangle(assembly.top, "nwell", bounds(group + wells))

        outer = bounds([row_tap.bbox, extent])
        y = rules.snap(outer[3] + ROW_GAP) if above else rules.snap(outer[1] - ROW_GAP)
    return terminals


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

def trunk_heights(nets: list, supplies: set) -> tuple[dict, float]:
    """Track centre of each net, bottom first, and the channel's height."""
    y = CHANNEL_MARGIN
    tracks = {}
    for net in nets:
        half = (SUPPLY_WIDTH if net in supplies else TRUNK_WIDTH) / 2
        y += half
        tracks[net] = rules.snap(y)
        y += half + (TRUNK_PITCH - TRUNK_WIDTH)
    return tracks, rules.snap(y + CHANNEL_MARGIN)


def allocate_columns(terminals: list, tracks: dict) -> list:
    """One met2 column a terminal, at an x clear of every column whose span it shares."""
    placed = []
    order = sorted(terminals, key=lambda t: width(t.strap))
    for terminal in order:
        if terminal.net not in tracks:
            raise LayoutError(f"net {terminal.net} of {terminal.owner} has no trunk")
        strap_y = (terminal.strap[1] + terminal.strap[3]) / 2
        trunk_y = tracks[terminal.net]
        low, high = min(strap_y, trunk_y) - 0.3, max(strap_y, trunk_y) + 0.3
        left = terminal.strap[0] - STRAP_REACH + 0.25
        right = terminal.strap[2] + STRAP_REACH - 0.25
        middle = (terminal.strap[0] + terminal.strap[2]) / 2
        steps = int((right - left) / COLUMN_STEP)
        candidates = sorted((rules.snap(left + k * COLUMN_STEP) for k in range(steps + 1)),
                            key=lambda x: abs(x - middle))
        for x in candidates:
            clear = all(abs(x - other[0]) >= COLUMN_PITCH or high < other[1] or low > other[2]
                        for other in placed)
            if clear:
                placed.append((x, low, high, terminal, strap_y, trunk_y))
                break
        else:
            raise LayoutError(f"no free column for {terminal.net} of {terminal.owner}")
    return placed


def draw_columns(assembly: Assembly, columns: list) -> dict:
    spans = {}
    for x, _, _, terminal, strap_y, trunk_y in columns:
        strap = terminal.strap
        if x - 0.2 < strap[0] or x + 0.2 > strap[2]:
            reach = rect(min(strap[0], x - 0.2), strap[1], max(strap[2], x + 0.2), strap[3])
            rectangle(assembly.top, "met1", reach)
        via_stack(assembly.top, "met1", "met2", x, strap_y, along="x")
        via_stack(assembly.top, "met2", "met3", x, trunk_y, along="x")
        rectangle(assembly.top, "met2", rect(rules.snap(x - COLUMN_WIDTH / 2), rules.snap(min(strap_y, trunk_y)),
                                             rules.snap(x + COLUMN_WIDTH / 2), rules.snap(max(strap_y, trunk_y))))
        low, high = spans.get(terminal.net, (x, x))
        spans[terminal.net] = (min(low, x), max(high, x))
    return spans


def draw_trunks(assembly: Assembly, tracks: dict, spans: dict, supplies: set, reach: dict) -> None:
    for net, y in tracks.items():
        if net not in spans:
            raise LayoutError(f"net {net} has a trunk but no terminal")
        low, high = spans[net]
        low, high = low - 0.3, max(high + 0.3, reach.get(net, high))
        if high - low < MIN_TRUNK:
            high = low + MIN_TRUNK
        half = (SUPPLY_WIDTH if net in supplies else TRUNK_WIDTH) / 2
        rectangle(assembly.top, "met3", rect(rules.snap(low), rules.snap(y - half), rules.snap(high), rules.snap(y + half)))


# ================================================================================================
# The cell
# ================================================================================================

def build(name: str, devices: list, top_rows: list, bottom_rows: list, net_order: list, ports: list,
          pair: tuple | None = None, supplies: tuple = ("vdd", "vss")) -> gdstk.Library:
    """Rows named by device, listed from the channel outward; nets bottom to top in the channel."""
    assembly = Assembly(name)
    by_name = {device.name: device for device in devices}
    mims = [device for device in devices if isinstance(device, Mim)]
    used = set()

    def blocks_of(rows):
        result = []
        for row in rows:
            blocks = []
            for entry in row:
                if pair is not None and entry == pair[0]:
                    a, b = by_name[pair[1]], by_name[pair[2]]
                    blocks.append(pair_block(assembly, pair[0], a, b, supplies[1], supplies[0]))
                    used.update((pair[1], pair[2]))
                else:
                    if entry not in by_name or not isinstance(by_name[entry], Mos):
                        raise LayoutError(f"{name}: row entry {entry} is not a transistor of the cell")
                    blocks.append(mos_block(assembly, by_name[entry]))
                    used.add(entry)
            result.append(blocks)
        return result

    top_blocks = blocks_of(top_rows)
    bottom_blocks = blocks_of(bottom_rows)
    missing = [d.name for d in devices if isinstance(d, Mos) and d.name not in used]
    if missing:
        raise LayoutError(f"{name}: transistors not placed: {', '.join(missing)}")

    supply_set = set(supplies)
    tracks, channel = trunk_heights(net_order, supply_set)
    supply = {"ntap": supplies[0], "ptap": supplies[1]}
    terminals = place_rows(assembly, top_blocks, True, channel + CHANNEL_MARGIN, supply)
    terminals += place_rows(assembly, bottom_blocks, False, -CHANNEL_MARGIN, supply)

    nets = {terminal.net for terminal in terminals} | {m.top for m in mims} | {m.bottom for m in mims}
    unknown = sorted(nets - set(tracks))
    if unknown:
        raise LayoutError(f"{name}: nets without a trunk: {', '.join(unknown)}")

    columns = allocate_columns(terminals, tracks)
    spans = draw_columns(assembly, columns)
    right = max(high for _, high in spans.values()) + 1.0
    drawn = assembly.top.bounding_box()
    cap_x = max(right, drawn[1][0] if drawn else right)
    reach = place_caps(assembly, mims, tracks, right, cap_x)
    for mim in mims:
        spans.setdefault(mim.top, (right, right))
        spans.setdefault(mim.bottom, (right, right))
    draw_trunks(assembly, tracks, spans, supply_set, reach)

    for port in ports:
        if port not in tracks:
            raise LayoutError(f"{name}: port {port} has no trunk")
        low, high = spans[port]
        label(assembly.top, "met3", port, rules.snap((low + high) / 2), tracks[port])
    return assembly.library


def place_caps(assembly: Assembly, mims: list, tracks: dict, right: float, cap_x: float) -> dict:
    """MiM capacitors right of the channel, stacked, each reached by its two trunks."""
    reach = {}
    if not mims:
        return reach
    x = rules.snap(cap_x + 0.5 + CAP_GAP)
    centre = sum(tracks[m.bottom] for m in mims) / len(mims)
    ordered = sorted(mims, key=lambda m: tracks[m.bottom])
    heights = [m.l_um + 2 * rules.MET3_ENCLOSE_CAPM for m in ordered]
    total = sum(heights) + CAP_GAP * (len(ordered) - 1)
    y = rules.snap(centre - total / 2)
    for mim, tall in zip(ordered, heights):
        origin = (x + rules.MET3_ENCLOSE_CAPM, rules.snap(y + rules.MET3_ENCLOSE_CAPM))
        ports = draw_mim(assembly.top, MimParams(mim.w_um, mim.l_um), origin)
        for net, plate in ((mim.bottom, ports.bottom), (mim.top, ports.capm)):
            track = tracks[net]
            if not plate[1] + 0.5 <= track <= plate[3] - 0.5:
                raise LayoutError(f"{mim.name}: trunk of {net} at y = {track} misses the plate "
                                  f"from {plate[1]} to {plate[3]}")
        reach[mim.bottom] = ports.bottom[0] + 0.5
        via_x = rules.snap(right + 0.3)
        reach[mim.top] = via_x + 0.3
        stack = via_stack(assembly.top, "met3", "met4", via_x, tracks[mim.top], along="x")
        half = TRUNK_WIDTH / 2
        rectangle(assembly.top, "met4", rect(rules.snap(via_x - 0.2), rules.snap(tracks[mim.top] - half),
                                             rules.snap(ports.capm[0] + 1.0), rules.snap(tracks[mim.top] + half)))
        y = rules.snap(y + tall + CAP_GAP)
    return reach
