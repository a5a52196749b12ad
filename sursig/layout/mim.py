# ------------------------------------------------------------------------------------------------
# mim.py  cap_mim_m3_1 unit capacitor
# ------------------------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from sursig.layout import rules
from sursig.layout.route import Rect, cut_row, grow, rect, rectangle

MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class MimParams:
    w_um: float             # capm along x
    l_um: float             # capm along y

    def __post_init__(self):
        for name, value in (("w_um", self.w_um), ("l_um", self.l_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"cap_mim_m3_1: {name} = {value} must be a positive length")
            if not rules.on_grid(value):
                raise ValueError(f"cap_mim_m3_1: {name} = {value} um is off the {rules.GRID} um grid (x.1b)")
            if value < rules.CAPM_WIDTH - 1e-9:
                raise ValueError(f"cap_mim_m3_1: {name} = {value} um is under the {rules.CAPM_WIDTH} um "
                                 f"minimum capm width (capm.1)")


@dataclass(frozen=True)
class MimPorts:
    bottom: Rect            # met3 bottom plate
    top:    Rect            # met4 over the top plate
    capm:   Rect
    bbox:   Rect


def draw_mim(cell: gdstk.Cell, params: MimParams, origin: tuple[float, float] = (0.0, 0.0)) -> MimPorts:
    """One MiM capacitor whose capm has its lower left corner at origin.

    Route the bottom plate on met3 at least 1.34 um from the capm edge of any other plate.
    """
    if not (rules.on_grid(origin[0]) and rules.on_grid(origin[1])):
        raise ValueError(f"cap_mim_m3_1: origin {origin} is off the {rules.GRID} um grid (x.1b)")
    x, y   = origin
    capm   = rect(x, y, x + params.w_um, y + params.l_um)
    bottom = rectangle(cell, "met3", grow(capm, rules.MET3_ENCLOSE_CAPM))
    rectangle(cell, "capm", capm)

    # Via3 array from the top plate to met4
    columns, left = cut_row(params.w_um, rules.VIA3_SIZE, rules.VIA3_SPACE, rules.CAPM_ENCLOSE_VIA3)
    rows, low     = cut_row(params.l_um, rules.VIA3_SIZE, rules.VIA3_SPACE, rules.CAPM_ENCLOSE_VIA3)
    pitch = rules.VIA3_SIZE + rules.VIA3_SPACE
    for column in range(columns):
        for row in range(rows):
            x0 = x + left + column * pitch
            y0 = y + low + row * pitch
            rectangle(cell, "via3", rect(x0, y0, x0 + rules.VIA3_SIZE, y0 + rules.VIA3_SIZE))

    top = rectangle(cell, "met4", capm)
    return MimPorts(bottom, top, capm, bottom)
