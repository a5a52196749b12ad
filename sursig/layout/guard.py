# ------------------------------------------------------------------------------------------------
# guard.py  closed p+ guard ring
# ------------------------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from sursig.layout import rules
from sursig.layout.route import Rect, grow, height, rect, rectangle, spread_cuts, width

RING_WIDTH      = round(rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON_END, 3)
LOCAL_WIDTH     = round(rules.LICON_SIZE + 2 * rules.LI_ENCLOSE_LICON_END, 3)
STRAP_WIDTH     = round(rules.MCON_SIZE + 2 * rules.MET1_ENCLOSE_MCON_END, 3)

# Single stacked contacts this far apart along the ring, for the reason given at the tap's
# CONTACT_PITCH.
CONTACT_PITCH   = 2.0

# From the inner rectangle to the ring's tap. Any diffusion, tap, nwell, implant, poly, li1
# or met1 inside the rectangle then clears the ring.
GUARD_CLEARANCE = rules.snap_up(max(rules.DIFF_SPACE, rules.PTAP_NWELL_SPACE, rules.IMPLANT_OPPOSITE_SPACE,
                                     rules.LI_SPACE - (RING_WIDTH - LOCAL_WIDTH) / 2,
                                     rules.MET1_SPACE - (RING_WIDTH - STRAP_WIDTH) / 2, rules.POLY_TAP_SPACE))


@dataclass(frozen=True)
class GuardRing:
    straps: tuple           # met1 sides: bottom, right, top, left
    outer:  Rect            # met1 ring, outer edge
    inner:  Rect            # met1 ring, inner edge
    tap:    Rect            # tap ring, outer edge
    bbox:   Rect


def frame(outside: Rect, inside: Rect) -> list[Rect]:
    """The four sides between two nested rectangles: bottom, right, top, left."""
    return [rect(outside[0], outside[1], outside[2], inside[1]),
            rect(inside[2], outside[1], outside[2], outside[3]),
            rect(outside[0], inside[3], outside[2], outside[3]),
            rect(outside[0], outside[1], inside[0], outside[3])]


def ring_cuts(cell: gdstk.Cell, path: Rect, margin: float) -> None:
    """Stacked licon and mcon cuts on a rectangular path, the bottom and top rows running corner to corner."""
    size   = rules.LICON_SIZE
    half   = size / 2
    cuts   = []
    for y in (path[1], path[3]):
        row = rect(path[0] - half - margin, y - half, path[2] + half + margin, y + half)
        cuts += spread_cuts(cell, "licon1", row, size, CONTACT_PITCH, margin)
    low    = path[1] + half + CONTACT_PITCH / 2
    high   = path[3] - half - CONTACT_PITCH / 2
    if high - low >= size - 1e-9:
        for x in (path[0], path[2]):
            cuts += spread_cuts(cell, "licon1", rect(x - half, low, x + half, high), size, CONTACT_PITCH, 0.0)
    for cut in cuts:
        rectangle(cell, "mcon", cut)


def draw_guard_ring(cell: gdstk.Cell, inner: Rect, clearance: float = GUARD_CLEARANCE) -> GuardRing:
    """A closed p+ tap ring around inner, contacted all round up to a met1 ring."""
    if inner[2] <= inner[0] or inner[3] <= inner[1]:
        raise ValueError(f"guard ring: inner rectangle {inner} is empty")
    if not all(rules.on_grid(value) for value in (*inner, clearance)):
        raise ValueError(f"guard ring: inner rectangle {inner} or clearance {clearance} is off the "
                         f"{rules.GRID} um grid (x.1b)")
    if clearance < GUARD_CLEARANCE - 1e-9:
        raise ValueError(f"guard ring: clearance {clearance} um is under the {GUARD_CLEARANCE} um "
                         f"that difftap.3 needs")
    hole = grow(inner, rules.snap(clearance))
    implant_hole = grow(hole, -rules.IMPLANT_ENCLOSE_DIFF)
    if min(width(implant_hole), height(implant_hole)) < rules.IMPLANT_SPACE - 1e-9:
        raise ValueError(f"guard ring: inner rectangle {inner} leaves a psdm hole under the "
                         f"{rules.IMPLANT_SPACE} um psdm spacing (n/psd.2)")
    outside = grow(hole, RING_WIDTH)

    # Tap and implant
    for side in frame(outside, hole):
        rectangle(cell, "tap", side)
    implant = grow(outside, rules.IMPLANT_ENCLOSE_DIFF)
    for side in frame(implant, implant_hole):
        rectangle(cell, "psdm", side)

    # Contacts all round
    path = grow(hole, RING_WIDTH / 2)
    ring_cuts(cell, path, rules.TAP_ENCLOSE_LICON_END - (RING_WIDTH - rules.LICON_SIZE) / 2)
    for side in frame(grow(path, LOCAL_WIDTH / 2), grow(path, -LOCAL_WIDTH / 2)):
        rectangle(cell, "li1", side)
    outer_strap = grow(path, STRAP_WIDTH / 2)
    inner_strap = grow(path, -STRAP_WIDTH / 2)
    straps      = tuple(rectangle(cell, "met1", side) for side in frame(outer_strap, inner_strap))
    return GuardRing(straps, outer_strap, inner_strap, outside, implant)
