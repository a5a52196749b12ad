# ------------------------------------------------------------------------------------------------
# test_gmid_sweep.py  the gm/ID tables and the sweeps that make them
# ------------------------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sursig import cli
from sursig.gmid import sweep

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "data" / "gmid"
NAMES  = [f"{device}_{corner}" for device in sweep.DEVICES for corner in sweep.CORNERS]
ARRAYS = tuple(sweep.ARRAYS.values())

SIZE_LIMIT_BYTES = 5_000_000
RELATIVE         = 1e-5
ABSOLUTE         = 1e-15
SLICE_LIMIT_S    = 120


def committed(name: str) -> dict:
    path = TABLES / f"{name}.npz"
    assert path.is_file(), f"{path.name} is missing; make tables writes it"
    with np.load(path, allow_pickle=False) as archive:
        return {key: archive[key] for key in archive.files}


def sweep_text(rows: int, bad_row: int | None = None) -> str:
    """A wrdata output of one nfet at L = 0.5 um and VBS = 0 V, with made-up values."""
    names = ["v-sweep", "v(g)", "v(d)", "v(b)"] + [sweep.probe("nfet_01v8_lvt", 0.5, q) for q in sweep.SAVED]
    lines = [" ".join(names)]
    for row in range(rows):
        vgs = sweep.VGS[row % sweep.VGS.size]
        vds = sweep.VDS[row // sweep.VGS.size]
        values = ["nan" if row == bad_row else "1e-6"] + ["1e-6"] * (len(sweep.SAVED) - 1)
        lines.append(" ".join([f"{vgs:g}", f"{vgs:g}", f"{vds:g}", "0"] + values))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# committed tables
# ------------------------------------------------------------------------------------------------
def test_committed_tables_are_under_5_mb():
    sizes = {name: (TABLES / f"{name}.npz").stat().st_size for name in NAMES}
    assert sum(sizes.values()) < SIZE_LIMIT_BYTES, sizes


@pytest.mark.parametrize("name", NAMES)
def test_committed_table_has_the_grid_and_finite_values(name):
    device, corner = name.rsplit("_", 1)
    table = committed(name)

    # axes
    expected = {"l_um": sweep.LENGTHS_UM[device], "vgs": sweep.VGS, "vds": sweep.VDS, "vbs": sweep.VBS}
    for axis, values in expected.items():
        assert table[axis].dtype == np.float32, axis
        assert np.allclose(table[axis], values, atol=1e-6), axis
        assert np.all(np.diff(table[axis]) > 0), axis

    # quantities
    shape = tuple(len(expected[axis]) for axis in ("l_um", "vbs", "vds", "vgs"))
    for array in ARRAYS:
        assert table[array].dtype == np.float32, array
        assert table[array].shape == shape, array
        assert np.all(np.isfinite(table[array])), array
    if device.startswith("pfet"):
        for array in ARRAYS:
            assert np.all(table[array] >= 0), array

    # meta
    meta = json.loads(str(table["meta"]))
    assert meta["generated_by"] == "sursig tables"
    assert (meta["device"], meta["corner"]) == (device, corner)
    assert (meta["temp_c"], meta["width_um"]) == (sweep.TEMP_C, sweep.WIDTH_UM)
    assert meta["model_library"] == "sky130A/libs.tech/combined/sky130.lib.spice"
    assert meta["ngspice"].startswith("ngspice-")
    assert meta["command"].startswith("sursig tables")
    assert meta["grid"]


# ------------------------------------------------------------------------------------------------
# rebuild
# ------------------------------------------------------------------------------------------------
def test_one_length_rebuild_matches_the_committed_table(tmp_path):
    command = [sys.executable, "-m", "sursig.cli", "tables", "--corners", "tt", "--devices", "nfet_01v8_lvt",
               "--lengths", "0.5", "--out", "out"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=SLICE_LIMIT_S,
                            env={**os.environ, "PYTHONPATH": str(ROOT), "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "tt: start" in result.stdout and "tt: done in" in result.stdout

    with np.load(tmp_path / "out" / "nfet_01v8_lvt_tt.npz", allow_pickle=False) as archive:
        rebuilt = {key: archive[key] for key in archive.files}
    table = committed("nfet_01v8_lvt_tt")
    assert rebuilt["l_um"].tolist() == [pytest.approx(0.5)]
    index = int(np.argmin(np.abs(table["l_um"] - 0.5)))
    for array in ARRAYS:
        reference = table[array][index].astype(np.float64)
        found = rebuilt[array][0].astype(np.float64)
        limit = np.maximum(RELATIVE * np.abs(reference), ABSOLUTE)
        assert np.all(np.abs(found - reference) <= limit), array
    meta = json.loads(str(rebuilt["meta"]))
    assert meta["command"] == "sursig tables --corners tt --devices nfet_01v8_lvt --lengths 0.5 --out out"


def test_deck_loads_the_models_once_and_saves_before_the_sweep():
    deck = sweep.deck("tt", sweep.LENGTHS_UM, Path("models.spice"))
    assert [line for line in deck.splitlines() if line.startswith((".lib", ".include"))] == [".lib models.spice tt"]
    assert deck.count(" sky130_fd_pr__nfet_01v8_lvt ") == len(sweep.LENGTHS_UM["nfet_01v8_lvt"])
    assert deck.count(" sky130_fd_pr__pfet_01v8_lvt ") == len(sweep.LENGTHS_UM["pfet_01v8_lvt"])
    assert "set num_threads = 1" in deck
    assert deck.index("save @m.") < deck.index("  dc vgs")
    assert "alter vbs dc = $body" in deck


# ------------------------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------------------------
BAD = {
    "corner":      (["--corners", "tt,nokit"],                          "unknown corner 'nokit'"),
    "device":      (["--devices", "nfet_nokit"],                        "unknown device 'nfet_nokit'"),
    "pfet_length": (["--devices", "pfet_01v8_lvt", "--lengths", "0.3"], "pfet_01v8_lvt: length 0.3 um is under its 0.35 um minimum"),
    "length_text": (["--lengths", "half"],                              "length 'half' is not a number"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_request_names_the_cause_and_writes_nothing(tmp_path, capsys, case):
    options, message = BAD[case]
    out = tmp_path / "out"
    status = cli.main(["tables", *options, "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 2
    assert message in error, error
    assert "nothing written" in error
    assert not out.exists()


def test_failed_ngspice_run_names_corner_and_device_and_keeps_the_old_table(tmp_path, capsys, monkeypatch):
    library = tmp_path / "nokit" / sweep.MODEL_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* a model library without models\n.lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    (out / "nfet_01v8_lvt_tt.npz").write_bytes(b"old")

    status = cli.main(["tables", "--corners", "tt", "--devices", "nfet_01v8_lvt", "--lengths", "0.5", "--out", "out"])
    error = capsys.readouterr().err
    assert status == 2
    assert "tt nfet_01v8_lvt: ngspice exited with" in error, error
    assert "unknown subckt" in error, error
    assert (out / "nfet_01v8_lvt_tt.npz").read_bytes() == b"old"
    assert sorted(path.name for path in out.iterdir()) == ["nfet_01v8_lvt_tt.npz"]


GARBLED = {
    "empty":      ("\n",                                          "the output is empty"),
    "no_header":  ("0 0 0.05 0\n",                                "no header of vector names"),
    "cut_row":    ("v-sweep v(g) v(d) v(b)\n0 0 0.05 0\n0.025 0\n", "line 3 has 2 values for 4 vectors"),
    "text_row":   ("v-sweep v(g) v(d) v(b)\n0 0 0.05 0\n0.025 0.025 0.05 1.0e-0x\n", "line 3 is not a row of numbers"),
    "header_only": ("v-sweep v(g) v(d) v(b)\n",                   "holds no rows"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_output_names_the_cause(case):
    text, message = GARBLED[case]
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_wrdata(text, "tt nfet_01v8_lvt at VBS 0 V")


def test_short_output_names_corner_device_and_count():
    where = "tt nfet_01v8_lvt at VBS 0 V"
    columns = sweep.read_wrdata(sweep_text(3), where)
    with pytest.raises(sweep.SweepError, match="tt nfet_01v8_lvt at VBS 0 V: nfet_01v8_lvt output holds 3 points, the grid has 915"):
        sweep.device_slice(columns, "nfet_01v8_lvt", (0.5,), 0.0, where)


def test_nan_names_corner_device_length_and_bias():
    where = "tt nfet_01v8_lvt at VBS 0 V"
    columns = sweep.read_wrdata(sweep_text(915, bad_row=62), where)
    message = r"tt nfet_01v8_lvt at VBS 0 V: nfet_01v8_lvt L 0\.5 um: id is not a number at 1 points, first at VBS 0 V, VDS 0\.15 V, VGS 0\.025 V"
    with pytest.raises(sweep.SweepError, match=message):
        sweep.device_slice(columns, "nfet_01v8_lvt", (0.5,), 0.0, where)


def test_wellformed_output_gives_per_width_values():
    where = "tt nfet_01v8_lvt at VBS 0 V"
    arrays = sweep.device_slice(sweep.read_wrdata(sweep_text(915), where), "nfet_01v8_lvt", (0.5,), 0.0, where)
    assert arrays["id"].shape == (1, sweep.VDS.size, sweep.VGS.size)
    assert np.allclose(arrays["id"], 1e-6 / sweep.WIDTH_UM)
    assert np.allclose(arrays["cgg"], 4e-6 / sweep.WIDTH_UM)
    assert np.allclose(arrays["vth"], 1e-6)


def test_chosen_lengths_may_not_replace_the_committed_tables():
    from sursig.gmid.sweep import SweepError, build
    committed = Path(__file__).resolve().parent.parent / "data" / "gmid"
    before = {path.name: path.stat().st_mtime_ns for path in committed.glob("*.npz")}
    with pytest.raises(SweepError, match="would replace the committed tables"):
        build(["tt"], ["nfet_01v8_lvt"], ["0.5"], committed, "sursig tables --lengths 0.5")
    assert {path.name: path.stat().st_mtime_ns for path in committed.glob("*.npz")} == before
