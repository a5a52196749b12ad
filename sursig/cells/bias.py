# ------------------------------------------------------------------------------------------------
# bias.py  OTA bias voltages from one reference current
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

from sursig.cells.devices import Device, mos, read_params, subckt

PORTS = ["ibias", "vbp", "vbpc", "vbnc", "vdd", "vss"]


@dataclass(frozen=True)
class BiasParams:
    reference_n:   Device
    mirror_n:      Device
    diode_p:       Device
    mirror_p:      Device
    cascode_n:     Device
    cascode_p:     Device

    @classmethod
    def from_dict(cls, table: dict) -> "BiasParams":
        return read_params(cls, "bias", table)


def devices(p: BiasParams) -> list:
    return [
        mos("reference",  "nfet", p.reference_n, "ibias", "ibias", "vss"),
        mos("mirror_vbp", "nfet", p.mirror_n,    "vbp",   "ibias", "vss"),
        mos("diode_vbp",  "pfet", p.diode_p,     "vbp",   "vbp",   "vdd"),
        mos("mirror_vbnc", "pfet", p.mirror_p,   "vbnc",  "vbp",   "vdd"),
        mos("diode_vbnc", "nfet", p.cascode_n,   "vbnc",  "vbnc",  "vss"),
        mos("mirror_vbpc", "nfet", p.mirror_n,   "vbpc",  "ibias", "vss"),
        mos("diode_vbpc", "pfet", p.cascode_p,   "vbpc",  "vbpc",  "vdd"),
    ]


def netlist(p: BiasParams, generator: str = "sursig netlist") -> str:
    return subckt("bias", PORTS, devices(p), generator)
