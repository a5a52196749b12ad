# ------------------------------------------------------------------------------------------------
# operating.py  device operating points from the gm/ID tables
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from sursig.gmid import table as gmid_table

BOLTZMANN   = 1.380649e-23
DEVICES     = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}
VBS_STEP_V  = 0.02
SEARCH_STEPS = 32
DIODE_STEPS  = 8

# Operating points kept, so that a fixed-point loop that asks again for the same point is answered
# from memory. The tables do not change while the tool runs.
CACHED_POINTS = 1 << 16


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
    from sursig.predict import corner_parts

    return gmid_table.load(DEVICES[kind], corner_parts(corner)[0])


def temperature_k(corner: str) -> float:
    text = corner.split("_")[1]
    return 273.15 + (-float(text[1:]) if text.startswith("m") else float(text))


def clip_vbs(grid, vbs: float) -> float:
    return min(max(vbs, float(grid[0])), float(grid[-1]))


def point(kind: str, corner: str, w_um: float, l_um: float, vgs: float, vds: float, vbs: float) -> Op:
    data = table(kind, corner)
    vbs = clip_vbs(data.axes["vbs"], vbs)
    vds = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    return operating_point(data.curves(l_um, vds, body_biases(data, vbs)), w_um, vgs, vds, vbs)


def body_biases(data, vbs: float) -> list[float]:
    """vbs and the biases on either side of it from which gmbs is taken, held inside the grid."""
    return [vbs, clip_vbs(data.axes["vbs"], vbs - VBS_STEP_V), clip_vbs(data.axes["vbs"], vbs + VBS_STEP_V)]


def operating_point(curves, w_um: float, vgs: float, vds: float, vbs: float) -> Op:
    """The Op at vgs from curves located at vds and the three body_biases of vbs."""
    names = ("id_w", "gm_w", "gds_w", "cgg_w", "vdsat", "gamma")
    found = dict(zip(names, curves.values(names, [vgs] * 3)))
    _, low, high = body_biases(curves.table, vbs)
    _, id_low, id_high = found["id_w"].tolist()
    gmbs_w = (id_high - id_low) / (high - low) if high > low else 0.0
    value = {name: float(found[name][0]) for name in names}
    return Op(vgs=vgs, vds=vds, vbs=vbs, id=value["id_w"] * w_um, gm=value["gm_w"] * w_um,
              gds=value["gds_w"] * w_um, gmbs=max(gmbs_w, 0.0) * w_um, cgg=value["cgg_w"] * w_um,
              vdsat=value["vdsat"], gamma=value["gamma"])


@lru_cache(maxsize=CACHED_POINTS)
def solve(kind: str, corner: str, w_um: float, l_um: float, current_a: float, vds: float, vbs: float) -> Op:
    """The device biased to carry current_a at vds and vbs, by bisection on VGS."""
    if current_a <= 0:
        raise OperatingError(f"{kind} at {corner}: current {current_a:g} A must be positive")
    data = table(kind, corner)
    low, high = float(data.axes["vgs"][0]), float(data.axes["vgs"][-1])
    vbs_clipped = clip_vbs(data.axes["vbs"], vbs)
    vds_clipped = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    density = current_a / w_um
    curves = data.curves(l_um, vds_clipped, body_biases(data, vbs_clipped))
    curve = curves.point(0)
    at_high, at_low = curve.at("id_w", [high, low]).tolist()
    if at_high < density:
        raise OperatingError(f"{kind} W {w_um:g} um L {l_um:g} um at {corner}: {current_a * 1e6:.1f} uA "
                             f"needs more than the table's VGS of {high:g} V")
    if at_low > density:
        raise OperatingError(f"{kind} W {w_um:g} um L {l_um:g} um at {corner}: {current_a * 1e6:.3f} uA "
                             f"is under the table's least VGS of {low:g} V")
    low, high = gmid_table.bisect(lambda middles: curve.at("id_w", middles) < density, low, high, SEARCH_STEPS)
    return operating_point(curves, w_um, 0.5 * (float(low[0]) + float(high[0])), vds_clipped, vbs_clipped)


def quantity_at(kind: str, corner: str, name: str, l_um, vgs, vds, vbs):
    """A table quantity with VDS and VBS held inside the grid; arrays give an array."""
    data = table(kind, corner)
    vds = np.clip(vds, data.axes["vds"][0], data.axes["vds"][-1])
    return data.at(name, l_um, vgs, vds, np.clip(vbs, data.axes["vbs"][0], data.axes["vbs"][-1]))


@lru_cache(maxsize=CACHED_POINTS)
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
    i1, i2 = quantity_at(kind, corner, "id_w", l_um, vgs, LOW_VDS_V, vbs).tolist()
    return (i1 * v2 ** 2 - i2 * v1 ** 2) / (v1 * v2 * (v2 - v1))
