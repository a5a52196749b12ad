# ------------------------------------------------------------------------------------------------
# operating.py  device operating points from the gm/ID tables
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass
from functools import lru_cache

from sursig.gmid import table as gmid_table

BOLTZMANN   = 1.380649e-23
DEVICES     = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}
VBS_STEP_V  = 0.02
SEARCH_STEPS = 32
DIODE_STEPS  = 8


class OperatingError(ValueError):
    pass


@dataclass(frozen=True)
class Op:
    """One device's operating point, magnitudes for the pfet, per whole device."""

    vgs:   float
    vds:   float
    vbs:   float
    id:    float
    gm:    float
    gds:   float
    gmbs:  float
    cgg:   float
    vdsat: float
    gamma: float

    @property
    def headroom(self) -> float:
        return self.vds - self.vdsat

    @property
    def noise_current(self) -> float:
        """Drain thermal noise gamma gm in S, the density being 4kT times this."""
        return self.gamma * self.gm


@lru_cache(maxsize=None)
def table(kind: str, corner: str):
    return gmid_table.load(DEVICES[kind], corner)


def temperature_k(corner: str) -> float:
    text = corner.split("_")[1]
    return 273.15 + (-float(text[1:]) if text.startswith("m") else float(text))


def clip_vbs(grid, vbs: float) -> float:
    return min(max(vbs, float(grid[0])), float(grid[-1]))


def point(kind: str, corner: str, w_um: float, l_um: float, vgs: float, vds: float, vbs: float) -> Op:
    data = table(kind, corner)
    vbs = clip_vbs(data.axes["vbs"], vbs)
    vds = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))

    def quantity(name, at_vbs=vbs):
        return data.at(name, l_um, vgs, vds, at_vbs)

    low, high = clip_vbs(data.axes["vbs"], vbs - VBS_STEP_V), clip_vbs(data.axes["vbs"], vbs + VBS_STEP_V)
    gmbs_w = (quantity("id_w", high) - quantity("id_w", low)) / (high - low) if high > low else 0.0
    return Op(vgs=vgs, vds=vds, vbs=vbs, id=quantity("id_w") * w_um, gm=quantity("gm_w") * w_um,
              gds=quantity("gds_w") * w_um, gmbs=max(gmbs_w, 0.0) * w_um, cgg=quantity("cgg_w") * w_um,
              vdsat=quantity("vdsat"), gamma=quantity("gamma"))


def solve(kind: str, corner: str, w_um: float, l_um: float, current_a: float, vds: float, vbs: float) -> Op:
    """The device biased to carry current_a at vds and vbs, by bisection on VGS."""
    if current_a <= 0:
        raise OperatingError(f"{kind} at {corner}: current {current_a:g} A must be positive")
    data = table(kind, corner)
    low, high = float(data.axes["vgs"][0]), float(data.axes["vgs"][-1])
    vbs_clipped = clip_vbs(data.axes["vbs"], vbs)
    vds_clipped = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    density = current_a / w_um
    if data.at("id_w", l_um, high, vds_clipped, vbs_clipped) < density:
        raise OperatingError(f"{kind} W {w_um:g} um L {l_um:g} um at {corner}: {current_a * 1e6:.1f} uA "
                             f"needs more than the table's VGS of {high:g} V")
    if data.at("id_w", l_um, low, vds_clipped, vbs_clipped) > density:
        raise OperatingError(f"{kind} W {w_um:g} um L {l_um:g} um at {corner}: {current_a * 1e6:.3f} uA "
                             f"is under the table's least VGS of {low:g} V")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if data.at("id_w", l_um, middle, vds_clipped, vbs_clipped) < density:
            low = middle
        else:
            high = middle
    return point(kind, corner, w_um, l_um, 0.5 * (low + high), vds, vbs)


def quantity_at(kind: str, corner: str, name: str, l_um: float, vgs: float, vds: float, vbs: float) -> float:
    """A table quantity with VDS and VBS held inside the grid."""
    data = table(kind, corner)
    vds = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    return data.at(name, l_um, vgs, vds, clip_vbs(data.axes["vbs"], vbs))


def density_at(kind: str, corner: str, gm_id: float, l_um: float, vds: float, vbs: float) -> tuple[float, float]:
    """VGS and id/W in A/um of a role at its gm/ID."""
    data = table(kind, corner)
    vds = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    vbs = clip_vbs(data.axes["vbs"], vbs)
    vgs = data.vgs_for_gm_id(gm_id, l_um, vds, vbs)
    return vgs, data.at("id_w", l_um, vgs, vds, vbs)


def vgs_of_diode(kind: str, corner: str, w_um: float, l_um: float, current_a: float, vbs: float = 0.0) -> float:
    """A diode-connected device's VGS at current_a, found where VDS equals VGS, its body vbs from its source."""
    vgs = 0.6
    for _ in range(DIODE_STEPS):
        vgs = solve(kind, corner, w_um, l_um, current_a, vgs, vbs).vgs
    return vgs


# The table's least VDS, 50 mV, is two thermal voltages, so a triode device's gds there is well
# under its conductance at VDS = 0. The drain current through the origin, fitted as g0 VDS + c VDS^2
# to the table's two lowest VDS nodes, gives that conductance within 9 % of ngspice for an
# L = 0.15 um nfet near threshold, where gm + gmbs in saturation was 2.3 times too high. It reads
# about 22 % low in weak inversion at L = 0.5 um, where the current still bends below 50 mV.
LOW_VDS_V = (0.05, 0.15)


def channel_conductance_w(kind: str, corner: str, l_um: float, vgs: float, vbs: float) -> float:
    """Conductance per um of width of a device at VDS = 0, in S/um."""
    v1, v2 = LOW_VDS_V
    i1 = quantity_at(kind, corner, "id_w", l_um, vgs, v1, vbs)
    i2 = quantity_at(kind, corner, "id_w", l_um, vgs, v2, vbs)
    return (i1 * v2 ** 2 - i2 * v1 ** 2) / (v1 * v2 * (v2 - v1))
