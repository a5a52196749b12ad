# ------------------------------------------------------------------------------------------------
# test_prediction_check.py  check-prediction's bands, logs and verdicts
# ------------------------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from sursig.checks import prediction
from sursig.checks.prediction import BANDS, PredictionCheckError, crossing_hz, judge, read_log, two_pole_crossing_hz

ROOT = Path(__file__).resolve().parent.parent

SIMULATED = {"dc_gain": 80.0, "swing_gain": 76.0, "f_u": 100.0, "loop_crossover": 50.0, "slew_time": 6.5,
             "ota_noise": 90.0, "sampled_noise": 50.0, "supply": 0.8}

# ota_ac prints its gain at the common mode and then at +0.8 V and -0.8 V.
SWINGS = (1.0, 0.0)


def logs(values=SIMULATED) -> dict:
    out = {}
    for band in BANDS:
        out.setdefault(band.bench, {})[band.figure] = [values[band.name]]
    out["ota_ac"]["dc_gain_db"] = [values["dc_gain"]] + [values["swing_gain"] + extra for extra in SWINGS]
    return out


def shifted(name: str, amount: float) -> dict:
    predicted = dict(SIMULATED)
    band = next(band for band in BANDS if band.name == name)
    predicted[name] = SIMULATED[name] * (1 + amount) if band.relative else SIMULATED[name] + amount
    return predicted


@pytest.mark.parametrize("band", BANDS, ids=lambda band: band.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_passes_and_just_past_fails(band, sign):
    inside = judge(shifted(band.name, sign * 0.98 * band.width), logs())
    past = judge(shifted(band.name, sign * 1.02 * band.width), logs())
    assert all(row.passed for row in inside)
    assert [row.band.name for row in past if not row.passed] == [band.name]


def test_planted_faults_move_their_figures_past_twice_the_band():
    widths = {band.name: band.width for band in BANDS}
    assert 1.0 >= 2 * widths["f_u"]
    assert 1.0 >= 2 * widths["sampled_noise"]


def test_dc_gain_is_the_first_printed():
    record = logs()
    record["ota_ac"]["dc_gain_db"] = [80.0, 76.0, 77.0]
    assert all(row.passed for row in judge(SIMULATED, record))


def rows_by_name(predicted, record) -> dict:
    return {row.band.name: row for row in judge(predicted, record)}


@pytest.mark.parametrize("swings", [[76.0, 79.5], [79.5, 76.0]])
def test_swing_gain_is_the_least_at_either_swing(swings):
    record = logs()
    record["ota_ac"]["dc_gain_db"] = [80.0] + swings
    rows = rows_by_name(SIMULATED, record)
    assert rows["swing_gain"].simulated == 76.0
    assert rows["dc_gain"].simulated == 80.0
    # 3.05 dB over the least fails, though it is within 0.5 dB of the greater swing
    rows = rows_by_name({**SIMULATED, "swing_gain": 79.05}, record)
    assert not rows["swing_gain"].passed


def test_swing_gain_without_both_swings_fails():
    record = logs()
    record["ota_ac"]["dc_gain_db"] = [80.0, 76.0]
    with pytest.raises(PredictionCheckError, match="printed dc_gain_db 2 times, not at the common mode"):
        judge(SIMULATED, record)


def test_missing_slew_time_fails():
    record = logs()
    del record["ota_loop"]["slew_time_ns"]
    with pytest.raises(PredictionCheckError, match="ota_loop printed no slew_time_ns"):
        judge(SIMULATED, record)


def test_garbled_slew_time_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 69.7\nslew_time_ns = 6.4.5\n")
    with pytest.raises(PredictionCheckError, match="has no number"):
        read_log(log)


def test_unknown_pick_fails():
    band = prediction.Band("odd", "ota_ac", "ugf_mhz", "MHz", True, 0.2, "greatest")
    with pytest.raises(PredictionCheckError, match="picks 'greatest'"):
        prediction.simulated_value(band, logs())


def test_a_factor_2_in_the_slew_current_fails_the_slew_band():
    # a design in the slewing part: halving the slew rate doubles the time to half the step
    from sursig.predict import crossing_time_s

    correct = crossing_time_s(0.8, 0.2, 100e6, 2.4e-9, 0.4)
    halved = crossing_time_s(0.8, 0.2, 50e6, 2.4e-9, 0.4)
    doubled = crossing_time_s(0.8, 0.2, 200e6, 2.4e-9, 0.4)
    record = logs({**SIMULATED, "slew_time": correct * 1e9})
    assert rows_by_name({**SIMULATED, "slew_time": correct * 1e9}, record)["slew_time"].passed
    for wrong in (halved, doubled):
        row = rows_by_name({**SIMULATED, "slew_time": wrong * 1e9}, record)["slew_time"]
        assert not row.passed and abs(row.error) >= 2 * row.band.width


def test_two_pole_crossing_by_hand():
    # gbw/f = sqrt(1 + (f/p)^2) at f = p when gbw = sqrt(2) p
    assert two_pole_crossing_hz(math.sqrt(2) * 100e6, 100e6) == pytest.approx(100e6)
    assert two_pole_crossing_hz(1e6, 1e9) == pytest.approx(1e6, rel=1e-5)


def test_crossing_without_a_zero_is_the_two_pole_crossing():
    assert crossing_hz(math.sqrt(2) * 100e6, 100e6, math.inf) == pytest.approx(100e6, rel=1e-9)


def test_crossing_with_a_zero_by_hand():
    # a zero at the pole cancels it: the crossing is gbw itself
    assert crossing_hz(60e6, 120e6, 120e6) == pytest.approx(60e6, rel=1e-9)
    # a zero in the right half plane has the magnitude of one in the left
    assert crossing_hz(60e6, 120e6, -120e6) == pytest.approx(60e6, rel=1e-9)
    # a zero above the pole raises the crossing above the two-pole value
    assert crossing_hz(60e6, 120e6, 240e6) > two_pole_crossing_hz(60e6, 120e6)


def test_crossing_that_never_falls_to_one_fails():
    with pytest.raises(PredictionCheckError, match="never falls to one"):
        crossing_hz(60e6, 120e6, 0.1e6)


def test_ota_ac_load_matches_the_bench():
    deck = (ROOT / "benches" / "ota_ac.sp").read_text()
    match = re.search(r"^\.param load\s*=\s*([0-9.]+)p", deck, re.MULTILINE)
    assert match and float(match.group(1)) * 1e-12 == pytest.approx(prediction.OTA_AC_LOAD_F)
