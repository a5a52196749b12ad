# ------------------------------------------------------------------------------------------------
# cmfb.py  switched-capacitor common-mode feedback for the class-AB OTA
# ------------------------------------------------------------------------------------------------
# The OTA's cmc sets its top sources, and a higher cmc raises the outputs (cmc to output does not
# invert), so the sense node cannot drive cmc directly. An nfet pair compares the sense node with
# vcm; its sense side drains into a cascoded pfet diode, whose gate is cmc, so a higher output
# common mode lowers cmc, feeds the first stage more current and lowers the outputs. The cascode
# on vbpc holds the diode near the top sources' VDS. At ff_85, where their VSG is near 0.36 V, it
# leaves saturation, and the diode's VDS falls under theirs.
#
# Sensing: a MiM from each output to the sense node, and a MiM a side that is refreshed in p1 with
# both plates at vcm and laid across the sense capacitor in p2, so that over the periods the sense
# node sits at the output common mode. A MiM from the sense node to vss divides the loop's gain
# without moving that level; the diode's pole at cmc sets how far the loop's crossover may go.
from dataclasses import dataclass

from sursig.cells.devices import Device, Mim, mos, read_params, subckt

PORTS = ["outp", "outn", "vcm", "sense", "cmc", "vbn", "vbpc", "p1", "p1_b", "p2", "p2_b", "vdd", "vss"]


@dataclass(frozen=True)
class CmfbParams:
    sense_side_um:   float      # MiM from each output to the sense node
    refresh_side_um: float      # MiM a side, refreshed to vcm in p1
    divider_side_um: float      # MiM from the sense node to vss
    switch_n:        Device
    switch_p:        Device
    pair:            Device     # each side of the nfet pair
    tail:            Device     # sink fingers on vbn
    diode:           Device     # pfet diode at the top sources' length; its gate is cmc
    cascode:         Device     # the diode's cascode on vbpc, so that it sits near the top sources' VDS

    @classmethod
    def from_dict(cls, table: dict) -> "CmfbParams":
        return read_params(cls, "cmfb", table)


def ports(p: CmfbParams) -> list[str]:
    return PORTS


def switch(name: str, p: CmfbParams, a: str, b: str, phase: str) -> list:
    """A transmission gate between a and b, closed while phase is high."""
    return [mos(f"{name}n", "nfet", p.switch_n, a, phase, b),
            mos(f"{name}p", "pfet", p.switch_p, a, f"{phase}_b", b)]


def devices(p: CmfbParams) -> list:
    listed = [
        Mim("sense_p", "sense", "outp", p.sense_side_um, p.sense_side_um),
        Mim("sense_n", "sense", "outn", p.sense_side_um, p.sense_side_um),
        Mim("refresh_p", "plate_sp", "plate_op", p.refresh_side_um, p.refresh_side_um),
        Mim("refresh_n", "plate_sn", "plate_on", p.refresh_side_um, p.refresh_side_um),
        Mim("divider", "sense", "vss", p.divider_side_um, p.divider_side_um),
    ]
    for side in ("p", "n"):
        listed += switch(f"out_{side}",   p, f"plate_o{side}", f"out{side}", "p2")
        listed += switch(f"sense_{side}", p, f"plate_s{side}", "sense",      "p2")
        listed += switch(f"vcmo_{side}",  p, f"plate_o{side}", "vcm",        "p1")
        listed += switch(f"vcms_{side}",  p, f"plate_s{side}", "vcm",        "p1")
    listed += [
        mos("pair_s",  "nfet", p.pair,    "cmc",     "sense", "tail", drawn="pair_a"),
        mos("pair_r",  "nfet", p.pair,    "drain_r", "vcm",   "tail", drawn="pair_b"),
        mos("tail",    "nfet", p.tail,    "tail",    "vbn",   "vss"),
        mos("cas_s",   "pfet", p.cascode, "cmc",     "vbpc",  "diode_s"),
        mos("diode_s", "pfet", p.diode,   "diode_s", "cmc",     "vdd"),
        mos("cas_r",   "pfet", p.cascode, "drain_r", "vbpc",  "diode_r"),
        mos("diode_r", "pfet", p.diode,   "diode_r", "drain_r", "vdd"),
    ]
    return listed


def netlist(p: CmfbParams, generator: str = "sursig netlist") -> str:
    return subckt("cmfb", ports(p), devices(p), generator)
