# ------------------------------------------------------------------------------------------------
# rules.py  sky130A design rules and GDS layers
# ------------------------------------------------------------------------------------------------
# Values are in um (areas in um2). Each one was checked against the kit's decks,
# magic/sky130A.tech (drc style, full variant) and klayout/drc/sky130A_mr.drc.

import math
from dataclasses import dataclass


# ================================================================================================
# Grid
# ================================================================================================

GRID                      = 0.005   # SkyWater SKY130 PDK documentation, Periphery rules, x.1b


def units(value: float) -> int:
    """A length in whole grid steps; it must already lie on the grid."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid (x.1b)")
    return steps


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def snap_down(value: float) -> float:
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def on_grid(value: float) -> bool:
    return abs(round(value / GRID) * GRID - value) < 1e-6


# ================================================================================================
# Layers
# ================================================================================================

# GDS layer and datatype, as in klayout/tech/sky130A.lyp and the kit's GDS map.
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}

# Text purpose of each routing layer, where port names go.
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

METALS = ("li1", "met1", "met2", "met3", "met4")


# ================================================================================================
# Wells, implants and threshold adjust
# ================================================================================================

NWELL_WIDTH               = 0.84    # SkyWater SKY130 PDK documentation, Periphery rules, nwell.1
NWELL_SPACE               = 1.27    # SkyWater SKY130 PDK documentation, Periphery rules, nwell.2a
NWELL_ENCLOSE_PDIFF       = 0.18    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.8
NWELL_ENCLOSE_NTAP        = 0.18    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.10
NDIFF_NWELL_SPACE         = 0.34    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.9
PTAP_NWELL_SPACE          = 0.13    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.11

IMPLANT_WIDTH             = 0.38    # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.1
IMPLANT_SPACE             = 0.38    # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.2
IMPLANT_ENCLOSE_DIFF      = 0.125   # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.5a and n/psd.5b
IMPLANT_OPPOSITE_SPACE    = 0.13    # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.7
NSDM_AREA                 = 0.265   # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.10a
PSDM_AREA                 = 0.255   # SkyWater SKY130 PDK documentation, Periphery rules, n/psd.10b

LVTN_WIDTH                = 0.38    # SkyWater SKY130 PDK documentation, Periphery rules, lvtn.1a
LVTN_SPACE                = 0.38    # SkyWater SKY130 PDK documentation, Periphery rules, lvtn.2
LVTN_ENCLOSE_GATE         = 0.18    # SkyWater SKY130 PDK documentation, Periphery rules, lvtn.4b
NWELL_ENCLOSE_LVTN        = 0.38    # SkyWater SKY130 PDK documentation, Periphery rules, lvtn.10
LVTN_AREA                 = 0.265   # SkyWater SKY130 PDK documentation, Periphery rules, lvtn.13


# ================================================================================================
# Diffusion, tap and poly
# ================================================================================================

DIFF_WIDTH                = 0.15    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.1
CHANNEL_WIDTH             = 0.42    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.2
DIFF_SPACE                = 0.27    # SkyWater SKY130 PDK documentation, Periphery rules, difftap.3

POLY_WIDTH                = 0.15    # SkyWater SKY130 PDK documentation, Periphery rules, poly.1a
PFET_LVT_LENGTH           = 0.35    # SkyWater SKY130 PDK documentation, Periphery rules, poly.1b
POLY_SPACE                = 0.21    # SkyWater SKY130 PDK documentation, Periphery rules, poly.2
POLY_DIFF_SPACE           = 0.075   # SkyWater SKY130 PDK documentation, Periphery rules, poly.4
POLY_TAP_SPACE            = 0.055   # SkyWater SKY130 PDK documentation, Periphery rules, poly.5
DIFF_EXTEND_POLY          = 0.25    # SkyWater SKY130 PDK documentation, Periphery rules, poly.7
POLY_EXTEND_DIFF          = 0.13    # SkyWater SKY130 PDK documentation, Periphery rules, poly.8

NPC_WIDTH                 = 0.27    # SkyWater SKY130 PDK documentation, Periphery rules, npc.1
NPC_SPACE                 = 0.27    # SkyWater SKY130 PDK documentation, Periphery rules, npc.2
NPC_GATE_SPACE            = 0.09    # SkyWater SKY130 PDK documentation, Periphery rules, npc.4


# ================================================================================================
# Local interconnect contact and local interconnect
# ================================================================================================

LICON_SIZE                = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, licon.1
LICON_SPACE               = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, licon.2
DIFF_ENCLOSE_LICON        = 0.04    # SkyWater SKY130 PDK documentation, Periphery rules, licon.5a
DIFF_ENCLOSE_LICON_END    = 0.06    # SkyWater SKY130 PDK documentation, Periphery rules, licon.5c
TAP_ENCLOSE_LICON_END     = 0.12    # SkyWater SKY130 PDK documentation, Periphery rules, licon.7
POLY_ENCLOSE_LICON        = 0.05    # SkyWater SKY130 PDK documentation, Periphery rules, licon.8
POLY_ENCLOSE_LICON_END    = 0.08    # SkyWater SKY130 PDK documentation, Periphery rules, licon.8a
POLY_LICON_PSDM_SPACE     = 0.11    # SkyWater SKY130 PDK documentation, Periphery rules, licon.9
LICON_GATE_SPACE          = 0.055   # SkyWater SKY130 PDK documentation, Periphery rules, licon.11
NPC_DIFF_LICON_SPACE      = 0.09    # SkyWater SKY130 PDK documentation, Periphery rules, licon.13
POLY_LICON_DIFF_SPACE     = 0.19    # SkyWater SKY130 PDK documentation, Periphery rules, licon.14
NPC_ENCLOSE_POLY_LICON    = 0.10    # SkyWater SKY130 PDK documentation, Periphery rules, licon.15

LI_WIDTH                  = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, li.1
LI_SPACE                  = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, li.3
LI_ENCLOSE_LICON_END      = 0.08    # SkyWater SKY130 PDK documentation, Periphery rules, li.5
LI_AREA                   = 0.0561  # SkyWater SKY130 PDK documentation, Periphery rules, li.6


# ================================================================================================
# Metal 1 to metal 4 and their vias
# ================================================================================================

MCON_SIZE                 = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, ct.1
MCON_SPACE                = 0.19    # SkyWater SKY130 PDK documentation, Periphery rules, ct.2
LI_ENCLOSE_MCON           = 0.0     # SkyWater SKY130 PDK documentation, Periphery rules, ct.4

MET1_WIDTH                = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, m1.1
MET1_SPACE                = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, m1.2
MET1_ENCLOSE_MCON         = 0.03    # SkyWater SKY130 PDK documentation, Periphery rules, m1.4
MET1_ENCLOSE_MCON_END     = 0.06    # SkyWater SKY130 PDK documentation, Periphery rules, m1.5
MET1_AREA                 = 0.083   # SkyWater SKY130 PDK documentation, Periphery rules, m1.6

VIA_SIZE                  = 0.15    # SkyWater SKY130 PDK documentation, Periphery rules, via.1a
VIA_SPACE                 = 0.17    # SkyWater SKY130 PDK documentation, Periphery rules, via.2
MET1_ENCLOSE_VIA          = 0.055   # SkyWater SKY130 PDK documentation, Periphery rules, via.4a
MET1_ENCLOSE_VIA_END      = 0.085   # SkyWater SKY130 PDK documentation, Periphery rules, via.5a

MET2_WIDTH                = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, m2.1
MET2_SPACE                = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, m2.2
MET2_ENCLOSE_VIA          = 0.055   # SkyWater SKY130 PDK documentation, Periphery rules, m2.4
MET2_ENCLOSE_VIA_END      = 0.085   # SkyWater SKY130 PDK documentation, Periphery rules, m2.5
MET2_AREA                 = 0.0676  # SkyWater SKY130 PDK documentation, Periphery rules, m2.6

VIA2_SIZE                 = 0.20    # SkyWater SKY130 PDK documentation, Periphery rules, via2.1a
VIA2_SPACE                = 0.20    # SkyWater SKY130 PDK documentation, Periphery rules, via2.2
MET2_ENCLOSE_VIA2         = 0.04    # SkyWater SKY130 PDK documentation, Periphery rules, via2.4
MET2_ENCLOSE_VIA2_END     = 0.085   # SkyWater SKY130 PDK documentation, Periphery rules, via2.5

MET3_WIDTH                = 0.30    # SkyWater SKY130 PDK documentation, Periphery rules, m3.1
MET3_SPACE                = 0.30    # SkyWater SKY130 PDK documentation, Periphery rules, m3.2
MET3_ENCLOSE_VIA2         = 0.065   # SkyWater SKY130 PDK documentation, Periphery rules, m3.4
MET3_AREA                 = 0.24    # SkyWater SKY130 PDK documentation, Periphery rules, m3.6

VIA3_SIZE                 = 0.20    # SkyWater SKY130 PDK documentation, Periphery rules, via3.1
VIA3_SPACE                = 0.20    # SkyWater SKY130 PDK documentation, Periphery rules, via3.2
MET3_ENCLOSE_VIA3         = 0.06    # SkyWater SKY130 PDK documentation, Periphery rules, via3.4
MET3_ENCLOSE_VIA3_END     = 0.09    # SkyWater SKY130 PDK documentation, Periphery rules, via3.5

MET4_WIDTH                = 0.30    # SkyWater SKY130 PDK documentation, Periphery rules, m4.1
MET4_SPACE                = 0.30    # SkyWater SKY130 PDK documentation, Periphery rules, m4.2
MET4_ENCLOSE_VIA3         = 0.065   # SkyWater SKY130 PDK documentation, Periphery rules, m4.3
MET4_AREA                 = 0.24    # SkyWater SKY130 PDK documentation, Periphery rules, m4.4a


# ================================================================================================
# MiM capacitor
# ================================================================================================

# The published capm table lists N/A for these rules; the values are those of both kit decks.
CAPM_WIDTH                = 1.0     # SkyWater SKY130 PDK documentation, Periphery rules, capm.1
CAPM_SPACE                = 0.84    # SkyWater SKY130 PDK documentation, Periphery rules, capm.2a
BOTTOM_PLATE_SPACE        = 1.2     # SkyWater SKY130 PDK documentation, Periphery rules, capm.2b
MET3_ENCLOSE_CAPM         = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, capm.3
CAPM_ENCLOSE_VIA3         = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, capm.4
CAPM_VIA3_SPACE           = 0.14    # SkyWater SKY130 PDK documentation, Periphery rules, capm.5
# Magic holds unrelated met3 at capm.2b plus capm.3 from the capm edge, wider than capm.11's 0.5.
CAPM_MET3_SPACE           = 1.34    # SkyWater SKY130 PDK documentation, Periphery rules, capm.2b and capm.3


# ================================================================================================
# Vias between metals
# ================================================================================================

@dataclass(frozen=True)
class Cut:
    """One via level: its size and spacing, and the enclosures by the metal below and above.

    An enclosure named _end holds on one of two adjacent sides; the other holds all round.
    """

    layer:      str
    size:       float
    space:      float
    below:      str
    below_all:  float
    below_end:  float
    above:      str
    above_all:  float
    above_end:  float

    @property
    def pitch(self) -> float:
        return round(self.size + self.space, 3)


CUTS = (
    Cut("mcon", MCON_SIZE, MCON_SPACE, "li1",  LI_ENCLOSE_MCON,   LI_ENCLOSE_MCON,
        "met1", MET1_ENCLOSE_MCON, MET1_ENCLOSE_MCON_END),
    Cut("via",  VIA_SIZE,  VIA_SPACE,  "met1", MET1_ENCLOSE_VIA,  MET1_ENCLOSE_VIA_END,
        "met2", MET2_ENCLOSE_VIA,  MET2_ENCLOSE_VIA_END),
    Cut("via2", VIA2_SIZE, VIA2_SPACE, "met2", MET2_ENCLOSE_VIA2, MET2_ENCLOSE_VIA2_END,
        "met3", MET3_ENCLOSE_VIA2, MET3_ENCLOSE_VIA2),
    Cut("via3", VIA3_SIZE, VIA3_SPACE, "met3", MET3_ENCLOSE_VIA3, MET3_ENCLOSE_VIA3_END,
        "met4", MET4_ENCLOSE_VIA3, MET4_ENCLOSE_VIA3),
)

METAL_AREA = {
    "li1":  LI_AREA,
    "met1": MET1_AREA,
    "met2": MET2_AREA,
    "met3": MET3_AREA,
    "met4": MET4_AREA,
}

METAL_WIDTH = {
    "li1":  LI_WIDTH,
    "met1": MET1_WIDTH,
    "met2": MET2_WIDTH,
    "met3": MET3_WIDTH,
    "met4": MET4_WIDTH,
}
