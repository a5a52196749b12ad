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
from sursig.gmid import sweep, table

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "data" / "gmid"
NAMES  = [f"{device}_{corner}" for device in sweep.DEVICES for corner in sweep.CORNERS]
ARRAYS = tuple(sweep.ARRAYS.values())
WHERE  = "tt_27 nfet_01v8_lvt"
POINTS = sweep.VBS.size * sweep.VDS.size * sweep.VGS.size

SIZE_LIMIT_BYTES = 5_000_000
RELATIVE         = 1e-5
ABSOLUTE         = 1e-15
SLICE_LIMIT_S    = 120


def committed(name: str) -> dict:
    path = TABLES / f"{name}.npz"
    assert path.is_file(), f"{path.name} is missing; make tables writes it"
    with np.load(path, allow_pickle=False) as archive:
        return {key: archive[key] for key in archive.files}


def bias_rows(rows: int):
    bias = sweep.grid_columns()
    for row in range(rows):
        yield bias["vbs"][row % POINTS], bias["vds"][row % POINTS], bias["vgs"][row % POINTS]


def dc_text(rows: int, bad_row: int | None = None, bad_value: str = "nan") -> str:
    """A dc output of one nfet at L = 0.5 um over the grid, with made-up values."""
    names = ["v-sweep", "v(g)", "v(d)", "v(b)"] + [sweep.probe("nfet_01v8_lvt", 0.5, q) for q in sweep.SAVED]
    lines = [" ".join(names)]
    for row, (vbs, vds, vgs) in enumerate(bias_rows(rows)):
        values = [bad_value if row == bad_row else "1e-6"] + ["1e-6"] * (len(sweep.SAVED) - 1)
        lines.append(" ".join([f"{vgs:g}", f"{vgs:g}", f"{vds:g}", f"{vbs:g}"] + values))
    return "\n".join(lines) + "\n"


def noise_text(rows: int, frequency: float = sweep.NOISE_HZ, flicker: bool = True) -> str:
    """A noise output of one nfet at L = 0.5 um, each row appended under its own header as ngspice writes it."""
    parts = [part for part in sweep.NOISE_PARTS if flicker or part != "flicker"]
    names = ["frequency", "bias_vbs", "bias_vds", "bias_vgs"] + [
        sweep.noise_vector("nfet_01v8_lvt", sweep.instance("nfet_01v8_lvt", 0.5), part) for part in parts]
    lines = []
    for vbs, vds, vgs in bias_rows(rows):
        lines += [" ".join(names), " ".join([f"{frequency:g}", f"{vbs:g}", f"{vds:g}", f"{vgs:g}", "5e-12", "3e-12"][:len(names)])]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# committed tables
# ------------------------------------------------------------------------------------------------
def test_committed_tables_are_under_5_mb():
    sizes = {name: (TABLES / f"{name}.npz").stat().st_size for name in NAMES}
    assert sum(sizes.values()) < SIZE_LIMIT_BYTES, sizes


def test_only_the_current_tables_are_committed():
    assert sorted(path.stem for path in TABLES.glob("*.npz")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_committed_table_has_the_grid_and_finite_values(name):
    device = next(device for device in sweep.DEVICES if name.startswith(device))
    corner = name[len(device) + 1:]
    stored_table = committed(name)

    # axes
    expected = {"l_um": sweep.LENGTHS_UM[device], "vgs": sweep.VGS, "vds": sweep.VDS, "vbs": sweep.VBS}
    for axis, values in expected.items():
        assert stored_table[axis].dtype == np.float32, axis
        assert np.allclose(stored_table[axis], values, atol=1e-6), axis
        assert np.all(np.diff(stored_table[axis]) > 0), axis

    # quantities
    shape = tuple(len(expected[axis]) for axis in ("l_um", "vbs", "vds", "vgs"))
    for quantity, array in sweep.ARRAYS.items():
        dtype = np.float16 if quantity in sweep.HALF_PRECISION else np.float32
        assert stored_table[array].dtype == dtype, array
        assert stored_table[array].shape == shape, array
        assert np.all(np.isfinite(stored_table[array])), array
    for array in ("id_w", "gm_w", "gds_w", "cgg_w", "gamma"):
        assert np.all(stored_table[array] > 0), array

    # meta
    meta = json.loads(str(stored_table["meta"]))
    assert meta["generated_by"] == "sursig tables"
    assert (meta["device"], meta["corner"]) == (device, corner)
    assert (meta["process"], meta["temp_c"]) == sweep.CORNERS[corner]
    assert meta["width_um"] == sweep.WIDTH_UM
    assert meta["model_library"] == "sky130A/libs.tech/combined/sky130.lib.spice"
    assert meta["ngspice"].startswith("ngspice-")
    assert meta["command"].startswith("sursig tables")
    assert meta["run_s"] > 0
    assert meta["grid"] and meta["gamma"]


# ------------------------------------------------------------------------------------------------
# rebuild
# ------------------------------------------------------------------------------------------------
def test_one_length_rebuild_matches_the_committed_table(tmp_path):
    command = [sys.executable, "-m", "sursig.cli", "tables", "--corners", "tt_27", "--devices", "nfet_01v8_lvt",
               "--lengths", "0.5", "--out", "out"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=SLICE_LIMIT_S,
                            env={**os.environ, "PYTHONPATH": str(ROOT), "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "tt: start, 27 C" in result.stdout and "tt: done in" in result.stdout

    with np.load(tmp_path / "out" / "nfet_01v8_lvt_tt_27.npz", allow_pickle=False) as archive:
        rebuilt = {key: archive[key] for key in archive.files}
    stored_table = committed("nfet_01v8_lvt_tt_27")
    assert rebuilt["l_um"].tolist() == [pytest.approx(0.5)]
    index = int(np.argmin(np.abs(stored_table["l_um"] - 0.5)))
    for array in ARRAYS:
        assert rebuilt[array].dtype == stored_table[array].dtype, array
        reference = stored_table[array][index].astype(np.float64)
        found = rebuilt[array][0].astype(np.float64)
        # A float16 value may round to the neighbouring step.
        step = 0.0
        if stored_table[array].dtype == np.float16:
            step = np.spacing(np.abs(stored_table[array][index])).astype(np.float64)
        limit = np.maximum(np.maximum(RELATIVE * np.abs(reference), ABSOLUTE), step)
        assert np.all(np.abs(found - reference) <= limit), array
    meta = json.loads(str(rebuilt["meta"]))
    assert meta["command"] == "sursig tables --corners tt_27 --devices nfet_01v8_lvt --lengths 0.5 --out out"


def test_deck_loads_the_models_once_and_steps_the_temperature():
    deck = sweep.deck("ss", (85.0, -40.0), sweep.LENGTHS_UM, Path("models.spice"))
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith((".lib", ".include"))] == [".lib models.spice ss"]
    assert [line for line in lines if line.startswith(".temp")] == [".temp 85"]
    assert "foreach celsius 85 -40" in deck and "  option temp = $celsius" in deck
    assert deck.count(" sky130_fd_pr__nfet_01v8_lvt ") == len(sweep.LENGTHS_UM["nfet_01v8_lvt"])
    assert deck.count(" sky130_fd_pr__pfet_01v8_lvt ") == len(sweep.LENGTHS_UM["pfet_01v8_lvt"])
    assert "set num_threads = 1" in deck
    assert deck.index("save @m.") < deck.index("  dc vgs") < deck.index("  delete all") < deck.index("  noise v(")
    assert "alter vbs dc = $body" in deck and "alter vds dc = $drain" in deck and "alter vgs dc = $gate" in deck


def test_deck_sums_every_drain_current_into_the_noise_output():
    deck = sweep.deck("tt", (27.0,), sweep.LENGTHS_UM, Path("models.spice"))
    ammeters = [line.split() for line in deck.splitlines() if line.startswith("v") and line.split()[-1] == "0"
                and line.split()[2].startswith("a")]
    sums = [line.split() for line in deck.splitlines() if line.startswith("h")]
    count = sum(len(values) for values in sweep.LENGTHS_UM.values())
    assert len(ammeters) == len(sums) == count
    assert sums[0][2] == "0"
    for previous, current in zip(sums, sums[1:]):
        assert current[2] == previous[1]
    assert f"noise v({sums[-1][1]}) vref dec 1 1e+06 1e+06 1" in deck


@pytest.mark.parametrize("asked, expected", [
    (["tt_27"],              ["tt_27"]),
    (["ss"],                 ["ss_85", "ss_m40"]),
    (["tt", "ss", "ff"],     ["tt_27", "ss_85", "ss_m40", "ff_85"]),
    (["ss_m40", "ss"],       ["ss_m40", "ss_85"]),
])
def test_process_corner_stands_for_its_tables(asked, expected):
    assert sweep.check_corners(asked) == expected


def test_sweep_makes_the_corners_that_the_lookup_loads():
    assert tuple(sweep.CORNERS) == table.CORNERS
    assert all(table.corner_temperature(corner) == temp for corner, (_, temp) in sweep.CORNERS.items())


def test_runs_group_the_temperatures_of_a_process():
    assert sweep.by_process(["ss_m40", "tt_27", "ss_85"]) == {"tt": (27.0,), "ss": (-40.0, 85.0)}
    assert [sweep.corner_name(process, temp) for process, temp in sweep.CORNERS.values()] == list(sweep.CORNERS)


def test_gamma_is_noise_over_4_k_t_gm():
    assert sweep.gamma(np.array([4 * 1.380649e-23 * 358.15 * 2e-4]), np.array([1e-4]), 85.0) == pytest.approx([2.0])


# ------------------------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------------------------
BAD = {
    "corner":      (["--corners", "tt_27,nokit"],                       "unknown corner 'nokit'"),
    "temperature": (["--corners", "tt_85"],                             "unknown corner 'tt_85'"),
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
    (out / "nfet_01v8_lvt_tt_27.npz").write_bytes(b"old")

    status = cli.main(["tables", "--corners", "tt_27", "--devices", "nfet_01v8_lvt", "--lengths", "0.5", "--out", "out"])
    error = capsys.readouterr().err
    assert status == 2
    assert "tt nfet_01v8_lvt: ngspice exited with" in error, error
    assert "unknown subckt" in error, error
    assert (out / "nfet_01v8_lvt_tt_27.npz").read_bytes() == b"old"
    assert sorted(path.name for path in out.iterdir()) == ["nfet_01v8_lvt_tt_27.npz"]


GARBLED = {
    "empty":       ("\n",                                          "the output is empty"),
    "no_header":   ("0 0 0.05 0\n",                                "no header of vector names"),
    "wrong_scale": ("frequency v(g) v(d) v(b)\n0 0 0.05 0\n",      "no header of vector names"),
    "cut_row":     ("v-sweep v(g) v(d) v(b)\n0 0 0.05 0\n0.025 0\n", "line 3 has 2 values for 4 vectors"),
    "text_row":    ("v-sweep v(g) v(d) v(b)\n0 0 0.05 0\n0.025 0.025 0.05 1.0e-0x\n", "line 3 is not a row of numbers"),
    "other_names": ("v-sweep v(g) v(d) v(b)\n0 0 0.05 0\nv-sweep v(g) v(d) v(x)\n0 0 0.05 0\n", "line 3 is not a row of numbers"),
    "header_only": ("v-sweep v(g) v(d) v(b)\n",                   "holds no rows"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_output_names_the_cause(case):
    text, message = GARBLED[case]
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_wrdata(text, WHERE)


def test_repeated_header_of_appended_output_is_read_over():
    columns = sweep.read_wrdata("v-sweep v(g)\n0 0\nv-sweep v(g)\n0.05 0.05\n", WHERE)
    assert columns["v(g)"].tolist() == [0.0, 0.05]


def test_short_output_names_corner_device_and_count():
    columns = sweep.read_wrdata(dc_text(3), WHERE)
    with pytest.raises(sweep.SweepError, match=f"{WHERE}: nfet_01v8_lvt output holds 3 points, the grid has {POINTS}"):
        sweep.dc_arrays(columns, "nfet_01v8_lvt", (0.5,), WHERE)


def test_output_off_the_grid_is_refused():
    text = dc_text(POINTS).replace("\n0 0 0.05 -0.6 ", "\n0 0 0.055 -0.6 ", 1)
    with pytest.raises(sweep.SweepError, match=r"output v\(d\) does not follow the sweep grid"):
        sweep.dc_arrays(sweep.read_wrdata(text, WHERE), "nfet_01v8_lvt", (0.5,), WHERE)


@pytest.mark.parametrize("value, text", [("nan", "is not a number"), ("0", "is not positive"), ("-1e-9", "is not positive")])
def test_bad_value_names_corner_device_length_and_bias(value, text):
    columns = sweep.read_wrdata(dc_text(POINTS, bad_row=32, bad_value=value), WHERE)
    message = (rf"{WHERE}: nfet_01v8_lvt L 0\.5 um: id {text} at 1 points, first at VBS -0\.6 V, VDS 0\.075 V, "
               rf"VGS 0\.05 V")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.dc_arrays(columns, "nfet_01v8_lvt", (0.5,), WHERE)


def test_wellformed_output_gives_per_width_values():
    arrays = sweep.dc_arrays(sweep.read_wrdata(dc_text(POINTS), WHERE), "nfet_01v8_lvt", (0.5,), WHERE)
    assert arrays["id"].shape == (1, sweep.VBS.size, sweep.VDS.size, sweep.VGS.size)
    assert np.allclose(arrays["id"], 1e-6 / sweep.WIDTH_UM)
    assert np.allclose(arrays["cgg"], 4e-6 / sweep.WIDTH_UM)
    assert np.allclose(arrays["vth"], 1e-6)


def test_noise_is_the_thermal_part_per_width():
    columns = sweep.read_wrdata(noise_text(POINTS), WHERE, "frequency")
    density = sweep.noise_arrays(columns, "nfet_01v8_lvt", (0.5,), WHERE)
    assert density.shape == (1, sweep.VBS.size, sweep.VDS.size, sweep.VGS.size)
    assert np.allclose(density, (5e-12**2 - 3e-12**2) / sweep.WIDTH_UM, rtol=1e-12)


@pytest.mark.parametrize("text, message", [
    (noise_text(POINTS, frequency=1e7),    r"noise output is not at 1e\+06 Hz"),
    (noise_text(POINTS, flicker=False),    r"L 0\.5 um: ngspice gave no flicker noise"),
    (noise_text(POINTS - 1),               rf"output holds {POINTS - 1} points, the grid has {POINTS}"),
])
def test_bad_noise_output_is_refused(text, message):
    columns = sweep.read_wrdata(text, WHERE, "frequency")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.noise_arrays(columns, "nfet_01v8_lvt", (0.5,), WHERE)


def test_flicker_above_the_total_is_refused():
    text = noise_text(POINTS).replace(" 5e-12 3e-12", " 3e-12 5e-12")
    with pytest.raises(sweep.SweepError, match=r"thermal noise is not positive at"):
        sweep.noise_arrays(sweep.read_wrdata(text, WHERE, "frequency"), "nfet_01v8_lvt", (0.5,), WHERE)


def test_chosen_lengths_may_not_replace_the_committed_tables():
    from sursig.gmid.sweep import SweepError, build
    committed_folder = Path(__file__).resolve().parent.parent / "data" / "gmid"
    before = {path.name: path.stat().st_mtime_ns for path in committed_folder.glob("*.npz")}
    with pytest.raises(SweepError, match="would replace the committed tables"):
        build(["tt_27"], ["nfet_01v8_lvt"], ["0.5"], committed_folder, "sursig tables --lengths 0.5")
    assert {path.name: path.stat().st_mtime_ns for path in committed_folder.glob("*.npz")} == before
