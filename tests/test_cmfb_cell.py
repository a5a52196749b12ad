# ------------------------------------------------------------------------------------------------
# test_cmfb_cell.py  the CMFB's netlist, its sizes and their reading
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sursig import cli, params
from sursig.cells import cmfb as cmfb_cell
from sursig.predict import figures
from sursig.sizing import cmfb as cmfb_sizing
from sursig.sizing import spec as stage_spec

from bench_deck import run, schematic_deck, values

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
PARAMS = ROOT / "specs" / "ota.toml"


def instances(text: str) -> dict:
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = words[1:]
    return found


@pytest.fixture(scope="module")
def cmfb():
    return params.load_cmfb(PARAMS)


# ---- netlist ----
def test_sense_side_drains_into_the_diode_that_is_cmc(cmfb):
    devices = instances(cmfb_cell.netlist(cmfb))
    assert devices["pair_s"][:3] == ["cmc", "sense", "tail"]
    assert devices["pair_r"][:3] == ["drain_r", "vcm", "tail"]
    assert devices["cas_s"][:3] == ["cmc", "vbpc", "diode_s"]
    assert devices["diode_s"][:3] == ["diode_s", "cmc", "vdd"]
    assert devices["diode_r"][:3] == ["diode_r", "drain_r", "vdd"]
    assert devices["tail"][:3] == ["tail", "vbn", "vss"]


def test_refresh_capacitors_meet_vcm_in_p1_and_the_outputs_in_p2(cmfb):
    devices = instances(cmfb_cell.netlist(cmfb))
    assert devices["refresh_p"][:2] == ["plate_sp", "plate_op"]
    for side in ("p", "n"):
        assert devices[f"out_{side}n"][:3] == [f"plate_o{side}", "p2", f"out{side}"]
        assert devices[f"out_{side}p"][:3] == [f"plate_o{side}", "p2_b", f"out{side}"]
        assert devices[f"sense_{side}n"][:3] == [f"plate_s{side}", "p2", "sense"]
        assert devices[f"vcmo_{side}n"][:3] == [f"plate_o{side}", "p1", "vcm"]
        assert devices[f"vcms_{side}p"][:3] == [f"plate_s{side}", "p1_b", "vcm"]
    assert devices["sense_p"][:2] == ["sense", "outp"]
    assert devices["divider"][:2] == ["sense", "vss"]


def test_netlist_ports_are_the_cells(cmfb):
    head = re.search(r"^\.subckt cmfb (.*)$", cmfb_cell.netlist(cmfb), re.M)[1].split()
    assert head == cmfb_cell.PORTS


# ---- parameter file ----
@pytest.mark.parametrize("case, message", [
    ("ota_cmfb_missing_diode.toml", r"cmfb: parameter diode is missing"),
    ("ota_cmfb_small_sense.toml",   r"sense_p \(cap_mim_m3_1\): w_um = 0.995 is under the 1.0 um minimum side"),
    ("ota_cmfb_garbled.toml",       r"\[cmfb\] must be a table"),
])
def test_bad_cmfb_sizes_name_the_fault_and_write_nothing(tmp_path, capsys, case, message):
    out = tmp_path / "out"
    status = cli.main(["netlist", "--params", str(CASES / case), "--out", str(out)])
    assert status != 0
    assert re.search(message, capsys.readouterr().err)
    assert not (out / "cmfb.spice").exists()


def test_a_form_without_cmfb_writes_none(tmp_path):
    assert cli.main(["netlist", "--params", str(ROOT / "specs" / "ota_class_a.toml"), "--name", "ota_class_a",
                     "--out", str(tmp_path)]) == 0
    assert not (tmp_path / "cmfb.spice").exists()


# ---- sizing ----
@pytest.fixture(scope="module")
def sized():
    spec = stage_spec.load(LIMITS, ROOT / "specs" / "stage.toml")
    ota, bias = params.load(PARAMS)
    network = params.load_network(PARAMS)
    nominal = figures(ota, bias, network, spec, spec.corners.nominal)
    return spec, ota, bias, cmfb_sizing.currents(ota, bias, nominal, spec)


def test_diode_width_by_hand(sized, cmfb):
    spec, ota, _, flow = sized
    source_w = ota.source_p.w_um * ota.source_p.fingers
    diode_w = cmfb.diode.w_um * cmfb.diode.fingers
    assert diode_w == pytest.approx(source_w * flow.diode_a / flow.fold_a, rel=2e-3)
    assert cmfb.diode.l_um == ota.source_p.l_um
    tail_w = cmfb.tail.w_um * cmfb.tail.fingers
    assert tail_w == pytest.approx(spec.cmfb.tail_share * ota.sink.w_um, abs=0.01)
    assert cmfb.tail.l_um == ota.sink.l_um
    assert flow.pair_a == pytest.approx(flow.sink_a * tail_w / (ota.sink.w_um * ota.sink.fingers))


def test_top_source_current_against_ngspice(tmp_path, sized):
    # The sizing takes each mirror at its own VDS; ngspice's operating point in the cm_loop bench
    # must agree within 5 %, where the width ratio alone is 24 % high.
    _, _, _, flow = sized
    control = """
.control
set num_threads = 1
op
let source = @m.xota.xsrcp_p.msky130_fd_pr__pfet_01v8_lvt[id]
print source
echo "top_source_ua = $&source"
.endc
"""
    network = (ROOT / "netlists" / "network.spice").read_text()
    deck = schematic_deck("cm_loop.sp", control, replace={".include ../netlists/network.spice": network})
    simulated = abs(values(run(deck, tmp_path), "top_source_ua")[0]) * 1e6
    assert simulated == pytest.approx(flow.fold_a * 1e6, rel=0.05)
