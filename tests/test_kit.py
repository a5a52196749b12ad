# ------------------------------------------------------------------------------------------------
# test_kit.py  the lvt-only copy of the kit's model library
# ------------------------------------------------------------------------------------------------
import pytest

from bench_deck import run, values
from sursig import kit

DEVICES = """v1   d  0  1
vg   g  0  0.8
x1   d  g  0  0  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
v2   e  0  0.4
vh   h  0  0.6
v15  t  0  1.5
x2   e  h  t  t  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
vc   c  0  dc 0 ac 1
xc   c  0  sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.control
op
let nfet_ua = -v1#branch*1e6
let pfet_ua = v2#branch*1e6
echo "nfet_ua = $&nfet_ua"
echo "pfet_ua = $&pfet_ua"
ac lin 1 1meg 1meg
let mim_ff = imag(-vc#branch)/(2*pi*1e6)*1e15
echo "mim_ff = $&mim_ff"
.endc
.end
"""


def test_lvt_library_matches_the_whole_library(tmp_path):
    whole = f".lib {kit.combined_folder() / kit.LIBRARY} ss"
    lvt = f".include {kit.lvt_library('ss', tmp_path / 'models')}"
    figures = {}
    for name, library in (("whole", whole), ("lvt", lvt)):
        output = run(f"models\n{library}\n{DEVICES}", tmp_path / name)
        figures[name] = [values(output, figure)[0] for figure in ("nfet_ua", "pfet_ua", "mim_ff")]
    assert figures["lvt"] == figures["whole"]
    assert figures["lvt"][0] > 1 and figures["lvt"][1] > 1 and 150 < figures["lvt"][2] < 250


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no section 'nokit'"):
        kit.lvt_library("nokit", tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no model library"):
        kit.lvt_library("tt", tmp_path)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.lvt_library("tt", tmp_path)


def test_section_without_the_fet_models_fails(tmp_path, monkeypatch):
    folder = tmp_path / "nokit" / kit.COMBINED
    folder.mkdir(parents=True)
    (folder / kit.LIBRARY).write_text(".lib tt\n.include continuous/models_capacitors.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="does not include continuous/models_fet.spice"):
        kit.lvt_library("tt", tmp_path / "models")


def test_fet_models_without_an_lvt_device_fail():
    with pytest.raises(kit.KitError, match="no subcircuit sky130_fd_pr__pfet_01v8_lvt"):
        kit.subcircuit(".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n.ends sky130_fd_pr__nfet_01v8_lvt\n",
                       "sky130_fd_pr__pfet_01v8_lvt")
