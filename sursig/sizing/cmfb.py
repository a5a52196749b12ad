# ------------------------------------------------------------------------------------------------
# cmfb.py  the common-mode feedback's sizes from the sized OTA
# ------------------------------------------------------------------------------------------------
# The pair's tail is a width of sink fingers on vbn. At balance, with the sense node at vcm, each
# side of the pair carries half of it, and the sense side's diode must then carry the top sources'
# current scaled by its width, so that the output common mode sits at vcm. The diode has the top
# sources' length and a cascode like theirs, so it sits near their VDS and the ratio is by width.
#
# The top sources carry the sinks' current less half the tail's. predict.py sets mirrored
# currents by width (design review V1), which puts that difference about a fifth too high at
# tt_27 and would leave the diode too narrow. Here each mirror's current is taken at its own VDS
# against its diode's, from the gm/ID tables.
import math
from dataclasses import dataclass

from sursig.cells.cmfb import CmfbParams
from sursig.cells.devices import Device
from sursig.layout import rules
from sursig.sizing.operating import quantity_at, vgs_of_diode
from sursig.sizing.ota import spread


class CmfbSizingError(ValueError):
    pass


@dataclass(frozen=True)
class CmfbCurrents:
    sink_a:  float      # each sink at the fold node's VDS
    tail_a:  float      # the OTA's tail at its VDS
    fold_a:  float      # each side's top source
    pair_a:  float      # the CMFB's tail
    diode_a: float      # the sense side's diode at balance


def width(size) -> float:
    return size.w_um * size.fingers


def at_vds(kind: str, corner: str, diode: Device, mirrored: Device, current_a: float, vds: float) -> float:
    """The current of `mirrored`, at vds, whose gate sits on `diode` carrying current_a."""
    vgs = vgs_of_diode(kind, corner, width(diode), diode.l_um, current_a)
    mirrored_w, diode_w = quantity_at(kind, corner, "id_w", [mirrored.l_um, diode.l_um], vgs, [vds, vgs],
                                      0.0).tolist()
    return current_a * (mirrored_w / diode_w) * width(mirrored) / width(diode)


def currents(ota, bias, figures, spec) -> CmfbCurrents:
    corner, nodes, reference = figures.corner, figures.nodes, figures.currents["reference"]
    vdd, choices = spec.signal.vdd_v, spec.cmfb
    sink_a = at_vds("nfet", corner, bias.reference_n, ota.sink, reference, nodes["fold"])
    tail_a = at_vds("pfet", corner, bias.diode_p, ota.tail, figures.currents["mirror"], vdd - nodes["tail"])
    fold_a = sink_a - tail_a / 2
    if fold_a <= 0:
        raise CmfbSizingError(f"{corner}: the sinks at their VDS carry {sink_a * 1e6:.1f} uA, no more than half "
                              f"the tail's {tail_a * 1e6:.1f} uA")
    pair_a = sink_a * width(tail_device(ota, choices)) / width(ota.sink)
    return CmfbCurrents(sink_a, tail_a, fold_a, pair_a, pair_a / 2)


def tail_device(ota, choices) -> Device:
    """Sink-like fingers of the sinks' length, as wide in all as tail_share sink fingers."""
    fingers = math.ceil(choices.tail_share - 1e-9)
    return Device(rules.snap(ota.sink.w_um * choices.tail_share / fingers), ota.sink.l_um, fingers)


def size(ota, bias, figures, spec) -> tuple[CmfbParams, CmfbCurrents]:
    """The CMFB for the sized OTA, at the nominal corner's figures."""
    choices = spec.cmfb
    flow = currents(ota, bias, figures, spec)
    tail = tail_device(ota, choices)
    source = ota.source_p
    diode = spread(width(source) * flow.diode_a / flow.fold_a, source.l_um, source.w_um)
    cascode = spread(width(ota.cascode_p) * flow.diode_a / flow.fold_a, ota.cascode_p.l_um, ota.cascode_p.w_um)
    params = CmfbParams(sense_side_um=choices.sense_side_um, refresh_side_um=choices.refresh_side_um,
                        divider_side_um=choices.divider_side_um, switch_n=choices.switch_n,
                        switch_p=choices.switch_p, pair=choices.pair, tail=tail, diode=diode, cascode=cascode)
    return params, flow
