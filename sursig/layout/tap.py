# ------------------------------------------------------------------------------------------------
# tap.py  substrate and nwell tap strips
# ------------------------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from sursig.layout import rules
from sursig.layout.route import Rect, bounds, fit_area, grow, height, rect, rectangle, spread_cuts, width

# Across the strip the contact keeps the end enclosure on both sides, so that either
# side may be read as its end.
TAP_WIDTH   = round(rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON_END, 3)
STRAP_WIDTH = round(rules.MCON_SIZE + 2 * rules.MET1_ENCLOSE_MCON_END, 3)

# A tap carries only well and substrate current, so single stacked contacts this far apart
# hold it. Magic's resistance extraction makes a node of every licon and mcon cut, and a
# strip contacted along its whole length put thousands of them on the supplies.
CONTACT_PITCH = 10.0

KINDS = {
    "ptap": "substrate tap",
    "ntap": "nwell tap",
}


# ================================================================================================
# Parameters and results
# ================================================================================================

@dataclass(frozen=True)
class TapParams:
    kind:      str          # ptap (p+ in the substrate) or ntap (n+ in its own nwell)
    length_um: float
    vertical:  bool = False

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.kind}: unknown tap; the taps are {', '.join(KINDS)}")
        value = self.length_um
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{KINDS[self.kind]}: length_um = {value} must be a positive length")
        if not rules.on_grid(value):
            raise ValueError(f"{KINDS[self.kind]}: length {value} um is off the {rules.GRID} um grid (x.1b)")
        if value < TAP_WIDTH - 1e-9:
            raise ValueError(f"{KINDS[self.kind]}: length {value} um is under the {TAP_WIDTH} um that one "
                             f"contact needs (licon.1, licon.7)")


@dataclass(frozen=True)
class TapPorts:
    strap: Rect             # met1 along the strip
    tap:   Rect
    bbox:  Rect
    nwell: Rect | None = None


# ================================================================================================
# Drawing
# ================================================================================================

def draw_tap(cell: gdstk.Cell, params: TapParams, origin: tuple[float, float] = (0.0, 0.0)) -> TapPorts:
    """A tap strip whose lower left corner is at origin, contacted up to met1 at stacks along its length."""
    if not (rules.on_grid(origin[0]) and rules.on_grid(origin[1])):
        raise ValueError(f"{KINDS[params.kind]}: origin {origin} is off the {rules.GRID} um grid (x.1b)")
    x, y   = origin
    along  = "y" if params.vertical else "x"
    if params.vertical:
        tap = rect(x, y, x + TAP_WIDTH, y + params.length_um)
    else:
        tap = rect(x, y, x + params.length_um, y + TAP_WIDTH)
    drawn  = [rectangle(cell, "tap", tap)]

    # Implant and well
    implant = "psdm" if params.kind == "ptap" else "nsdm"
    drawn.append(rectangle(cell, implant, grow(tap, rules.IMPLANT_ENCLOSE_DIFF)))
    nwell = None
    if params.kind == "ntap":
        nwell = grow(tap, rules.NWELL_ENCLOSE_NTAP)
        nwell = grow(nwell, max(0.0, rules.snap_up((rules.NWELL_WIDTH - width(nwell)) / 2)),
                     max(0.0, rules.snap_up((rules.NWELL_WIDTH - height(nwell)) / 2)))
        drawn.append(rectangle(cell, "nwell", nwell))

    # Contacts to met1
    contacts = spread_cuts(cell, "licon1", tap, rules.LICON_SIZE, CONTACT_PITCH, rules.TAP_ENCLOSE_LICON_END)
    pads = []
    for contact in contacts:
        rectangle(cell, "mcon", contact)
        pad = grow(contact, rules.LI_ENCLOSE_LICON_END, 0.0) if along == "x" else grow(contact, 0.0, rules.LI_ENCLOSE_LICON_END)
        pads.append(rectangle(cell, "li1", fit_area(pad, rules.LI_AREA, along)))
    local = bounds(pads)
    if along == "x":
        middle = (tap[1] + tap[3]) / 2
        strap  = rect(tap[0], middle - STRAP_WIDTH / 2, tap[2], middle + STRAP_WIDTH / 2)
    else:
        middle = (tap[0] + tap[2]) / 2
        strap  = rect(middle - STRAP_WIDTH / 2, tap[1], middle + STRAP_WIDTH / 2, tap[3])
    strap = rectangle(cell, "met1", fit_area(strap, rules.MET1_AREA, along))
    drawn += [local, strap]
    return TapPorts(strap, tap, bounds(drawn), nwell)


def substrate_tap(cell: gdstk.Cell, length_um: float, origin: tuple[float, float] = (0.0, 0.0),
                  vertical: bool = False) -> TapPorts:
    return draw_tap(cell, TapParams("ptap", length_um, vertical), origin)


def nwell_tap(cell: gdstk.Cell, length_um: float, origin: tuple[float, float] = (0.0, 0.0),
              vertical: bool = False) -> TapPorts:
    return draw_tap(cell, TapParams("ntap", length_um, vertical), origin)
