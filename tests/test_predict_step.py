# ------------------------------------------------------------------------------------------------
# test_predict_step.py  corner names, the MiM corner and the step model
# ------------------------------------------------------------------------------------------------
import math

import pytest

from sursig.predict import (PredictionError, corner_parts, crossing_time_s, dynamic_error_v, feedthrough_v,
                            mim_f)


# ---- corner names ----
@pytest.mark.parametrize("corner, parts", [
    ("tt_27",        ("tt_27", "nominal")),
    ("ss_85",        ("ss_85", "high")),
    ("ff_85",        ("ff_85", "low")),
    ("ff_85_rchigh", ("ff_85", "high")),
    ("ss_m40_rclow", ("ss_m40", "low")),
])
def test_corner_parts(corner, parts):
    assert corner_parts(corner) == parts


@pytest.mark.parametrize("corner, message", [
    ("nokit_27",     "'nokit_27' is not PROCESS_TEMP"),
    ("ff_85_rcmid",  "unknown passive suffix 'rcmid'"),
    ("tt_85",        "no gm/ID table for tt_85"),
    ("ff_85_rchigh_x", "is not PROCESS_TEMP"),
    ("ff",           "is not PROCESS_TEMP"),
])
def test_bad_corner_names_it(corner, message):
    with pytest.raises(PredictionError, match=message):
        corner_parts(corner)


def test_mim_follows_the_passive_corner():
    # ca (W + dw)^2 with the kit's high and low parameters
    assert mim_f(30.0, 30.0, "ff_85_rchigh") == pytest.approx(2.23e-15 * 30.245 ** 2)
    assert mim_f(30.0, 30.0, "ss_m40_rclow") == pytest.approx(1.78e-15 * 30.055 ** 2)
    assert mim_f(30.0, 30.0, "ff_85_rchigh") == mim_f(30.0, 30.0, "ss_85")
    assert mim_f(30.0, 30.0, "tt_27") == pytest.approx(2.0e-15 * 30.15 ** 2)


# ---- the step ----
def test_feedthrough_by_hand():
    # Cs = Cf = 2 pF, no Cp, 2 pF on each output: 0.8 V on Cs moves the summing node by 0.8 (2/4) = 0.4 V
    # if the output held, and the output by 0.4 (2/4) through the divider of Cf and its load, solved together
    # 0.8 * 2 * 2 / (4 * 2 + 2 * 2) = 0.2667 V
    assert feedthrough_v(0.8, 2e-12, 2e-12, 0.0, 2e-12) == pytest.approx(0.8 * 4 / 12)


def test_crossing_in_the_slewing_part():
    # 0.4 V plus a 0.2 V kick at 100 V/us
    assert crossing_time_s(0.8, 0.2, 100e6, 2e-9, 0.4) == pytest.approx(6e-9)


def test_crossing_in_the_linear_part():
    # slewing ends 0.3 V from the end after 0.7 V, then 0.3 exp(-t/tau) falls to 0.1 V
    time = crossing_time_s(0.8, 0.2, 100e6, 3e-9, 0.7)
    assert time == pytest.approx(7e-9 + 3e-9 * math.log(3))


def test_crossing_without_slewing():
    assert crossing_time_s(0.8, 0.0, 1e9, 2e-9, 0.4) == pytest.approx(2e-9 * math.log(2))


def test_crossing_outside_the_step_fails():
    with pytest.raises(PredictionError, match="outside the step"):
        crossing_time_s(0.8, 0.2, 100e6, 2e-9, 0.8)
    with pytest.raises(PredictionError, match="outside the step"):
        crossing_time_s(0.8, 0.2, 100e6, 2e-9, -0.2)


def test_halved_slew_doubles_the_slewing_time():
    assert crossing_time_s(0.8, 0.2, 50e6, 2e-9, 0.4) == pytest.approx(2 * crossing_time_s(0.8, 0.2, 100e6, 2e-9, 0.4))


def test_kick_adds_to_the_error():
    assert dynamic_error_v(24e-9, 2.9e-9, 0.3, 1.0) > dynamic_error_v(24e-9, 2.9e-9, 0.3, 0.8)
