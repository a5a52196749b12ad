# ------------------------------------------------------------------------------------------------
# test_gmid_table.py  gm/ID table lookup, inversion and errors
# ------------------------------------------------------------------------------------------------
import json
import math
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
KT4  = 4 * table.BOLTZMANN * (table.ZERO_CELSIUS_K + 27.0)

# gm/ID against VGS as (VGS, gm/ID) corners, a rise in weak inversion, then a straight fall
FALLING = [(0.0, 20.0), (0.2, 26.0), (1.5, 5.2)]


# ------------------------------------------------------------------------------------------------
# synthetic tables
# ------------------------------------------------------------------------------------------------
# The logarithms of id_w and gamma, and vth and vdsat, are linear in L and quadratic in the
# voltages, which the lookup reproduces exactly between nodes.
def log_id_w(l_um, vgs, vds, vbs):
    return math.log(1e-6) + 0.2 * l_um + 0.3 * vds - 0.1 * vds**2 + 0.4 * vbs + 0.05 * vbs**2 + 2.0 * vgs - 0.5 * vgs**2


def log_gamma(l_um, vgs, vds, vbs):
    return math.log(0.7) + 0.1 * l_um + 0.2 * vgs - 0.1 * vds + 0.05 * vbs


def vdsat_of(l_um, vgs, vds, vbs):
    return 0.05 + 0.5 * vgs**2 + 0.1 * l_um + 0.05 * vds**2 + 0.02 * vbs**2 + 0.03 * vgs * vds


def grid(device):
    return np.meshgrid(np.array(L_UM[device]), np.array(VBS), np.array(VDS), VGS, indexing="ij")


def arrays(device="nfet_01v8_lvt", profile=FALLING, meta=None):
    l_um, vbs, vds, vgs = grid(device)
    points = np.array(profile)
    id_w = np.exp(log_id_w(l_um, vgs, vds, vbs))
    return {
        "l_um":  np.array(L_UM[device], np.float32),
        "vbs":   np.array(VBS, np.float32),
        "vds":   np.array(VDS, np.float32),
        "vgs":   VGS.astype(np.float32),
        "id_w":  id_w,
        "gm_w":  np.interp(vgs, points[:, 0], points[:, 1]) * id_w,
        "gds_w": id_w * 0.05 / l_um,
        "cgg_w": 1e-15 * l_um * np.ones_like(vgs),
        "vth":   (0.4 + 0.05 * l_um - 0.2 * vbs - 0.03 * vds + 0.01 * vgs + 0.02 * l_um * vds).astype(np.float16),
        "vdsat": vdsat_of(l_um, vgs, vds, vbs),
        "gamma": np.exp(log_gamma(l_um, vgs, vds, vbs)),
        "meta":  np.array(json.dumps(meta or {"generated_by": "sursig tables", "device": device,
                                              "corner": "tt_27", "temp_c": 27.0})),
    }


def write(folder, device="nfet_01v8_lvt", corner="tt_27", **changes):
    content = {**arrays(device, changes.pop("profile", FALLING)), **changes}
    content = {name: value for name, value in content.items() if value is not None}
    np.savez_compressed(folder / f"{device}_{corner}.npz", **content)
    return content


@pytest.fixture
def nfet(tmp_path):
    write(tmp_path)
    return table.load("nfet_01v8_lvt", "tt_27", tmp_path)


# ------------------------------------------------------------------------------------------------
# axes
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("nodes", [[0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5], [-0.6, -0.3, 0.0], [0.0, 0.4, 0.5, 1.5]])
def test_cubic_axis_is_exact_for_a_quadratic(nodes):
    nodes = np.array(nodes)
    axis = table.Axis.cubic(nodes)
    between = np.linspace(nodes[0], nodes[-1], 97)
    indices, weights = axis.locate(between)
    curve = 0.3 - 1.7 * nodes + 2.9 * nodes**2
    assert np.allclose((curve[indices] * weights).sum(axis=1), 0.3 - 1.7 * between + 2.9 * between**2, atol=1e-12)


def test_cubic_axis_passes_through_its_nodes_with_a_continuous_slope():
    nodes = np.array([0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5, 0.7])
    axis = table.Axis.cubic(nodes)
    values = np.exp(-3 * nodes) + np.sin(7 * nodes)

    def curve(x):
        indices, weights = axis.locate(np.atleast_1d(x))
        return (values[indices] * weights).sum(axis=1)

    assert np.allclose(curve(nodes), values, atol=1e-13)
    for node in nodes[1:-1]:
        left = (curve(node) - curve(node - 1e-7)) / 1e-7
        right = (curve(node + 1e-7) - curve(node)) / 1e-7
        assert left == pytest.approx(right, rel=1e-4, abs=1e-4)


def test_axis_of_two_nodes_is_linear():
    axis = table.Axis.cubic(np.array([0.0, 2.0]))
    indices, weights = axis.locate(np.array([0.5]))
    assert indices.tolist() == [[0, 1]]
    assert weights.tolist() == [[0.75, 0.25]]


# ------------------------------------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------------------------------------
def test_grid_points_are_exact(nfet):
    stored = arrays()
    for index in [(0, 0, 0, 0), (1, 2, 1, 24), (3, 1, 3, 60), (2, 0, 2, 37)]:
        l_um, vbs, vds, vgs = L_UM["nfet_01v8_lvt"][index[0]], VBS[index[1]], VDS[index[2]], round(VGS[index[3]], 6)
        for quantity in table.BASE:
            assert nfet.at(quantity, l_um, vgs, vds, vbs) == pytest.approx(float(stored[quantity][index]), rel=1e-12)


def test_quarter_way_between_lengths_is_linear(nfet):
    low, high = {"vgs": 0.61, "vds": 0.6, "vbs": -0.2, "l_um": 0.5}, {"vgs": 0.61, "vds": 0.6, "vbs": -0.2, "l_um": 1.0}
    quarter = {**low, "l_um": 0.625}
    expected = 0.75 * nfet.at("vth", **low) + 0.25 * nfet.at("vth", **high)
    assert nfet.at("vth", **quarter) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("point", [(0.8, 0.7123, 0.6, -0.45), (0.15, 0.013, 0.06, -0.59), (1.7, 1.49, 1.4, -0.01)])
def test_quadratic_quantities_are_exact_off_grid(nfet, point):
    l_um, vgs, vds, vbs = point
    assert nfet.at("vdsat", l_um, vgs, vds, vbs) == pytest.approx(vdsat_of(l_um, vgs, vds, vbs), rel=1e-9)
    assert nfet.at("id_w", l_um, vgs, vds, vbs) == pytest.approx(math.exp(log_id_w(l_um, vgs, vds, vbs)), rel=1e-9)
    assert nfet.at("gamma", l_um, vgs, vds, vbs) == pytest.approx(math.exp(log_gamma(l_um, vgs, vds, vbs)), rel=1e-9)


def test_arrays_broadcast(nfet):
    vgs = np.array([[0.3, 0.6, 0.9], [0.31, 0.61, 0.91]])
    result = nfet.at("gm_id", 0.5, vgs, 0.45)
    assert result.shape == (2, 3)
    assert result[0, 1] == pytest.approx(nfet.at("gm_id", 0.5, 0.6, 0.45))
    assert isinstance(nfet.at("gm_id", 0.5, 0.6, 0.45), float)


def test_derived_quantities_at_a_known_point(nfet):
    id_w = math.exp(log_id_w(0.5, 0.6, 0.45, 0.0))
    gamma = math.exp(log_gamma(0.5, 0.6, 0.45, 0.0))
    assert nfet.at("id_w", 0.5, 0.6, 0.45) == pytest.approx(id_w, rel=1e-9)
    assert nfet.at("gm_id", 0.5, 0.6, 0.45) == pytest.approx(19.6, rel=1e-9)
    assert nfet.at("gm_ro", 0.5, 0.6, 0.45) == pytest.approx(19.6 * 0.5 / 0.05, rel=1e-9)
    assert nfet.at("ft_hz", 0.5, 0.6, 0.45) == pytest.approx(19.6 * id_w / (2 * math.pi * 0.5e-15), rel=1e-9)
    assert nfet.at("sid_w", 0.5, 0.6, 0.45) == pytest.approx(KT4 * gamma * 19.6 * id_w, rel=1e-9)


def test_derived_quantities_come_from_interpolated_base_quantities(nfet):
    point = (0.75, 0.61, 0.6, -0.1)
    assert nfet.at("gm_ro", *point) == pytest.approx(nfet.at("gm_w", *point) / nfet.at("gds_w", *point), rel=1e-12)
    assert nfet.at("ft_hz", *point) == pytest.approx(nfet.at("gm_w", *point) / (2 * math.pi * nfet.at("cgg_w", *point)), rel=1e-12)
    assert nfet.at("sid_w", *point) == pytest.approx(KT4 * nfet.at("gamma", *point) * nfet.at("gm_w", *point), rel=1e-12)


def test_noise_uses_the_table_temperature(tmp_path):
    meta = {"generated_by": "sursig tables", "device": "nfet_01v8_lvt", "corner": "ss_m40", "temp_c": -40.0}
    write(tmp_path, corner="ss_m40", meta=np.array(json.dumps(meta)))
    cold = table.load("nfet_01v8_lvt", "ss_m40", tmp_path)
    point = (0.5, 0.6, 0.45, 0.0)
    expected = 4 * table.BOLTZMANN * 233.15 * cold.at("gamma", *point) * cold.at("gm_w", *point)
    assert cold.at("sid_w", *point) == pytest.approx(expected, rel=1e-12)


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


def test_inversion_of_arrays(nfet):
    vgs = np.array([[0.31, 0.62], [0.93, 1.24]])
    gm_id = nfet.at("gm_id", 0.73, vgs, 0.62, -0.21)
    found = nfet.vgs_for_gm_id(gm_id, 0.73, 0.62, -0.21)
    assert found.shape == (2, 2)
    assert found == pytest.approx(vgs, abs=1e-3)
    lengths = np.array([0.5, 1.0])
    assert nfet.vgs_for_gm_id(15.0, lengths, 0.45) == pytest.approx([nfet.vgs_for_gm_id(15.0, l_um, 0.45) for l_um in lengths])


@pytest.mark.parametrize("gm_id, message", [
    (np.array([15.0, np.nan]), r"gm/ID = nan must be a finite number"),
    (np.array(["15", "high"]), r"must be numbers or arrays of numbers"),
    (True,                     r"gm/ID = True must be a finite number"),
])
def test_inversion_of_bad_values(nfet, gm_id, message):
    with pytest.raises(TableError, match=message):
        nfet.vgs_for_gm_id(gm_id, 0.5, 0.45)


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
    part = table.load("nfet_01v8_lvt", "tt_27", tmp_path).falling_part(0.5, 0.45)
    assert (part.vgs_low, part.vgs_high) == pytest.approx((vgs_low, vgs_high), abs=1e-6)
    assert (part.gm_id_high, part.gm_id_low) == pytest.approx((gm_id_high, gm_id_low), rel=1e-9)


def test_inversion_lands_on_a_crossing_where_a_piece_is_not_monotonic(tmp_path):
    # A sharp corner at 0.2 V makes the cubic pieces next to it overshoot.
    write(tmp_path, profile=[(0.0, 26.0), (0.2, 25.9), (0.225, 20.0), (1.5, 5.0)])
    sharp = table.load("nfet_01v8_lvt", "tt_27", tmp_path)
    for target in (25.95, 22.0, 10.0):
        vgs = sharp.vgs_for_gm_id(target, 0.5, 0.45)
        assert sharp.at("gm_id", 0.5, vgs, 0.45) == pytest.approx(target, rel=1e-6)


# ------------------------------------------------------------------------------------------------
# arrays of points
# ------------------------------------------------------------------------------------------------
def random_points(characterised, count, seed):
    rng = np.random.default_rng(seed)
    axes = characterised.axes
    least_l = max(axes["l_um"][0], table.PFET_MIN_L_UM if characterised.device.startswith("pfet") else 0.0)
    return (rng.uniform(least_l, axes["l_um"][-1], count), rng.uniform(axes["vgs"][0], axes["vgs"][-1], count),
            rng.uniform(axes["vds"][0], axes["vds"][-1], count), rng.uniform(axes["vbs"][0], axes["vbs"][-1], count))


def assert_same(found, expected):
    np.testing.assert_allclose(found, expected, rtol=1e-14, atol=0)


@pytest.mark.parametrize("device, corner", [("nfet_01v8_lvt", "tt_27"), ("pfet_01v8_lvt", "ss_m40")])
def test_array_lookup_equals_scalar_lookups(device, corner):
    real = table.load(device, corner, REAL)
    l_um, vgs, vds, vbs = random_points(real, 40, 11)
    together = real.values(table.QUANTITIES, l_um, vgs, vds, vbs)
    for quantity, values in zip(table.QUANTITIES, together):
        one_by_one = [real.at(quantity, *point) for point in zip(l_um, vgs, vds, vbs)]
        assert_same(real.at(quantity, l_um, vgs, vds, vbs), one_by_one)
        assert_same(values, one_by_one)
        assert_same(real.curves(l_um, vds, vbs).at(quantity, vgs), one_by_one)


def test_curves_take_several_vgs_at_each_point():
    real = table.load("nfet_01v8_lvt", "tt_27", REAL)
    l_um, _, vds, vbs = random_points(real, 5, 12)
    vgs = np.linspace(0.2, 1.4, 7)
    grid_vgs = np.broadcast_to(vgs, (5, 7))
    found = real.curves(l_um, vds, vbs).at("gm_id", grid_vgs)
    assert found.shape == (5, 7)
    for row, (length, drain, body) in zip(found, zip(l_um, vds, vbs)):
        assert_same(row, [real.at("gm_id", length, value, drain, body) for value in vgs])
    assert_same(real.curves(l_um[1], vds[1], vbs[1]).at("gm_id", vgs), found[1])


def test_curves_need_vgs_for_each_point(nfet):
    with pytest.raises(TableError, match=r"VGS of shape \(3,\) does not run over 2 points"):
        nfet.curves([0.5, 1.0], 0.45).at("id_w", [0.3, 0.4, 0.5])


@pytest.mark.parametrize("axis, value", [("l_um", 2.5), ("vgs", 1.55), ("vgs", -0.01), ("vds", 0.04),
                                         ("vbs", 0.1), ("vgs", math.nan), ("vds", math.inf)])
def test_array_with_one_point_outside_fails_as_the_scalar_call(nfet, axis, value):
    point = {"l_um": 0.5, "vgs": 0.6, "vds": 0.45, "vbs": 0.0}
    with pytest.raises(TableError) as scalar:
        nfet.at("id_w", **{**point, axis: value})
    with pytest.raises(TableError) as array:
        nfet.at("id_w", **{**point, axis: np.array([point[axis], value, point[axis]])})
    assert str(array.value) == str(scalar.value)
    assert "is outside the table's" in str(scalar.value)


def test_pfet_array_with_one_short_length_fails_as_the_scalar_call(tmp_path):
    write(tmp_path, "pfet_01v8_lvt")
    pfet = table.load("pfet_01v8_lvt", "tt_27", tmp_path)
    with pytest.raises(TableError) as scalar:
        pfet.at("gm_id", 0.34, 0.6, 0.45)
    with pytest.raises(TableError) as array:
        pfet.curves([0.5, 0.34], 0.45)
    assert str(array.value) == str(scalar.value)


@pytest.mark.parametrize("query, message", [
    ({"l_um": "0.5um"},                    r"L = '0.5um', but values must be numbers or arrays of numbers"),
    ({"vgs": np.array(["0.6", "high"])},   r"VGS = array\(\['0.6', 'high'\].*must be numbers or arrays of numbers"),
    ({"vds": None},                        r"VDS = None must be a finite number"),
    ({"vbs": True},                        r"VBS = True must be a finite number"),
    ({"vgs": np.array([0.6, math.nan])},   r"VGS = nan V is outside the table's VGS range"),
])
def test_garbled_lookup(nfet, query, message):
    point = {"l_um": 0.5, "vgs": 0.6, "vds": 0.45, "vbs": 0.0, **query}
    with pytest.raises(TableError, match=message):
        nfet.at("id_w", **point)


def test_one_lookup_of_several_quantities_checks_each_name(nfet):
    with pytest.raises(TableError, match=r"unknown quantity 'gm'"):
        nfet.values(("id_w", "gm"), 0.5, 0.6, 0.45)


# ------------------------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------------------------
def halving_at_a_time(rises, low, high, steps):
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if rises(middle):
            low = middle
        else:
            high = middle
    return low, high


@pytest.mark.parametrize("depth", [1, 3, 4, 7])
def test_bisection_holds_the_intervals_of_a_halving_at_a_time(depth):
    crossings = np.array([0.1234567, 1.2345678, 0.7, 1e-4])
    low, high = np.array([0.0, 0.3, -1.0, 0.0]), np.array([1.5, 1.5, 2.0, 0.013])
    found = table.bisect(lambda middles: middles ** 3 < crossings[:, None] ** 3, low, high, 30, depth)
    for index, crossing in enumerate(crossings):
        expected = halving_at_a_time(lambda middle: middle ** 3 < crossing ** 3, low[index], high[index], 30)
        assert (found[0][index], found[1][index]) == expected


def test_bisection_keeps_each_search_to_its_own_row():
    crossings = np.array([0.2, 1.1])
    forward = table.bisect(lambda middles: middles < crossings[:, None], [0.0, 0.0], [1.5, 1.5], 32)
    backward = table.bisect(lambda middles: middles < crossings[::-1, None], [0.0, 0.0], [1.5, 1.5], 32)
    assert forward[0].tolist() == backward[0][::-1].tolist()
    assert forward[1].tolist() == backward[1][::-1].tolist()
    assert forward[0][0] < 0.2 <= forward[1][0] and forward[0][1] < 1.1 <= forward[1][1]


def inversion_at_a_time(characterised, gm_id, l_um, vds, vbs):
    part = characterised.falling_part(l_um, vds, vbs)
    low, high = halving_at_a_time(lambda middle: characterised.at("gm_id", l_um, middle, vds, vbs) > gm_id,
                                  part.vgs_low, part.vgs_high, table.BISECTION_STEPS)
    return 0.5 * (low + high)


@pytest.mark.parametrize("device", table.DEVICES)
def test_inversion_of_arrays_equals_a_halving_at_a_time(device):
    real = table.load(device, "ss_85", REAL)
    l_um = np.array([0.5, 2.0, 1.0, 0.5])
    vds = np.array([0.3, 0.9, 0.45, 1.2])
    vbs = np.array([0.0, -0.3, -0.55, -0.1])
    gm_id = np.array([8.0, 21.0, 14.0, 12.5])
    found = real.vgs_for_gm_id(gm_id, l_um, vds, vbs)
    expected = [inversion_at_a_time(real, *point) for point in zip(gm_id, l_um, vds, vbs)]
    assert found.tolist() == expected
    assert real.vgs_for_gm_id(gm_id[::-1], l_um[::-1], vds[::-1], vbs[::-1]).tolist() == expected[::-1]
    assert [real.vgs_for_gm_id(*point) for point in zip(gm_id, l_um, vds, vbs)] == expected


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_falling_parts_of_unequal_curves_in_either_order(order):
    real = table.load("nfet_01v8_lvt", "tt_27", REAL)
    points = [(0.15, 0.1, 0.0), (2.0, 1.2, -0.6)]
    chosen = [points[index] for index in order]
    l_um, vds, vbs = (np.array(values) for values in zip(*chosen))
    parts = real._falling_parts(real.curves(l_um, vds, vbs))
    assert parts == [real.falling_part(*point) for point in chosen]
    assert parts[0] != parts[1]


def test_inversion_of_an_array_with_one_unreachable_point_fails_as_the_scalar_call(nfet):
    with pytest.raises(TableError) as scalar:
        nfet.vgs_for_gm_id(26.5, 0.5, 0.45)
    with pytest.raises(TableError) as array:
        nfet.vgs_for_gm_id(np.array([15.0, 26.5]), 0.5, 0.45)
    assert str(array.value) == str(scalar.value)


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
    ({"vgs": math.nan}, r"VGS = nan V is outside the table's VGS range"),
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
    pfet = table.load("pfet_01v8_lvt", "tt_27", tmp_path)
    with pytest.raises(TableError, match=r"L = 0.34 um is under the 0.35 um minimum length of pfet_01v8_lvt"):
        pfet.at("gm_id", 0.34, 0.6, 0.45)
    assert pfet.at("gm_id", 0.35, 0.6, 0.45) == pytest.approx(19.6, rel=1e-9)


def test_unknown_quantity(nfet):
    with pytest.raises(TableError, match=r"unknown quantity 'gm_w_id'"):
        nfet.at("gm_w_id", 0.5, 0.6, 0.45)


@pytest.mark.parametrize("device, corner, message", [
    ("nokit",         "tt_27", r"unknown device 'nokit'; the tables cover nfet_01v8_lvt and pfet_01v8_lvt"),
    ("nfet_01v8_lvt", "nokit", r"unknown corner 'nokit'; the tables cover tt_27, ss_85, ff_85, ss_m40"),
    ("nfet_01v8_lvt", "tt",    r"unknown corner 'tt'; the tables cover tt_27"),
    ("nfet_01v8_lvt", "ss_85", r"nfet_01v8_lvt_ss_85.npz: table not found"),
])
def test_unknown_names_and_missing_file(tmp_path, device, corner, message):
    write(tmp_path)
    with pytest.raises(TableError, match=message):
        table.load(device, corner, tmp_path)


@pytest.mark.parametrize("corner, temp_c", [("tt_27", 27.0), ("ss_85", 85.0), ("ss_m40", -40.0)])
def test_corner_names_carry_their_temperature(corner, temp_c):
    assert table.corner_temperature(corner) == temp_c


@pytest.mark.parametrize("corner", ["tt", "ss_", "ss_mm40", "ss_85C"])
def test_corner_name_without_a_temperature(corner):
    with pytest.raises(TableError, match=rf"corner '{corner}' names no temperature"):
        table.corner_temperature(corner)


def test_file_that_is_not_npz(tmp_path):
    (tmp_path / "nfet_01v8_lvt_tt_27.npz").write_text("l_um vgs vds vbs\n0.15 0 0.05 0\n")
    with pytest.raises(TableError, match=r"nfet_01v8_lvt_tt_27.npz: not a readable npz file"):
        table.load("nfet_01v8_lvt", "tt_27", tmp_path)


def meta_with(**changes):
    meta = {"generated_by": "sursig tables", "device": "nfet_01v8_lvt", "corner": "tt_27", "temp_c": 27.0, **changes}
    return np.array(json.dumps({key: value for key, value in meta.items() if value is not None}))


@pytest.mark.parametrize("changes, message", [
    ({"gds_w": None},                                     r"missing array gds_w"),
    ({"gamma": None},                                     r"missing array gamma"),
    ({"vgs": VGS[:-1].astype(np.float32)},                r"id_w has shape \(4, 3, 4, 61\), but the axes l_um, vbs, vds, vgs give \(4, 3, 4, 60\)"),
    ({"vds": np.array(VDS[::-1], np.float32)},            r"axis vds is not increasing"),
    ({"l_um": np.array([0.15, 0.5, 0.5, 2.0], np.float32)}, r"axis l_um is not increasing"),
    ({"meta": np.array(json.dumps({"device": "nfet_01v8_lvt"}))}, r"meta has no generated_by"),
    ({"meta": np.array("sursig tables")},                 r"meta is not JSON"),
    ({"meta": meta_with(device="pfet_01v8_lvt")},         r"meta names device 'pfet_01v8_lvt', but the file is for nfet_01v8_lvt"),
    ({"meta": meta_with(corner="ss_85")},                 r"meta names corner 'ss_85', but the file is for tt_27"),
    ({"meta": meta_with(temp_c=None)},                    r"meta has no temp_c in C"),
    ({"meta": meta_with(temp_c="27")},                    r"meta has no temp_c in C"),
    ({"meta": meta_with(temp_c=85.0)},                    r"meta gives temp_c 85 C, but corner tt_27 is at 27 C"),
])
def test_garbled_file(tmp_path, changes, message):
    write(tmp_path, **changes)
    with pytest.raises(TableError, match=message):
        table.load("nfet_01v8_lvt", "tt_27", tmp_path)


@pytest.mark.parametrize("quantity, value, message", [
    ("gm_w",  np.nan, r"gm_w holds a value that is not finite"),
    ("vth",   np.inf, r"vth holds a value that is not finite"),
    ("id_w",  0.0,    r"id_w holds a value that is not positive"),
    ("gamma", -0.5,   r"gamma holds a value that is not positive"),
])
def test_bad_value(tmp_path, quantity, value, message):
    changed = arrays()[quantity].astype(np.float64)
    changed[1, 1, 1, 1] = value
    write(tmp_path, **{quantity: changed})
    with pytest.raises(TableError, match=message):
        table.load("nfet_01v8_lvt", "tt_27", tmp_path)


def test_vth_and_vdsat_may_be_negative_or_zero(tmp_path):
    vdsat = arrays()["vdsat"].copy()
    vdsat[1, 1, 1, 1] = 0.0
    write(tmp_path, vdsat=vdsat)
    assert table.load("nfet_01v8_lvt", "tt_27", tmp_path).arrays["vdsat"][1, 1, 1, 1] == 0.0


# ------------------------------------------------------------------------------------------------
# committed tables
# ------------------------------------------------------------------------------------------------
TABLES = [(device, corner) for device in table.DEVICES for corner in table.CORNERS]

# Direct values at a grid node hold the table to its float32 storage and the solver's tolerance,
# and gamma to its float16 storage.
NODE_RELATIVE  = 1e-4
NOISE_RELATIVE = 2e-3
NOISE_HZ       = 1e6


@pytest.mark.parametrize("device, corner", TABLES)
def test_committed_table_round_trip(device, corner):
    real = table.load(device, corner, REAL)
    for vgs in (0.4125, 0.5, 0.6, 0.7875, 1.0):
        gm_id = real.at("gm_id", 0.5, vgs, 0.45)
        assert real.vgs_for_gm_id(gm_id, 0.5, 0.45) == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("device, corner", TABLES)
def test_committed_gm_id_falls_between_its_nodes(device, corner):
    real = table.load(device, corner, REAL)
    for l_um in real.axes["l_um"]:
        for vds in (0.1, 0.45, 1.0):
            part = real.falling_part(l_um, vds, 0.0)
            vgs = np.linspace(part.vgs_low, part.vgs_high, 8 * round((part.vgs_high - part.vgs_low) / 0.05) + 1)
            gm_id = real.at("gm_id", l_um, vgs, vds, 0.0)
            assert np.all(np.diff(gm_id) < 0), f"gm/ID rises between nodes at L {l_um:g} um, VDS {vds:g} V"


def direct_point(device: str, corner: str, l_um: float, vgs: float, vds: float, folder: Path) -> dict:
    """One device alone, its source at the supply for the pfet, its drain noise through a unit CCVS.

    The thermal noise is the whole output noise less the device's flicker noise.
    """
    supply = 1.5 if device.startswith("pfet") else 0.0
    sign = -1 if device.startswith("pfet") else 1
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    flicker = f"onoise.m.xm1.m{model}.1overf"
    process = corner.split("_")[0]
    deck = f"""gmid_op: operating point and drain noise of one {device} against its gm/ID table
{models(process)}
.temp {table.corner_temperature(corner):g}
vs  s  0  {supply}
vb  b  0  {supply}
vg  g  0  {supply + sign * vgs}
vd  d  0  {supply + sign * vds}
xm1 d g s b {model} w=5 l={l_um} nf=1
hn  out 0 vd 1
vin in 0 dc 0 ac 1
rin in 0 1k
.control
set num_threads=1
op
echo "gm = $&{probe}[gm]"
echo "id = $&{probe}[id]"
echo "gds = $&{probe}[gds]"
echo "cgg = $&{probe}[cgg]"
echo "cgso = $&{probe}[cgso]"
echo "cgdo = $&{probe}[cgdo]"
echo "cgbo = $&{probe}[cgbo]"
noise v(out) vin dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1
setplot noise1
print onoise_spectrum {flicker}
.endc
.end
"""
    output = run(deck, folder)
    names = ("gm", "id", "gds", "cgg", "cgso", "cgdo", "cgbo", "onoise_spectrum", flicker)
    found = {name: values(output, name)[0] for name in names}
    gm, drain = abs(found["gm"]), abs(found["id"])
    cgg = abs(found["cgg"]) + abs(found["cgso"]) + abs(found["cgdo"]) + abs(found["cgbo"])
    sid = found["onoise_spectrum"] ** 2 - found[flicker] ** 2
    print(f"{device} {corner}: flicker noise is {100 * found[flicker] ** 2 / found['onoise_spectrum'] ** 2:.1f} % "
          f"of the drain noise at {NOISE_HZ:g} Hz")
    return {
        "id_w":  drain / 5,
        "gm_id": gm / drain,
        "gm_ro": gm / abs(found["gds"]),
        "ft_hz": gm / (2 * math.pi * cgg),
        "sid_w": sid / 5,
        "gamma": sid / (4 * table.BOLTZMANN * (table.ZERO_CELSIUS_K + table.corner_temperature(corner)) * gm),
    }


@pytest.mark.parametrize("device, corner", TABLES)
def test_committed_table_against_a_single_device(tmp_path, device, corner):
    real = table.load(device, corner, REAL)
    direct = direct_point(device, corner, 0.5, 0.6, 0.45, tmp_path)
    shown = []
    for quantity, value in direct.items():
        looked = real.at(quantity, 0.5, 0.6, 0.45)
        shown.append(f"{quantity} {looked:.5g} against {value:.5g} ({100 * (looked / value - 1):+.4f} %)")
        limit = NOISE_RELATIVE if quantity in ("sid_w", "gamma") else NODE_RELATIVE
        assert looked == pytest.approx(value, rel=limit), quantity
    print(f"{device} {corner} at L 0.5 um, VGS 0.6 V, VDS 0.45 V, VBS 0: " + ", ".join(shown))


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
        characterised = table.load(device, "tt_27", REAL)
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
