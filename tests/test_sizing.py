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
    assert doc.read_text() == (ROOT / "doc" / "sizing.rst").read_text()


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
