# ------------------------------------------------------------------------------------------------
# test_gmid_table.py  gm/ID table lookup, inversion and errors
# ------------------------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from bench_deck import models, run, values
from sursig.gmid import table
from sursig.gmid.table import TableError

ROOT = Path(__file__).resolve().parent.parent
REAL = ROOT / "data" / "gmid"

L_UM = {"nfet_01v8_lvt": [0.15, 0.5, 1.0, 2.0], "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0]}
VBS  = [-0.6, -0.3, 0.0]
VDS  = [0.05, 0.45, 0.85, 1.45]
VGS  = np.linspace(0.0, 1.5, 61)

# gm/ID against VGS as (VGS, gm/ID) corners, a rise in weak inversion, then a straight fall
FALLING = [(0.0, 20.0), (0.2, 26.0), (1.5, 5.2)]


# ------------------------------------------------------------------------------------------------
# synthetic tables
# ------------------------------------------------------------------------------------------------
def grid(device):
    return np.meshgrid(np.array(L_UM[device]), np.array(VBS), np.array(VDS), VGS, indexing="ij")


def arrays(device="nfet_01v8_lvt", profile=FALLING):
    l_um, vbs, vds, vgs = grid(device)
    points = np.array(profile)
    id_w = 1e-6 * (1 + l_um) * (1 + vds) * (1.7 + vbs)
    return {
        "l_um":  np.array(L_UM[device], np.float32),
        "vbs":   np.array(VBS, np.float32),
        "vds":   np.array(VDS, np.float32),
        "vgs":   VGS.astype(np.float32),
        "id_w":  id_w.astype(np.float32),
        "gm_w":  (np.interp(vgs, points[:, 0], points[:, 1]) * id_w).astype(np.float32),
        "gds_w": (id_w * 0.05 / l_um).astype(np.float32),
        "cgg_w": (1e-15 * l_um).astype(np.float32),
        "vth":   (0.4 + 0.05 * l_um - 0.2 * vbs - 0.03 * vds + 0.01 * vgs + 0.02 * l_um * vds).astype(np.float32),
        "vdsat": (0.05 + 0.5 * vgs**2 + 0.1 * l_um**2 + 0.05 * vds**2 + 0.02 * vbs**2).astype(np.float32),
        "meta":  np.array(json.dumps({"generated_by": "sursig tables", "device": device, "corner": "tt"})),
    }


def write(folder, device="nfet_01v8_lvt", **changes):
    content = {**arrays(device, changes.pop("profile", FALLING)), **changes}
    content = {name: value for name, value in content.items() if value is not None}
    np.savez_compressed(folder / f"{device}_tt.npz", **content)
    return content


@pytest.fixture
def nfet(tmp_path):
    write(tmp_path)
    return table.load("nfet_01v8_lvt", "tt", tmp_path)


# ------------------------------------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------------------------------------
def test_grid_points_are_exact(nfet):
    stored = arrays()
    for index in [(0, 0, 0, 0), (1, 2, 1, 24), (3, 1, 3, 60), (2, 0, 2, 37)]:
        l_um, vbs, vds, vgs = L_UM["nfet_01v8_lvt"][index[0]], VBS[index[1]], VDS[index[2]], round(VGS[index[3]], 6)
        for quantity in table.BASE:
            assert nfet.at(quantity, l_um, vgs, vds, vbs) == float(stored[quantity][index])


@pytest.mark.parametrize("axis, step", [("l_um", 0.5), ("vds", 0.4), ("vbs", 0.3), ("vgs", 0.025)])
def test_quarter_way_between_nodes_is_linear(nfet, axis, step):
    low = {"l_um": 0.5, "vds": 0.45, "vbs": -0.3, "vgs": 0.6}
    high = {**low, axis: low[axis] + step}
    quarter = {**low, axis: low[axis] + step / 4}
    expected = 0.75 * nfet.at("vdsat", **low) + 0.25 * nfet.at("vdsat", **high)
    assert nfet.at("vdsat", **quarter) == pytest.approx(expected, rel=1e-12)


def test_multilinear_quantity_is_exact_off_grid(nfet):
    l_um, vgs, vds, vbs = 0.8, 0.7123, 0.6, -0.45
    expected = 0.4 + 0.05 * l_um - 0.2 * vbs - 0.03 * vds + 0.01 * vgs + 0.02 * l_um * vds
    assert nfet.at("vth", l_um, vgs, vds, vbs) == pytest.approx(expected, rel=1e-6)


def test_arrays_broadcast(nfet):
    vgs = np.array([0.3, 0.6, 0.9])
    result = nfet.at("gm_id", 0.5, vgs, 0.45)
    assert result.shape == (3,)
    assert result[1] == pytest.approx(nfet.at("gm_id", 0.5, 0.6, 0.45))


def test_derived_quantities_at_a_known_point(nfet):
    id_w = 1e-6 * 1.5 * 1.45 * 1.7
    assert nfet.at("id_w", 0.5, 0.6, 0.45) == pytest.approx(id_w, rel=1e-6)
    assert nfet.at("gm_id", 0.5, 0.6, 0.45) == pytest.approx(19.6, rel=1e-6)
    assert nfet.at("gm_ro", 0.5, 0.6, 0.45) == pytest.approx(19.6 * 0.5 / 0.05, rel=1e-6)
    assert nfet.at("ft_hz", 0.5, 0.6, 0.45) == pytest.approx(19.6 * id_w / (2 * math.pi * 0.5e-15), rel=1e-6)


def test_derived_quantities_come_from_interpolated_base_quantities(nfet):
    point = (0.75, 0.61, 0.6, -0.1)
    assert nfet.at("gm_ro", *point) == pytest.approx(nfet.at("gm_w", *point) / nfet.at("gds_w", *point), rel=1e-12)
    assert nfet.at("ft_hz", *point) == pytest.approx(nfet.at("gm_w", *point) / (2 * math.pi * nfet.at("cgg_w", *point)), rel=1e-12)


# ------------------------------------------------------------------------------------------------
# inversion
# ------------------------------------------------------------------------------------------------
def test_inversion_known_value(nfet):
    assert nfet.vgs_for_gm_id(10.0, 0.5, 0.45) == pytest.approx(0.2 + 16.0 / 16.0, abs=1e-6)


@pytest.mark.parametrize("vgs", [0.2137, 0.6, 0.8912, 1.4444])
def test_inversion_round_trip(nfet, vgs):
    l_um, vds, vbs = 0.73, 0.62, -0.21
    gm_id = nfet.at("gm_id", l_um, vgs, vds, vbs)
    assert nfet.vgs_for_gm_id(gm_id, l_um, vds, vbs) == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("gm_id", [26.5, 5.0])
def test_inversion_outside_the_reachable_range(nfet, gm_id):
    with pytest.raises(TableError, match=r"gm/ID = [\d.]+ S/A is outside the 5.2 to 26 S/A reachable at L = 0.5 um"):
        nfet.vgs_for_gm_id(gm_id, 0.5, 0.45)


@pytest.mark.parametrize("profile, vgs_low, vgs_high, gm_id_high, gm_id_low", [
    ([(0.0, 20.0), (0.2, 28.0), (0.5, 22.0), (0.7, 24.0), (1.5, 6.0)], 0.2, 0.5, 28.0, 22.0),
    ([(0.0, 20.0), (0.2, 24.0), (0.5, 22.0), (0.7, 28.0), (1.5, 6.0)], 0.7, 1.5, 28.0, 6.0),
    ([(0.0, 30.0), (0.2, 26.0), (1.5, 5.2)],                            0.0, 1.5, 30.0, 5.2),
    ([(0.0, 20.0), (0.2, 28.0), (0.6, 18.0), (0.8, 20.0), (1.5, 5.0)], 0.2, 0.6, 28.0, 18.0),
    ([(0.0, 20.0), (0.2, 28.0), (1.2, 10.0), (1.5, 12.0)],             0.2, 1.2, 28.0, 10.0),
])
def test_falling_part_starts_at_the_greatest_and_ends_at_the_first_rise(tmp_path, profile, vgs_low, vgs_high,
                                                                         gm_id_high, gm_id_low):
    write(tmp_path, profile=profile)
    part = table.load("nfet_01v8_lvt", "tt", tmp_path).falling_part(0.5, 0.45)
    assert (part.vgs_low, part.vgs_high) == pytest.approx((vgs_low, vgs_high), abs=1e-6)
    assert (part.gm_id_high, part.gm_id_low) == pytest.approx((gm_id_high, gm_id_low), rel=1e-5)


# ------------------------------------------------------------------------------------------------
# errors
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("query, message", [
    ({"l_um": 2.5},  r"L = 2.5 um is outside the table's L range of 0.15 to 2 um"),
    ({"l_um": 0.1},  r"L = 0.1 um is outside the table's L range of 0.15 to 2 um"),
    ({"vgs": 1.55},  r"VGS = 1.55 V is outside the table's VGS range of 0 to 1.5 V"),
    ({"vgs": -0.01}, r"VGS = -0.01 V is outside the table's VGS range of 0 to 1.5 V"),
    ({"vds": 0.04},  r"VDS = 0.04 V is outside the table's VDS range of 0.05 to 1.45 V"),
    ({"vbs": 0.1},   r"VBS = 0.1 V is outside the table's VBS range of -0.6 to 0 V"),
    ({"vbs": -0.7},  r"VBS = -0.7 V is outside the table's VBS range of -0.6 to 0 V"),
])
def test_query_outside_the_grid(nfet, query, message):
    point = {"l_um": 0.5, "vgs": 0.6, "vds": 0.45, "vbs": 0.0, **query}
    with pytest.raises(TableError, match=message):
        nfet.at("id_w", **point)


def test_grid_edges_are_inside(nfet):
    assert nfet.at("id_w", 0.15, 0.0, 0.05, -0.6) > 0
    assert nfet.at("id_w", 2.0, 1.5, 1.45, 0.0) > 0


def test_pfet_under_its_minimum_length(tmp_path):
    write(tmp_path, "pfet_01v8_lvt")
    pfet = table.load("pfet_01v8_lvt", "tt", tmp_path)
    with pytest.raises(TableError, match=r"L = 0.34 um is under the 0.35 um minimum length of pfet_01v8_lvt"):
        pfet.at("gm_id", 0.34, 0.6, 0.45)
    assert pfet.at("gm_id", 0.35, 0.6, 0.45) == pytest.approx(19.6, rel=1e-6)


def test_unknown_quantity(nfet):
    with pytest.raises(TableError, match=r"unknown quantity 'gm_w_id'"):
        nfet.at("gm_w_id", 0.5, 0.6, 0.45)


@pytest.mark.parametrize("device, corner, message", [
    ("nokit",         "tt",    r"unknown device 'nokit'; the tables cover nfet_01v8_lvt and pfet_01v8_lvt"),
    ("nfet_01v8_lvt", "nokit", r"unknown corner 'nokit'; the tables cover tt, ss, ff"),
    ("nfet_01v8_lvt", "ss",    r"nfet_01v8_lvt_ss.npz: table not found"),
])
def test_unknown_names_and_missing_file(tmp_path, device, corner, message):
    write(tmp_path)
    with pytest.raises(TableError, match=message):
        table.load(device, corner, tmp_path)


def test_file_that_is_not_npz(tmp_path):
    (tmp_path / "nfet_01v8_lvt_tt.npz").write_text("l_um vgs vds vbs\n0.15 0 0.05 0\n")
    with pytest.raises(TableError, match=r"nfet_01v8_lvt_tt.npz: not a readable npz file"):
        table.load("nfet_01v8_lvt", "tt", tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"gds_w": None},                                     r"missing array gds_w"),
    ({"vgs": VGS[:-1].astype(np.float32)},                r"id_w has shape \(4, 3, 4, 61\), but the axes l_um, vbs, vds, vgs give \(4, 3, 4, 60\)"),
    ({"vds": np.array(VDS[::-1], np.float32)},            r"axis vds is not increasing"),
    ({"l_um": np.array([0.15, 0.5, 0.5, 2.0], np.float32)}, r"axis l_um is not increasing"),
    ({"meta": np.array(json.dumps({"device": "nfet_01v8_lvt"}))}, r"meta has no generated_by"),
    ({"meta": np.array("sursig tables")},                 r"meta is not JSON"),
    ({"meta": np.array(json.dumps({"generated_by": "sursig tables", "device": "pfet_01v8_lvt"}))},
     r"meta names device 'pfet_01v8_lvt', but the file is for nfet_01v8_lvt"),
])
def test_garbled_file(tmp_path, changes, message):
    write(tmp_path, **changes)
    with pytest.raises(TableError, match=message):
        table.load("nfet_01v8_lvt", "tt", tmp_path)


def test_non_finite_value(tmp_path):
    gm_w = arrays()["gm_w"]
    gm_w[1, 1, 1, 1] = np.nan
    write(tmp_path, gm_w=gm_w)
    with pytest.raises(TableError, match=r"gm_w holds a value that is not finite"):
        table.load("nfet_01v8_lvt", "tt", tmp_path)


# ------------------------------------------------------------------------------------------------
# committed tables
# ------------------------------------------------------------------------------------------------
TABLES = [(device, corner) for device in table.DEVICES for corner in table.CORNERS]


@pytest.mark.parametrize("device, corner", TABLES)
def test_committed_table_round_trip(device, corner):
    real = table.load(device, corner, REAL)
    for vgs in (0.4125, 0.5, 0.6, 0.7875, 1.0):
        gm_id = real.at("gm_id", 0.5, vgs, 0.45)
        assert real.vgs_for_gm_id(gm_id, 0.5, 0.45) == pytest.approx(vgs, abs=1e-3)


def operating_point(device: str, corner: str, l_um: float, vgs: float, vds: float, folder: Path) -> tuple[float, float]:
    supply = 1.5 if device.startswith("pfet") else 0.0
    sign = -1 if device.startswith("pfet") else 1
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    deck = f"""gmid_op: operating point of one {device} against its gm/ID table
{models(corner)}
.temp 27
vs  s  0  {supply}
vb  b  0  {supply}
vg  g  0  {supply + sign * vgs}
vd  d  0  {supply + sign * vds}
xm1 d g s b {model} w=5 l={l_um} nf=1
.control
set num_threads=1
op
echo "gm = $&{probe}[gm]"
echo "id = $&{probe}[id]"
.endc
.end
"""
    output = run(deck, folder)
    return values(output, "gm")[0], values(output, "id")[0]


@pytest.mark.parametrize("device, corner", TABLES)
def test_committed_table_against_a_direct_operating_point(tmp_path, device, corner):
    real = table.load(device, corner, REAL)
    gm, drain = operating_point(device, corner, 0.5, 0.6, 0.45, tmp_path)
    assert real.at("gm_id", 0.5, 0.6, 0.45) == pytest.approx(gm / abs(drain), rel=0.02)


# ================================================================================================
# Between grid lengths
# ================================================================================================

HALFWAY = {
    "nfet_01v8_lvt": [0.165, 0.215, 0.3, 0.425, 0.625, 0.875, 1.25, 1.75, 2.5, 3.5],
    "pfet_01v8_lvt": [0.425, 0.625, 0.875, 1.25, 1.75, 2.5, 3.5],
}
SWEEP_VGS = [round(0.3 + 0.05 * step, 3) for step in range(15)]


def halfway_deck() -> str:
    lines = ["halfway lengths against the tables", models("tt"), ".temp 27",
             "vdd vdd 0 1.5", "vgn gn 0 0.3", "egp gp vdd gn 0 -1", "vdn dn 0 0.45", "vdp dp 0 1.05"]
    saves = []
    for device, lengths in HALFWAY.items():
        kind = device[0]
        for index, l_um in enumerate(lengths):
            name = f"x{kind}{index}"
            if kind == "n":
                lines.append(f"{name} dn gn 0 0 sky130_fd_pr__{device} W=5 L={l_um} nf=1 m=1")
            else:
                lines.append(f"{name} dp gp vdd vdd sky130_fd_pr__{device} W=5 L={l_um} nf=1 m=1")
            for quantity in ("gm", "id", "gds"):
                saves.append(f"@m.{name}.msky130_fd_pr__{device}[{quantity}]")
    lines += [".control", "set num_threads = 1", "save " + " ".join(saves),
              f"dc vgn {SWEEP_VGS[0]} {SWEEP_VGS[-1]} 0.05"]
    lines.append("wrdata halfway.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def written_sweep(folder: Path) -> np.ndarray:
    path = folder / "halfway.txt"
    assert path.is_file(), "ngspice wrote no halfway.txt"
    data = np.loadtxt(path, ndmin=2)
    assert data.shape[0] == len(SWEEP_VGS), f"halfway.txt holds {data.shape[0]} points, expected {len(SWEEP_VGS)}"
    return np.abs(data[:, 1::2])


def test_between_grid_lengths(tmp_path):
    run(halfway_deck(), tmp_path)
    columns = written_sweep(tmp_path)
    column = 0
    worst = {}
    for device, lengths in HALFWAY.items():
        characterised = table.load(device, "tt", REAL)
        kind = device[0]
        for index, l_um in enumerate(lengths):
            gm, current, gds = (columns[:, column + k] for k in range(3))
            column += 3
            band = "short" if device.startswith("pfet") and l_um < 0.75 else "long"
            for vgs, g, i, o in zip(SWEEP_VGS, gm, current, gds):
                for quantity, direct in (("gm_id", g / i), ("gm_ro", g / o)):
                    looked = float(characterised.at(quantity, l_um, vgs, 0.45, 0.0))
                    error = abs(looked / direct - 1)
                    key = (device, band, quantity)
                    worst[key] = max(worst.get(key, 0.0), error)
    for key, error in sorted(worst.items()):
        print(f"{key[0]} {key[1]:5s} {key[2]:6s} worst {100 * error:.1f} %")
    assert worst[("nfet_01v8_lvt", "long", "gm_id")] < 0.04
    assert worst[("pfet_01v8_lvt", "long", "gm_id")] < 0.02
    assert worst[("nfet_01v8_lvt", "long", "gm_ro")] < 0.25
