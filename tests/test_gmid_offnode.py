# ------------------------------------------------------------------------------------------------
# test_gmid_offnode.py  the gm/ID tables off their nodes against direct operating points
# ------------------------------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from sursig.gmid import sweep, table
from sursig.gmid.sweep import Checked, Point, SweepError

ROOT = Path(__file__).resolve().parent.parent
REAL = ROOT / "data" / "gmid"

COUNTS    = {corner: 48 if corner == "tt_27" else 24 for corner in table.CORNERS}
SEED      = 130
MOST_RUNS = 3
CASES     = [(device, corner) for device in table.DEVICES for corner in table.CORNERS]


# ------------------------------------------------------------------------------------------------
# committed tables against ngspice
# ------------------------------------------------------------------------------------------------
def test_committed_tables_off_their_nodes(capsys, tmp_path):
    """Misses are listed with their figures and do not fail; a run that cannot be read does."""
    library = sweep.model_library()

    def one(number: int):
        device, corner = CASES[number]
        characterised = table.load(device, corner, REAL)
        points = sweep.draw_points(characterised, COUNTS[corner], SEED + number)
        return device, corner, sweep.check_points(characterised, points, library, tmp_path / f"{device}_{corner}")

    with ThreadPoolExecutor(max_workers=MOST_RUNS) as pool:
        results = list(pool.map(one, range(len(CASES))))

    for device, corner, checked in results:
        print(f"{device} {corner}")
        for point in checked:
            print(f"  {sweep.point_text(point)}  {sweep.error_text(point)}"
                  + (f"  miss: {', '.join(point.misses)}" if point.misses else ""))
    with capsys.disabled():
        print(f"\noff-node check of the gm/ID tables, {sum(COUNTS[corner] for _, corner in CASES)} points, "
              f"tests/test_gmid_offnode.py")
        print("\n".join(sweep.summary_lines(results)))

    assert [(device, corner, len(checked)) for device, corner, checked in results] == \
        [(device, corner, COUNTS[corner]) for device, corner in CASES]


# ------------------------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def nfet():
    return table.load("nfet_01v8_lvt", "tt_27", REAL)


def test_points_keep_to_where_the_limits_apply(nfet):
    points = sweep.draw_points(nfet, 40, 7)
    assert len(points) == 40
    for point in points:
        assert point.l_um in nfet.axes["l_um"]
        assert nfet.axes["vbs"][0] <= point.vbs <= nfet.axes["vbs"][-1]
        assert sweep.CHECK_MIN_VDS_V <= point.vds <= nfet.axes["vds"][-1]
        assert point.vgs > nfet.at("vth", point.l_um, point.vgs, point.vds, point.vbs) - sweep.CHECK_VTH_MARGIN_V
        for axis in ("vbs", "vds", "vgs"):
            assert np.min(np.abs(nfet.axes[axis] - getattr(point, axis))) >= sweep.NODE_CLEARANCE_V, axis


def test_points_repeat_with_the_seed(nfet):
    assert sweep.draw_points(nfet, 5, 11) == sweep.draw_points(nfet, 5, 11)
    assert sweep.draw_points(nfet, 5, 11) != sweep.draw_points(nfet, 5, 12)


def test_too_few_points_in_the_draws_fails(nfet, monkeypatch):
    monkeypatch.setattr(sweep, "CHECK_VTH_MARGIN_V", -10.0)
    with pytest.raises(SweepError, match=r"nfet_01v8_lvt tt_27: only 0 of 3 points found in 300 draws"):
        sweep.draw_points(nfet, 3, 7)


def test_points_deck_is_set_up_as_the_sweep():
    points = [Point(0.5, 0.6123, 0.4567, -0.1234), Point(1.0, 0.7, 0.3, -0.3)]
    deck = sweep.points_deck("ss_m40", "pfet_01v8_lvt", points, Path("models.spice"))
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith((".lib", ".temp", ".options"))] == \
        [".lib models.spice ss", ".temp -40", ".options reltol=1e-6 vntol=1e-10"]
    assert "option temp = -40" in lines and "set num_threads = 1" in lines
    assert deck.count(" sky130_fd_pr__pfet_01v8_lvt  W=5 L=") == 2
    assert "vg1    g1    0  0.6123" in lines and "eg1    gp1   0  g1    0  -1" in lines
    assert deck.index("\nop\n") < deck.index("\ndelete all\n") < deck.index("\nnoise v(spfet_p2) vref dec 1 1e+06 1e+06 1")


# ------------------------------------------------------------------------------------------------
# limits and the worst
# ------------------------------------------------------------------------------------------------
POINT = Point(0.5, 0.6, 0.45, -0.1)


def checked_with(**errors) -> Checked:
    return Checked(POINT, {quantity: errors.get(quantity, 0.0) for quantity in sweep.CHECK_LIMITS})


@pytest.mark.parametrize("quantity", sorted(sweep.CHECK_LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_a_limit_is_a_miss(quantity, sign):
    limit = sweep.CHECK_LIMITS[quantity]
    assert checked_with(**{quantity: sign * (limit + 1e-6)}).misses == (quantity,)
    assert checked_with(**{quantity: sign * (limit - 1e-6)}).misses == ()
    assert checked_with(**{quantity: sign * limit}).misses == ()


def test_limits_are_two_and_five_percent():
    assert sweep.CHECK_LIMITS == {"gm_id": 0.02, "id_w": 0.02, "ft_hz": 0.02, "gm_ro": 0.05, "sid_w": 0.05, "gamma": 0.05}


@pytest.mark.parametrize("first, second, expected", [
    (-0.03, 0.04, 0.04),
    (0.04, -0.03, 0.04),
    (-0.05, 0.04, -0.05),
    (0.04, -0.05, -0.05),
])
def test_worst_is_the_greatest_magnitude_in_either_order(first, second, expected):
    picked = sweep.worst([checked_with(gm_ro=first), checked_with(gm_ro=second)])
    assert picked["gm_ro"].errors["gm_ro"] == expected


def test_worst_of_no_points_fails():
    with pytest.raises(SweepError, match="no checked points"):
        sweep.worst([])


def test_summary_lists_each_miss_with_its_figures():
    results = [("nfet_01v8_lvt", "tt_27", [checked_with(gm_ro=0.0512, id_w=0.001), checked_with(gm_id=-0.0031)])]
    lines = sweep.summary_lines(results)
    assert lines[1].split() == ["nfet_01v8_lvt", "tt_27", "2", "-0.31%", "+0.10%", "+0.00%", "+5.12%", "+0.00%", "+0.00%", "1"]
    assert lines[2].startswith("miss: nfet_01v8_lvt tt_27 at L 0.5 um, VGS 0.6000 V, VDS 0.4500 V, VBS -0.1000 V: gm_ro;")
    assert "gm_ro  +5.12 %" in lines[2]
    clean = sweep.summary_lines([("nfet_01v8_lvt", "tt_27", [checked_with(gm_ro=0.0499)])])
    assert "no point missed its limit" in clean


# ------------------------------------------------------------------------------------------------
# direct values
# ------------------------------------------------------------------------------------------------
def write_outputs(folder: Path, count: int = 2, drop: str | None = None, op_rows: int = 1, value: str = "1e-6",
                  text_row: bool = False):
    device = "nfet_01v8_lvt"
    probes = [sweep.probe_of(f"x{sweep.point_tag(device, number)}", device, quantity)
              for number in range(1, count + 1) for quantity in sweep.SAVED]
    probes = [name for name in probes if name != drop]
    row = " ".join([value] * (len(probes) + 1))
    rows = [row] * op_rows if not text_row else [row.replace(value, "1.0e-0x", 1)]
    (folder / "points_op").write_text("\n".join([" ".join([probes[0]] + probes)] + rows) + "\n")
    noises = [sweep.noise_vector(device, f"x{sweep.point_tag(device, number)}", part)
              for number in range(1, count + 1) for part in sweep.NOISE_PARTS]
    (folder / "points_noise").write_text(" ".join(["frequency"] + noises) + "\n"
                                         + " ".join(["1e6"] + ["5e-12", "3e-12"] * count) + "\n")


def test_direct_values_are_per_width_and_derived(tmp_path):
    write_outputs(tmp_path)
    direct = sweep.read_points(tmp_path, "ss_85", "nfet_01v8_lvt", [POINT, POINT])
    assert direct["id_w"].tolist() == pytest.approx([2e-7, 2e-7])
    assert direct["cgg_w"].tolist() == pytest.approx([8e-7, 8e-7])
    assert direct["gm_ro"].tolist() == pytest.approx([1.0, 1.0])
    assert direct["ft_hz"].tolist() == pytest.approx([1 / (2 * math.pi * 4)] * 2)
    sid_w = (5e-12**2 - 3e-12**2) / 5
    assert direct["gamma"].tolist() == pytest.approx([sid_w / (4 * table.BOLTZMANN * 358.15 * 2e-7)] * 2)


@pytest.mark.parametrize("change, message", [
    ({"drop": "@m.xnfet_p2.msky130_fd_pr__nfet_01v8_lvt[gm]"}, r"point 2: ngspice gave no gm"),
    ({"op_rows": 2},                                           r"the op output holds 2 rows, not one"),
    ({"text_row": True},                                       r"line 2 is not a row of numbers"),
    ({"value": "0"},                                           r"point 1: id_w = 0 is not a positive number"),
    ({"value": "nan"},                                         r"point 1: id_w = nan is not a positive number"),
])
def test_garbled_direct_values_fail(tmp_path, change, message):
    write_outputs(tmp_path, **change)
    with pytest.raises(SweepError, match=message):
        sweep.read_points(tmp_path, "tt_27", "nfet_01v8_lvt", [POINT, POINT])


@pytest.mark.parametrize("missing", ["points_op", "points_noise"])
def test_missing_output_fails(tmp_path, missing):
    write_outputs(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(SweepError, match=rf"tt_27 nfet_01v8_lvt points: ngspice wrote no {missing.split('_')[1]} output"):
        sweep.read_points(tmp_path, "tt_27", "nfet_01v8_lvt", [POINT, POINT])


def test_point_that_is_not_finite_fails(nfet):
    direct = {quantity: np.array([1.0]) for quantity in sweep.CHECK_LIMITS}
    direct["ft_hz"] = np.array([0.0])
    with pytest.raises(SweepError, match=r"the ft_hz error is not finite at L 0.5 um, VGS 0.6 V"):
        sweep.compare(nfet, [POINT], direct)


def test_missing_direct_quantity_fails(nfet):
    direct = {quantity: np.array([1.0]) for quantity in sweep.CHECK_LIMITS if quantity != "gamma"}
    with pytest.raises(SweepError, match=r"direct values of gamma are missing"):
        sweep.compare(nfet, [POINT], direct)


def test_compare_gives_relative_errors(nfet):
    direct = {quantity: np.array([nfet.at(quantity, 0.5, 0.6, 0.45, -0.1) / 1.01]) for quantity in sweep.CHECK_LIMITS}
    checked = sweep.compare(nfet, [POINT], direct)
    assert checked[0].errors == pytest.approx({quantity: 0.01 for quantity in sweep.CHECK_LIMITS})
