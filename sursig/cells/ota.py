# ------------------------------------------------------------------------------------------------
# ota.py  two-stage folded-cascode Miller OTA
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

from sursig.cells.devices import Device, Mim, mos, read_params, subckt

PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbp", "vbpc", "vbn", "vbnc", "p1", "p1_b", "vdd", "vss"]


@dataclass(frozen=True)
class OtaParams:
    tail:          Device
    pair:          Device
    sink:          Device
    cascode_n:     Device
    cascode_p:     Device
    source_p:      Device
    driver:        Device
    load:          Device
    null:          Device
    reset_n:       Device
    reset_p:       Device
    miller_w_um:   float
    miller_l_um:   float

    @classmethod
    def from_dict(cls, table: dict) -> "OtaParams":
        return read_params(cls, "ota", table)


def devices(p: OtaParams) -> list:
    return [
        mos("tail",   "pfet", p.tail,      "tail", "vbp",  "vdd"),
        mos("pair_p", "pfet", p.pair,      "fold_p", "inp", "tail", drawn="pair_a"),
        mos("pair_n", "pfet", p.pair,      "fold_n", "inn", "tail", drawn="pair_b"),
        mos("sink_p", "nfet", p.sink,      "fold_p", "vbn", "vss"),
        mos("sink_n", "nfet", p.sink,      "fold_n", "vbn", "vss"),
        mos("casn_p", "nfet", p.cascode_n, "first_p", "vbnc", "fold_p"),
        mos("casn_n", "nfet", p.cascode_n, "first_n", "vbnc", "fold_n"),
        mos("casp_p", "pfet", p.cascode_p, "first_p", "vbpc", "top_p"),
        mos("casp_n", "pfet", p.cascode_p, "first_n", "vbpc", "top_n"),
        mos("srcp_p", "pfet", p.source_p,  "top_p", "cmc", "vdd"),
        mos("srcp_n", "pfet", p.source_p,  "top_n", "cmc", "vdd"),
        mos("drv_p",  "nfet", p.driver,    "outp", "first_p", "vss"),
        mos("drv_n",  "nfet", p.driver,    "outn", "first_n", "vss"),
        mos("load_p", "pfet", p.load,      "outp", "vbp", "vdd"),
        mos("load_n", "pfet", p.load,      "outn", "vbp", "vdd"),
        mos("null_p", "nfet", p.null,      "miller_p", "vdd", "first_p"),
        mos("null_n", "nfet", p.null,      "miller_n", "vdd", "first_n"),
        Mim("cc_p", "miller_p", "outp", p.miller_w_um, p.miller_l_um),
        Mim("cc_n", "miller_n", "outn", p.miller_w_um, p.miller_l_um),
        mos("rstn_first", "nfet", p.reset_n, "first_p", "p1",   "first_n"),
        mos("rstp_first", "pfet", p.reset_p, "first_p", "p1_b", "first_n"),
        mos("rstn_out",   "nfet", p.reset_n, "outp",    "p1",   "outn"),
        mos("rstp_out",   "pfet", p.reset_p, "outp",    "p1_b", "outn"),
    ]


def netlist(p: OtaParams, generator: str = "sursig netlist") -> str:
    return subckt("ota", PORTS, devices(p), generator)
