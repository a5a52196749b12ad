# ------------------------------------------------------------------------------------------------
# ota.py  two-stage folded-cascode Miller OTA
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

from sursig.cells.devices import Device, Mim, mos, read_params_with, subckt

PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbp", "vbpc", "vbn", "vbnc", "p1", "p1_b", "vdd", "vss"]

# The class-AB form adds the refresh bias and phase, and each side's second-stage return, so
# that a bench can read each side's current.
PORTS_CLASS_AB = ["inp", "inn", "outp", "outn", "cmc", "vbp", "vbpc", "vbn", "vbnc", "vbab", "p1", "p1_b",
                  "p1e", "p1e_b", "return_p", "return_n", "vdd", "vss"]


@dataclass(frozen=True)
class ClassAb:
    """The push-pull load: each load's gate coupled to its side's first-stage output."""

    coupling_w_um: float
    coupling_l_um: float
    refresh_n:     Device
    refresh_p:     Device
    null_mirror:   Device       # the twin's current, from vbn
    null_bias:     Device       # weakly inverted pfet diode of that current
    null_source:   Device       # its mirror, feeding the twin with little headroom
    null_diode:    Device       # the nulling devices' twin in saturation
    null_replica:  Device       # the driver at its density, under the twin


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
    class_ab:      ClassAb | None = None
    vbn_decap_um:  float | None = None     # side of the square MiM from vbn to vss

    @classmethod
    def from_dict(cls, table: dict) -> "OtaParams":
        return read_params_with(cls, "ota", table, "class_ab", ClassAb,
                                "the coupling capacitor, refresh switches and nulling bias")


def ports(p: OtaParams) -> list[str]:
    return PORTS if p.class_ab is None else PORTS_CLASS_AB


def devices(p: OtaParams) -> list:
    class_ab = p.class_ab is not None
    load_p, load_n = ("coupled_p", "coupled_n") if class_ab else ("vbp", "vbp")
    null_gate = "null_gate" if class_ab else "vdd"
    return_p, return_n = ("return_p", "return_n") if class_ab else ("vss", "vss")
    listed = [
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
        mos("drv_p",  "nfet", p.driver,    "outp", "first_p", return_p),
        mos("drv_n",  "nfet", p.driver,    "outn", "first_n", return_n),
        mos("load_p", "pfet", p.load,      "outp", load_p, "vdd"),
        mos("load_n", "pfet", p.load,      "outn", load_n, "vdd"),
        mos("null_p", "nfet", p.null,      "miller_p", null_gate, "first_p"),
        mos("null_n", "nfet", p.null,      "miller_n", null_gate, "first_n"),
        Mim("cc_p", "miller_p", "outp", p.miller_w_um, p.miller_l_um),
        Mim("cc_n", "miller_n", "outn", p.miller_w_um, p.miller_l_um),
        mos("rstn_first", "nfet", p.reset_n, "first_p", "p1",   "first_n"),
        mos("rstp_first", "pfet", p.reset_p, "first_p", "p1_b", "first_n"),
        mos("rstn_out",   "nfet", p.reset_n, "outp",    "p1",   "outn"),
        mos("rstp_out",   "pfet", p.reset_p, "outp",    "p1_b", "outn"),
    ]
    if p.vbn_decap_um is not None:
        listed.append(Mim("vbn_decap", "vbn", "vss", p.vbn_decap_um, p.vbn_decap_um))
    if class_ab:
        ab = p.class_ab
        # The coupled node's top plate keeps its small parasitic on the node that divides the signal.
        listed += [
            Mim("couple_p", "coupled_p", "first_p", ab.coupling_w_um, ab.coupling_l_um),
            Mim("couple_n", "coupled_n", "first_n", ab.coupling_w_um, ab.coupling_l_um),
            mos("refn_p", "nfet", ab.refresh_n, "coupled_p", "p1e",   "vbab"),
            mos("refp_p", "pfet", ab.refresh_p, "coupled_p", "p1e_b", "vbab"),
            mos("refn_n", "nfet", ab.refresh_n, "coupled_n", "p1e",   "vbab"),
            mos("refp_n", "pfet", ab.refresh_p, "coupled_n", "p1e_b", "vbab"),
        ]
        # The nulling devices' gates sit one twin's VGS above a replica of the driver, so that their
        # resistance follows the second stage's 1/gm over process and temperature.
        listed += [
            mos("null_mirror",  "nfet", ab.null_mirror,  "null_bias", "vbn",       "vss"),
            mos("null_bias",    "pfet", ab.null_bias,    "null_bias", "null_bias", "vdd"),
            mos("null_source",  "pfet", ab.null_source,  "null_gate", "null_bias", "vdd"),
            mos("null_diode",   "nfet", ab.null_diode,   "null_gate", "null_gate", "replica"),
            mos("null_replica", "nfet", ab.null_replica, "replica",   "replica",   "vss"),
        ]
    return listed


def netlist(p: OtaParams, generator: str = "sursig netlist", name: str = "ota") -> str:
    return subckt(name, ports(p), devices(p), generator)
