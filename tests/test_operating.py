# ------------------------------------------------------------------------------------------------
# test_operating.py  operating points against a lookup at a time
# ------------------------------------------------------------------------------------------------
import math

import pytest

from sursig.cells.devices import Device
from sursig.gmid import table as gmid_table
from sursig.sizing import cmfb, operating, ota
from sursig.sizing.operating import Op, OperatingError

# kind, corner, W, L, current, VDS, VBS; the last two are held to the grid's VDS and VBS
POINTS = [
    ("nfet", "tt_27",  10.0, 0.5,  50e-6, 0.4,  -0.1),
    ("pfet", "ss_85",  24.0, 1.0, 120e-6, 0.3,   0.0),
    ("nfet", "ff_85",   3.0, 0.15,  8e-6, 1.6,   0.2),
    ("pfet", "ss_m40", 40.0, 2.0,   2e-6, 0.02, -0.75),
]


# ------------------------------------------------------------------------------------------------
# the step-by-step forms that the vectorised ones replace
# ------------------------------------------------------------------------------------------------
def held(data, vds, vbs):
    vds = min(max(vds, float(data.axes["vds"][0])), float(data.axes["vds"][-1]))
    return vds, operating.clip_vbs(data.axes["vbs"], vbs)


def point_at_a_time(kind, corner, w_um, l_um, vgs, vds, vbs) -> Op:
    data = operating.table(kind, corner)
    vds, vbs = held(data, vds, vbs)
    low = operating.clip_vbs(data.axes["vbs"], vbs - operating.VBS_STEP_V)
    high = operating.clip_vbs(data.axes["vbs"], vbs + operating.VBS_STEP_V)

    def quantity(name, at_vbs=vbs):
        return data.at(name, l_um, vgs, vds, at_vbs)

    gmbs_w = (quantity("id_w", high) - quantity("id_w", low)) / (high - low) if high > low else 0.0
    return Op(vgs=vgs, vds=vds, vbs=vbs, id=quantity("id_w") * w_um, gm=quantity("gm_w") * w_um,
              gds=quantity("gds_w") * w_um, gmbs=max(gmbs_w, 0.0) * w_um, cgg=quantity("cgg_w") * w_um,
              vdsat=quantity("vdsat"), gamma=quantity("gamma"))


def solve_at_a_time(kind, corner, w_um, l_um, current_a, vds, vbs) -> Op:
    data = operating.table(kind, corner)
    clipped_vds, clipped_vbs = held(data, vds, vbs)
    low, high = float(data.axes["vgs"][0]), float(data.axes["vgs"][-1])
    for _ in range(operating.SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if data.at("id_w", l_um, middle, clipped_vds, clipped_vbs) < current_a / w_um:
            low = middle
        else:
            high = middle
    return point_at_a_time(kind, corner, w_um, l_um, 0.5 * (low + high), vds, vbs)


# ------------------------------------------------------------------------------------------------
# solve
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("point", POINTS)
def test_solve_equals_a_lookup_at_a_time(point):
    operating.solve.cache_clear()
    assert operating.solve(*point) == solve_at_a_time(*point)


@pytest.mark.parametrize("point", POINTS)
def test_point_equals_a_lookup_at_a_time(point):
    kind, corner, w_um, l_um, _, vds, vbs = point
    assert operating.point(kind, corner, w_um, l_um, 0.7123, vds, vbs) == \
        point_at_a_time(kind, corner, w_um, l_um, 0.7123, vds, vbs)


def test_solve_of_unequal_currents_in_either_order():
    operating.solve.cache_clear()
    small = ("nfet", "tt_27", 10.0, 0.5, 5e-6, 0.4, 0.0)
    large = ("nfet", "tt_27", 10.0, 0.5, 500e-6, 0.4, 0.0)
    first = [operating.solve(*small), operating.solve(*large)]
    operating.solve.cache_clear()
    second = [operating.solve(*large), operating.solve(*small)]
    assert first == second[::-1]
    assert first[0].vgs < first[1].vgs
    assert first == [solve_at_a_time(*small), solve_at_a_time(*large)]


def test_a_repeated_solve_is_answered_from_memory():
    operating.solve.cache_clear()
    point = POINTS[0]
    assert operating.solve(*point) is operating.solve(*point)
    assert operating.solve.cache_info().hits == 1


@pytest.mark.parametrize("current_a, message", [
    (1.0,    r"needs more than the table's VGS of 1.5 V"),
    (1e-16,  r"is under the table's least VGS of 0 V"),
    (0.0,    r"current 0 A must be positive"),
    (-1e-6,  r"current -1e-06 A must be positive"),
])
def test_solve_outside_the_table_fails(current_a, message):
    for _ in range(2):
        with pytest.raises(OperatingError, match=message):
            operating.solve("nfet", "tt_27", 10.0, 0.5, current_a, 0.4, 0.0)


def test_solve_of_a_garbled_length_fails():
    with pytest.raises(gmid_table.TableError, match=r"L = 'half', but values must be numbers"):
        operating.solve("nfet", "tt_27", 10.0, "half", 50e-6, 0.4, 0.0)


# ------------------------------------------------------------------------------------------------
# the lookups around it
# ------------------------------------------------------------------------------------------------
def test_diode_equals_its_steps():
    vgs = 0.6
    for _ in range(operating.DIODE_STEPS):
        vgs = solve_at_a_time("pfet", "tt_27", 6.73, 1.0, 10e-6, vgs, 0.0).vgs
    operating.solve.cache_clear()
    assert operating.vgs_of_diode("pfet", "tt_27", 6.73, 1.0, 10e-6) == vgs


def test_density_at_equals_its_lookups():
    data = operating.table("nfet", "tt_27")
    vgs = data.vgs_for_gm_id(18.0, 1.0, 0.3, 0.0)
    assert operating.density_at("nfet", "tt_27", 18.0, 1.0, 0.3, 0.0) == (vgs, data.at("id_w", 1.0, vgs, 0.3, 0.0))


def test_channel_conductance_equals_two_lookups():
    data = operating.table("nfet", "tt_27")
    (v1, v2), vgs, vbs = operating.LOW_VDS_V, 0.66, -0.6
    i1, i2 = data.at("id_w", 0.15, vgs, v1, vbs), data.at("id_w", 0.15, vgs, v2, vbs)
    expected = (i1 * v2 ** 2 - i2 * v1 ** 2) / (v1 * v2 * (v2 - v1))
    assert operating.channel_conductance_w("nfet", "tt_27", 0.15, vgs, vbs) == expected


def test_quantity_at_holds_arrays_to_the_grid():
    data = operating.table("pfet", "tt_27")
    found = operating.quantity_at("pfet", "tt_27", "id_w", [0.5, 1.0], 0.7, [0.01, 1.7], [0.3, -0.2])
    assert found.tolist() == [data.at("id_w", 0.5, 0.7, 0.05, 0.0), data.at("id_w", 1.0, 0.7, 1.5, -0.2)]


@pytest.mark.parametrize("vgs, current_a, expected_l_um", [(0.8, 20e-6, 0.5), (0.45, 40e-6, 0.5), (0.8, 2e-6, 4.0)])
def test_bias_diode_takes_the_shortest_length_that_fits(vgs, current_a, expected_l_um):
    data = operating.table("nfet", "tt_27")
    found = ota.diode_for("nfet", "tt_27", vgs, current_a, 0.5)
    for l_um in [0.5] + [value for value in ota.BIAS_LENGTHS_UM if value > 0.5]:
        width_um = current_a / data.at("id_w", l_um, vgs, vgs, 0.0)
        if width_um >= ota.rules.CHANNEL_WIDTH:
            assert found == Device(ota.snap_up(width_um), l_um, 1)
            break
    assert found.l_um == expected_l_um


def test_bias_diode_that_no_length_fits_fails():
    with pytest.raises(ota.SizingError, match=r"no nfet diode up to 4 um long gives 0.900 V at 0.1 uA"):
        ota.diode_for("nfet", "tt_27", 0.9, 1e-7, 0.5)


def test_mirror_current_at_its_own_vds_equals_two_lookups():
    diode, mirrored = Device(1.825, 1.0, 1), Device(1.825, 1.0, 24)
    vgs = operating.vgs_of_diode("nfet", "tt_27", cmfb.width(diode), diode.l_um, 10e-6)
    data = operating.table("nfet", "tt_27")
    ratio = data.at("id_w", 1.0, vgs, 0.35, 0.0) / data.at("id_w", 1.0, vgs, vgs, 0.0)
    found = cmfb.at_vds("nfet", "tt_27", diode, mirrored, 10e-6, 0.35)
    assert found == 10e-6 * ratio * cmfb.width(mirrored) / cmfb.width(diode)
    assert math.isclose(found, 24 * 10e-6, rel_tol=0.2)
