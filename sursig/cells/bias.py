# ------------------------------------------------------------------------------------------------
# bias.py  OTA bias voltages from one reference current
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass, fields

from sursig.cells.devices import Mos, SizeError, subckt
from sursig.cells.ota import Device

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
        names = [field.name for field in fields(cls)]
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise SizeError(f"bias: unknown parameters {', '.join(unknown)}")
        values = {}
        for name in names:
            entry = table.get(name)
            if not isinstance(entry, dict):
                raise SizeError(f"bias: parameter {name} is missing or not a table of w_um, l_um and fingers")
            missing = [key for key in ("w_um", "l_um", "fingers") if key not in entry]
            if missing:
                raise SizeError(f"bias: parameter {name} lacks {', '.join(missing)}")
            values[name] = Device(entry["w_um"], entry["l_um"], entry["fingers"])
        return cls(**values)


def devices(p: BiasParams) -> list:
    def mos(name, kind, size, drain, gate, source):
        body = "vss" if kind == "nfet" else "vdd"
        return Mos(name, kind, drain, gate, source, body, size.w_um, size.l_um, size.fingers)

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
