# ------------------------------------------------------------------------------------------------
# mos.py  multi-finger lvt transistors in gdstk
# ------------------------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from sursig.layout import rules
from sursig.layout.route import Rect, bounds, cut_row, fit_area, grow, rect, rectangle

MODELS = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

MINIMUM_LENGTH = {
    "nfet_01v8_lvt": (rules.POLY_WIDTH,      "poly.1a"),
    "pfet_01v8_lvt": (rules.PFET_LVT_LENGTH, "poly.1b"),
}

# A contact row holds its cuts this far in from the met1 strap's long edges.
ROW_INSET   = rules.MET1_ENCLOSE_MCON_END
ROW_HEIGHT  = round(rules.MCON_SIZE + 2 * ROW_INSET, 3)
ROW_SPACE   = rules.MET1_SPACE

# Diffusion beyond the outer poly: contact, gate clearance and the diffusion's end enclosure.
END_LENGTH  = round(max(rules.DIFF_ENCLOSE_LICON_END + rules.LICON_SIZE + rules.LICON_GATE_SPACE,
                        rules.DIFF_EXTEND_POLY), 3)
# Poly to poly across one contacted source or drain.
STRIP_GAP   = round(max(rules.LICON_SIZE + 2 * rules.LICON_GATE_SPACE, rules.POLY_SPACE,
                        rules.DIFF_EXTEND_POLY), 3)


# ================================================================================================
# Parameters and results
# ================================================================================================

@dataclass(frozen=True)
class MosParams:
    kind:    str        # nfet_01v8_lvt or pfet_01v8_lvt
    w_um:    float      # width of one finger
    l_um:    float
    fingers: int

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.kind}: unknown device; the devices are {', '.join(MODELS)}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.kind}: finger count {self.fingers} must be a whole number of at least 1")
        for name, value in (("w_um", self.w_um), ("l_um", self.l_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"{self.kind}: {name} = {value} must be a positive length")
            if not rules.on_grid(value):
                raise ValueError(f"{self.kind}: {name} = {value} um is off the {rules.GRID} um grid (x.1b)")
        if self.w_um < rules.CHANNEL_WIDTH - 1e-9:
            raise ValueError(f"{self.kind}: finger width {self.w_um} um is under the "
                             f"{rules.CHANNEL_WIDTH} um minimum channel width (difftap.2)")
        length, rule = MINIMUM_LENGTH[self.kind]
        if self.l_um < length - 1e-9:
            raise ValueError(f"{self.kind}: length {self.l_um} um is under the {length} um minimum ({rule})")

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def p_type(self) -> bool:
        return self.kind.startswith("pfet")


@dataclass(frozen=True)
class MosPorts:
    straps:    dict             # "d", "g", "s" to the met1 strap
    bbox:      Rect
    diffusion: Rect
    nwell:     Rect | None = None


@dataclass(frozen=True)
class PairLayout:
    cell:      gdstk.Cell
    straps:    dict             # gate_a, gate_b, drain_a, drain_b, source to the met1 strap
    bbox:      Rect
    order:     str              # finger order from left to right, A and B
    diffusion: Rect
    nwell:     Rect | None = None
    # Crossings routed on met2 inside the pair cell; none, since every strap is a met1 row.
    met2_crossings: bool = False


# ================================================================================================
# Finger plan
# ================================================================================================

@dataclass(frozen=True)
class Row:
    name:    str
    gate:    bool
    members: tuple              # strip indices for a source or drain row, finger indices for a gate row
    space:   float = 0.0        # more than the least spacing to the row inside it


@dataclass(frozen=True)
class Plan:
    params:  MosParams
    above:   list               # rows above the diffusion, innermost first
    below:   list               # rows below the diffusion, innermost first

    @property
    def pitch(self) -> float:
        return round(self.params.l_um + STRIP_GAP, 3)

    def finger(self, index: int) -> Rect:
        x0 = END_LENGTH + index * self.pitch
        return rect(x0, 0.0, x0 + self.params.l_um, self.params.w_um)

    def strip_contact_x(self, index: int) -> float:
        return rules.snap(index * self.pitch + rules.DIFF_ENCLOSE_LICON_END)

    @property
    def diffusion(self) -> Rect:
        count = self.params.fingers
        return rect(0.0, 0.0, 2 * END_LENGTH + count * self.params.l_um + (count - 1) * STRIP_GAP, self.params.w_um)


def gate_clearance(plan: Plan, shared: bool) -> float:
    """Least distance from the diffusion edge to a gate row's met1 strap."""
    contact = max(rules.POLY_LICON_DIFF_SPACE, rules.NPC_GATE_SPACE + rules.NPC_ENCLOSE_POLY_LICON)
    if plan.params.p_type:
        contact = max(contact, rules.IMPLANT_ENCLOSE_DIFF + rules.POLY_LICON_PSDM_SPACE)
    if not shared:
        # Fingers of the other gate end in a cap here, and the bar must clear it.
        contact = max(contact, rules.POLY_EXTEND_DIFF + rules.POLY_SPACE + rules.POLY_ENCLOSE_LICON_END)
    return rules.snap_up(contact - ROW_INSET)


def row_spans(plan: Plan, rows: list, upward: bool, shared: bool) -> dict:
    """The y span of each row's met1 strap, stacked outward from the diffusion."""
    spans, reach = {}, 0.0
    for index, row in enumerate(rows):
        start = gate_clearance(plan, shared) if row.gate else 0.0
        if index:
            start = max(start, rules.snap_up(reach + ROW_SPACE + row.space))
        reach = start + ROW_HEIGHT
        if upward:
            spans[row.name] = (plan.params.w_um + start, plan.params.w_um + reach)
        else:
            spans[row.name] = (-reach, -start)
    return spans


# ================================================================================================
# Diffusion geometry
# ================================================================================================

@dataclass(frozen=True)
class Diffusion:
    """Drain and source area and perimeter of one finger, averaged over a device's fingers.

    Each strip goes to the fingers beside it in equal shares, and its perimeter includes the
    gate edges, as Magic's extraction reports them for the kit's models (permod = 1).
    """

    ad_um2: float
    as_um2: float
    pd_um:  float
    ps_um:  float


def strip_length(strip: int, fingers: int) -> float:
    return END_LENGTH if strip in (0, fingers) else STRIP_GAP


def diffusion_shares(w_um: float, sides: str, drains: set) -> dict:
    """Per-finger drain and source geometry of each side of one diffusion.

    sides names the side of each finger from the left; drains holds the strip indices that are
    drains, and every other strip is a source.
    """
    fingers = len(sides)
    totals  = {side: {"ad_um2": 0.0, "as_um2": 0.0, "pd_um": 0.0, "ps_um": 0.0} for side in set(sides)}
    for strip in range(fingers + 1):
        length     = strip_length(strip, fingers)
        neighbours = [finger for finger in (strip - 1, strip) if 0 <= finger < fingers]
        area, perimeter = length * w_um / len(neighbours), 2 * (length + w_um) / len(neighbours)
        terminal   = "d" if strip in drains else "s"
        for finger in neighbours:
            totals[sides[finger]][f"a{terminal}_um2"] += area
            totals[sides[finger]][f"p{terminal}_um"]  += perimeter
    return {side: Diffusion(**{key: round(value / sides.count(side), 6) for key, value in values.items()})
            for side, values in totals.items()}


def single_diffusion(w_um: float, fingers: int) -> Diffusion:
    """draw_mos: drains on the odd strips."""
    return diffusion_shares(w_um, "A" * fingers, {strip for strip in range(fingers + 1) if strip % 2})["A"]


def pair_diffusion(w_um: float, fingers_per_side: int) -> dict:
    """draw_pair: drains on the even strips, sides A and B in ABBA order."""
    order = pair_order(fingers_per_side)
    return diffusion_shares(w_um, order, {strip for strip in range(len(order) + 1) if strip % 2 == 0})


# ================================================================================================
# Drawing
# ================================================================================================

def draw(cell: gdstk.Cell, plan: Plan, origin: tuple[float, float],
         strapped: tuple = ()) -> tuple[dict, Rect, Rect, Rect | None]:
    params   = plan.params
    ox, oy   = rules.snap(origin[0]), rules.snap(origin[1])
    if not (rules.on_grid(origin[0]) and rules.on_grid(origin[1])):
        raise ValueError(f"{params.kind}: origin {origin} is off the {rules.GRID} um grid (x.1b)")
    shared   = len({row.name for row in plan.above + plan.below if row.gate}) == 1
    spans    = row_spans(plan, plan.above, True, shared) | row_spans(plan, plan.below, False, shared)
    drawn    = []

    def put(layer: str, box: Rect) -> Rect:
        placed = rect(box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)
        drawn.append(rectangle(cell, layer, placed))
        return placed

    diffusion = plan.diffusion
    left, right = diffusion[0], diffusion[2]
    contact_count, contact_offset = cut_row(params.w_um, rules.LICON_SIZE, rules.LICON_SPACE,
                                            rules.DIFF_ENCLOSE_LICON)

    # Diffusion, implant and threshold adjust
    put("diff", diffusion)
    put("psdm" if params.p_type else "nsdm", grow(diffusion, rules.IMPLANT_ENCLOSE_DIFF))
    lvtn  = grow(diffusion, rules.LVTN_ENCLOSE_GATE)
    put("lvtn", lvtn)
    nwell = put("nwell", grow(lvtn, rules.NWELL_ENCLOSE_LVTN)) if params.p_type else None

    # Source and drain contacts
    straps = {}
    where  = {}
    for row in plan.above + plan.below:
        if not row.gate:
            for strip in row.members:
                where[strip] = row.name

    for strip in range(params.fingers + 1):
        x0      = plan.strip_contact_x(strip)
        x1      = x0 + rules.LICON_SIZE
        bottom  = contact_offset
        top     = bottom + contact_count * (rules.LICON_SIZE + rules.LICON_SPACE) - rules.LICON_SPACE
        for index in range(contact_count):
            y0 = bottom + index * (rules.LICON_SIZE + rules.LICON_SPACE)
            put("licon1", rect(x0, y0, x1, y0 + rules.LICON_SIZE))
        span    = spans[where[strip]]
        cut_y0  = span[0] + ROW_INSET
        li_y0   = min(bottom - rules.LI_ENCLOSE_LICON_END, cut_y0)
        li_y1   = max(top + rules.LI_ENCLOSE_LICON_END, cut_y0 + rules.MCON_SIZE)
        put("li1", rect(x0, li_y0, x1, li_y1))
        put("mcon", rect(x0, cut_y0, x1, cut_y0 + rules.MCON_SIZE))

    # Gate fingers, bars and contacts
    for row in plan.above + plan.below:
        if not row.gate:
            continue
        span     = spans[row.name]
        cut_y0   = span[0] + ROW_INSET
        contacts = []
        for finger in row.members:
            box    = plan.finger(finger)
            middle = rules.snap_down((box[0] + box[2]) / 2 - rules.LICON_SIZE / 2)
            contacts.append(rect(middle, cut_y0, middle + rules.LICON_SIZE, cut_y0 + rules.MCON_SIZE))
        reach    = bounds(contacts)
        fingers  = bounds(plan.finger(finger) for finger in row.members)
        bar      = rect(min(fingers[0], reach[0] - rules.POLY_ENCLOSE_LICON),
                        reach[1] - rules.POLY_ENCLOSE_LICON_END,
                        max(fingers[2], reach[2] + rules.POLY_ENCLOSE_LICON),
                        reach[3] + rules.POLY_ENCLOSE_LICON_END)
        put("poly", bar)
        put("npc", grow(reach, rules.NPC_ENCLOSE_POLY_LICON))
        for contact in contacts:
            put("licon1", contact)
            put("mcon", contact)
        # Separate li1 pads where they clear each other, so that the bar and the strap meet only
        # at the cuts; a third path along the row multiplies the resistors Magic extracts.
        pads = [fit_area(grow(contact, rules.LI_ENCLOSE_LICON_END, 0.0), rules.LI_AREA) for contact in contacts]
        if all(right[0] - left[2] >= rules.LI_SPACE - 1e-9 for left, right in zip(pads, pads[1:])):
            for pad in pads:
                put("li1", pad)
        else:
            put("li1", fit_area(grow(reach, rules.LI_ENCLOSE_LICON_END, 0.0), rules.LI_AREA))
        for finger in row.members:
            box = plan.finger(finger)
            if span[0] > params.w_um:
                put("poly", rect(box[0], -rules.POLY_EXTEND_DIFF, box[2], bar[3]))
            else:
                put("poly", rect(box[0], bar[1], box[2], params.w_um + rules.POLY_EXTEND_DIFF))

    # Fingers that no gate row below or above reaches keep their plain end caps.
    gated = {finger for row in plan.above + plan.below if row.gate for finger in row.members}
    for finger in range(params.fingers):
        if finger not in gated:
            box = plan.finger(finger)
            put("poly", rect(box[0], -rules.POLY_EXTEND_DIFF, box[2], params.w_um + rules.POLY_EXTEND_DIFF))

    # Met1 over the strips of strapped rows
    for row in plan.above + plan.below:
        if row.name not in strapped:
            continue
        for box in strip_straps(plan, spans, row):
            cuts = cuts_along_strip(box, spans[row.name], row in plan.above)
            if cuts:
                put("met1", box)
            for cut in cuts:
                put("mcon", cut)

    # Met1 straps
    for name, span in spans.items():
        straps[name] = put("met1", rect(left, span[0], right, span[1]))

    return straps, bounds(drawn), rect(left + ox, oy, right + ox, params.w_um + oy), nwell


def strip_straps(plan: Plan, spans: dict, row: Row) -> list[Rect]:
    """Met1 along each strip of a source or drain row, from its strap across the diffusion.

    The li1 of a strip is about 13 ohm a square, so a wide finger's current crosses hundreds
    of ohms of it; met1 over the strip, contacted along its length, carries it instead.
    """
    upward = row in plan.above
    side, other = (plan.above, plan.below) if upward else (plan.below, plan.above)
    if row.gate or side[0] is not row:
        raise ValueError(f"{plan.params.kind}: only the source or drain row next to the diffusion can be strapped")
    span = spans[row.name]
    if upward:
        low = spans[other[0].name][1] + rules.MET1_SPACE if other else 0.0
        high = span[1]
    else:
        low = span[0]
        high = spans[other[0].name][0] - rules.MET1_SPACE if other else plan.params.w_um
    boxes = []
    for strip in row.members:
        x0 = plan.strip_contact_x(strip)
        boxes.append(rect(x0 - rules.MET1_ENCLOSE_MCON, low, x0 + rules.LICON_SIZE + rules.MET1_ENCLOSE_MCON, high))
    return boxes


def cuts_along_strip(box: Rect, strap: tuple, upward: bool) -> list[Rect]:
    """Mcon cuts on a strip's met1 over the diffusion, clear of the cut in its strap."""
    low  = box[1] + rules.MET1_ENCLOSE_MCON_END
    high = box[3] - rules.MET1_ENCLOSE_MCON_END
    if upward:
        high = min(high, strap[0] + ROW_INSET - rules.MCON_SPACE)
    else:
        low = max(low, strap[1] - ROW_INSET + rules.MCON_SPACE)
    count, offset = cut_row(high - low, rules.MCON_SIZE, rules.MCON_SPACE, 0.0)
    x0 = box[0] + rules.MET1_ENCLOSE_MCON
    cuts = []
    for index in range(count):
        y0 = rules.snap(low + offset + index * (rules.MCON_SIZE + rules.MCON_SPACE))
        cuts.append(rect(x0, y0, x0 + rules.MCON_SIZE, y0 + rules.MCON_SIZE))
    return cuts


# ================================================================================================
# Single device
# ================================================================================================

def draw_mos(cell: gdstk.Cell, params: MosParams, origin: tuple[float, float] = (0.0, 0.0),
             strap_sources: bool = False, strap_drains: bool = False, gate_space: float = 0.0) -> MosPorts:
    """One transistor with its fingers in one diffusion whose lower left corner is at origin.

    Sources are the even strips counted from the left and meet the strap below the diffusion;
    drains meet the strap above it, and the gate strap lies above the drain strap. With
    strap_sources, met1 runs along each source strip as well, and with strap_drains along each
    drain strip. gate_space widens the gap between the drain strap and the gate strap.
    """
    strips = range(params.fingers + 1)
    plan   = Plan(params,
                  above=[Row("d", False, tuple(s for s in strips if s % 2)),
                         Row("g", True, tuple(range(params.fingers)), gate_space)],
                  below=[Row("s", False, tuple(s for s in strips if s % 2 == 0))])
    strapped = (("s",) if strap_sources else ()) + (("d",) if strap_drains else ())
    straps, bbox, diffusion, nwell = draw(cell, plan, origin, strapped)
    return MosPorts(straps, bbox, diffusion, nwell)


# ================================================================================================
# Differential pair
# ================================================================================================

def pair_order(fingers_per_side: int) -> str:
    return "".join("ABBA"[index % 4] for index in range(2 * fingers_per_side))


def draw_pair(name: str, params: MosParams, origin: tuple[float, float] = (0.0, 0.0)) -> PairLayout:
    """Two matched transistors in one diffusion, fingers in ABBA order, in a new cell.

    params.fingers counts the fingers of one side. Drains are the even strips and alternate
    between A and B; sources are the odd strips and are shared. From the bottom, the met1
    rows are gate_b, source, then the diffusion, then drain_a, drain_b and gate_a.
    """
    if params.fingers % 2:
        raise ValueError(f"{params.kind}: a common-centroid pair needs an even finger count a side, "
                         f"not {params.fingers}")
    order  = pair_order(params.fingers)
    total  = MosParams(params.kind, params.w_um, params.l_um, len(order))
    strips = range(len(order) + 1)

    def drain_side(strip: int) -> str:
        return order[strip - 1] if strip else order[0]

    plan = Plan(total,
                above=[Row("drain_a", False, tuple(s for s in strips if s % 2 == 0 and drain_side(s) == "A")),
                       Row("drain_b", False, tuple(s for s in strips if s % 2 == 0 and drain_side(s) == "B")),
                       Row("gate_a", True, tuple(i for i, side in enumerate(order) if side == "A"))],
                below=[Row("source", False, tuple(s for s in strips if s % 2)),
                       Row("gate_b", True, tuple(i for i, side in enumerate(order) if side == "B"))])
    cell = gdstk.Cell(name)
    straps, bbox, diffusion, nwell = draw(cell, plan, origin)
    return PairLayout(cell, straps, bbox, order, diffusion, nwell)
