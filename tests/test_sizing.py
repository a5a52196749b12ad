# ------------------------------------------------------------------------------------------------
# test_sizing.py  the sizing tool's steps and its committed output
# ------------------------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sursig import cli
from sursig.sizing import spec as stage_spec
from sursig.sizing.ota import cs_units, dynamic_error_v, settling_window_s, slew_needed

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return stage_spec.load(ROOT / "signoff" / "mdac.limits.toml", ROOT / "specs" / "stage.toml")


def test_size_regenerates_the_committed_files(tmp_path):
    params, doc = tmp_path / "ota.toml", tmp_path / "sizing.rst"
    assert cli.main(["size", "--params-out", str(params), "--doc", str(doc)]) == 0
    assert params.read_text() == (ROOT / "specs" / "ota.toml").read_text()
    assert (tmp_path / "ota_class_a.toml").read_text() == (ROOT / "specs" / "ota_class_a.toml").read_text()
    assert doc.read_text() == (ROOT / "doc" / "sizing.rst").read_text()


def test_vbn_decap_holds_the_chosen_capacitance_in_the_class_ab_form_alone():
    from sursig import params
    from sursig.cells import ota as ota_cell
    from sursig.predict import mim_f

    class_ab, _ = params.load(ROOT / "specs" / "ota.toml")
    class_a, _ = params.load(ROOT / "specs" / "ota_class_a.toml")
    side = class_ab.vbn_decap_um
    assert 2.0e-12 <= mim_f(side, side, "tt_27") < mim_f(side + 0.005, side + 0.005, "tt_27")
    assert mim_f(side - 0.005, side - 0.005, "tt_27") < 2.0e-12
    assert class_a.vbn_decap_um is None
    lines = ota_cell.netlist(class_ab).splitlines()
    assert f"Xvbn_decap vbn vss sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} m=1" in lines
    assert not any(line.startswith("Xvbn_decap") for line in ota_cell.netlist(class_a).splitlines())


def test_class_ab_slews_at_the_sum_of_both_sides(spec):
    # 0.8 V at the sum of the pair's and the top sources' current: the loop speed the tool picks
    # leaves at most the dynamic budget, and 10 % less pair current at that speed leaves more.
    from sursig.sizing.ota import speed_class_ab

    c_c, beta = 2.4e-12, 0.42
    tau, pair_a, _ = speed_class_ab(spec, beta, c_c, 3e-12, 0.2e-12)
    window, budget = settling_window_s(spec), spec.budget.dynamic_mv * 1e-3
    fold = spec.class_ab.fold_share
    slew = (1 + fold) * pair_a / c_c
    assert dynamic_error_v(window, tau, slew * tau, 0.8) <= budget
    slower = dynamic_error_v(window, tau * 1.1, 0.9 * slew * tau * 1.1, 0.8)
    assert slower > dynamic_error_v(window, tau, slew * tau, 0.8)


def test_class_ab_second_stage_needs_only_its_pole(spec):
    # by hand: gm2 = 2 pi p2 (C1 CL + Cc (C1 + CL))/Cc over the driver's and the coupled load's gm/ID
    from sursig.sizing.ota import speed_class_ab

    c_c, c_load, c_first = 2.4e-12, 3e-12, 0.2e-12
    tau, _, second_a = speed_class_ab(spec, 0.42, c_c, c_load, c_first)
    pole = spec.budget.pole_ratio / (2 * math.pi * tau)
    gm = 2 * math.pi * pole * (c_first * c_load + c_c * (c_first + c_load)) / c_c
    gm_id = spec.roles["driver"].gm_id + spec.class_ab.coupling_share * spec.class_ab.load.gm_id
    assert second_a == pytest.approx(gm / gm_id, rel=1e-9)


@pytest.mark.parametrize("c_c_slew, kick", [(2.4e-12, 0.0), (2.68e-12, 0.0), (2.68e-12, 0.23)])
def test_class_ab_settles_from_the_kick_on_the_settling_corners_miller(spec, c_c_slew, kick):
    from sursig.sizing.ota import speed_class_ab

    c_c, c_load, c_first, scale = 2.4e-12, 3e-12, 0.2e-12, 1.2
    tau, pair_a, _ = speed_class_ab(spec, 0.42, c_c, c_load, c_first, c_c_slew, kick, scale)
    slew = (1 + spec.class_ab.fold_share) * pair_a * scale / c_c_slew
    window, budget = settling_window_s(spec), spec.budget.dynamic_mv * 1e-3
    assert dynamic_error_v(window, tau, slew * tau, spec.signal.step_v + kick) <= budget


def test_a_higher_miller_and_a_kick_need_a_faster_loop(spec):
    from sursig.sizing.ota import speed_class_ab

    plain = speed_class_ab(spec, 0.42, 2.4e-12, 3e-12, 0.2e-12)
    slow = speed_class_ab(spec, 0.42, 2.4e-12, 3e-12, 0.2e-12, 2.68e-12, 0.23)
    assert slow[0] < plain[0]


def test_forms_rank_by_budget_then_aim_then_current():
    from types import SimpleNamespace

    from sursig.sizing import ota as sizing

    def design(current_ma, noise):
        spec = SimpleNamespace(budget=SimpleNamespace(current_ma=0.85, ota_uvrms=95.0),
                               corners=SimpleNamespace(noise="ff_85"))
        corner = SimpleNamespace(supply_a=current_ma * 1e-3, ota_noise_uvrms=noise)
        return SimpleNamespace(spec=spec, search=[(95.0, current_ma * 1e-3)], corners={"ff_85": corner})

    over, under = design(0.90, 90.0), design(0.84, 99.0)
    assert sizing.meets(over) == (False, True)
    assert sizing.meets(under) == (True, False)
    assert sizing.meets(design(0.8501, 95.0)) == (False, True)
    assert sizing.meets(design(0.85, 95.1)) == (True, False)

    # each order of unequal forms gives the same ranking
    for forms in ([("a", over), ("b", under)], [("b", under), ("a", over)]):
        assert [name for name, _ in sizing.rank_forms(forms)] == ["b", "a"]
    cheaper, dearer = design(0.70, 99.0), design(0.80, 96.0)
    for forms in ([("a", dearer), ("b", cheaper)], [("b", cheaper), ("a", dearer)]):
        assert [name for name, _ in sizing.rank_forms(forms)] == ["b", "a"]
    quiet, loud = design(0.95, 94.0), design(0.90, 99.0)
    for forms in ([("a", loud), ("b", quiet)], [("b", quiet), ("a", loud)]):
        assert [name for name, _ in sizing.rank_forms(forms)] == ["b", "a"]


def test_linear_settling_by_hand():
    # no slewing when the step is within the linear range
    assert dynamic_error_v(10e-9, 2e-9, 0.5, 0.4) == pytest.approx(0.4 * math.exp(-5))


def test_slewing_then_settling_by_hand():
    # 0.4 V at 0.1 V of slew-tau: slews for 3 tau, then settles from 0.1 V for the rest
    assert dynamic_error_v(10e-9, 1e-9, 0.1, 0.4) == pytest.approx(0.1 * math.exp(-7))


def test_slewing_past_the_window_leaves_the_whole_step():
    assert dynamic_error_v(2e-9, 1e-9, 0.1, 0.4) == 0.4


def test_window_from_the_clock(spec):
    assert settling_window_s(spec) == pytest.approx((25 - 0.5 - 0.5) * 1e-9)


def test_needed_slew_meets_the_budget_just(spec):
    tau = 2.5e-9
    needed = slew_needed(spec, tau)
    window, budget = settling_window_s(spec), spec.budget.dynamic_mv / 2 * 1e-3
    assert dynamic_error_v(window, tau, needed * tau, 0.4) <= budget
    assert dynamic_error_v(window, tau, 0.99 * needed * tau, 0.4) > budget


def test_a_loop_too_slow_for_the_window_needs_infinite_slew(spec):
    assert slew_needed(spec, 10e-9) == math.inf


def test_sampled_units_just_meet_the_budget(spec):
    from sursig.equations.noise import sampled_input_v2
    from sursig.predict import mim_f

    units = cs_units(spec, 0.4e-12)
    unit = mim_f(spec.network.mim_side_um, spec.network.mim_side_um, "ff_85")

    def noise(count):
        c = unit * count
        return sampled_input_v2(c_s_f=c, c_f_f=c, c_p_f=spec.network.cp_share * 2 * c + 0.4e-12, temp_k=358.15)

    assert noise(units) <= (spec.budget.sampled_uvrms * 1e-6) ** 2 < noise(units - 1)


def test_channel_conductance_against_ngspice():
    # ngspice's gds of the nulling device at its operating point in ota_ac at tt_27 (schematic,
    # W = 7 x 3.945 um, L = 0.15 um, VGS = 0.6597 V, VBS = -0.6034 V, VDS = 0) was 0.647 mS;
    # gm + gmbs in saturation gave 1.48 mS there.
    from sursig.sizing.operating import channel_conductance_w

    conductance = channel_conductance_w("nfet", "tt_27", 0.15, 0.6597, -0.6034) * 7 * 3.945
    assert conductance == pytest.approx(0.647e-3, rel=0.15)
