# ------------------------------------------------------------------------------------------------
# bias.py  OTA bias voltages from one reference current
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

from sursig.cells.devices import Device, mos, read_params_with, subckt

PORTS = ["ibias", "vbp", "vbpc", "vbnc", "vdd", "vss"]
PORTS_CLASS_AB = ["ibias", "vbp", "vbpc", "vbnc", "vbab", "vdd", "vss"]


@dataclass(frozen=True)
class Refresh:
    """The class-AB load's refresh bias: a mirrored reference into a diode like the load."""

    mirror: Device
    diode:  Device


@dataclass(frozen=True)
class BiasParams:
    reference_n:   Device
    mirror_n:      Device
    diode_p:       Device
    mirror_p:      Device
    cascode_n:     Device
    cascode_p:     Device
    refresh:       Refresh | None = None

    @classmethod
    def from_dict(cls, table: dict) -> "BiasParams":
        return read_params_with(cls, "bias", table, "refresh", Refresh, "mirror and diode")


def ports(p: BiasParams) -> list[str]:
    return PORTS if p.refresh is None else PORTS_CLASS_AB


def devices(p: BiasParams) -> list:
    listed = [
        mos("reference",  "nfet", p.reference_n, "ibias", "ibias", "vss"),
        mos("mirror_vbp", "nfet", p.mirror_n,    "vbp",   "ibias", "vss"),
        mos("diode_vbp",  "pfet", p.diode_p,     "vbp",   "vbp",   "vdd"),
        mos("mirror_vbnc", "pfet", p.mirror_p,   "vbnc",  "vbp",   "vdd"),
        mos("diode_vbnc", "nfet", p.cascode_n,   "vbnc",  "vbnc",  "vss"),
        mos("mirror_vbpc", "nfet", p.mirror_n,   "vbpc",  "ibias", "vss"),
        mos("diode_vbpc", "pfet", p.cascode_p,   "vbpc",  "vbpc",  "vdd"),
    ]
    if p.refresh is not None:
        listed += [
            mos("mirror_vbab", "nfet", p.refresh.mirror, "vbab", "ibias", "vss"),
            mos("diode_vbab",  "pfet", p.refresh.diode,  "vbab", "vbab",  "vdd"),
        ]
    return listed


def netlist(p: BiasParams, generator: str = "sursig netlist") -> str:
    return subckt("bias", ports(p), devices(p), generator)
