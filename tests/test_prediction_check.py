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

SIMULATED = {"dc_gain": 80.0, "f_u": 100.0, "loop_crossover": 50.0, "ota_noise": 90.0, "sampled_noise": 50.0,
             "supply": 0.8}


def logs(values=SIMULATED) -> dict:
    out = {}
    for band in BANDS:
        out.setdefault(band.bench, {})[band.figure] = [values[band.name]]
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
    record["ota_ac"]["dc_gain_db"] = [80.0, 70.0, 71.0]
    assert all(row.passed for row in judge(SIMULATED, record))


def test_a_twice_printed_figure_fails():
    record = logs()
    record["ota_loop"]["crossover_mhz"] = [50.0, 51.0]
    with pytest.raises(PredictionCheckError, match="printed crossover_mhz 2 times"):
        judge(SIMULATED, record)


def test_missing_figure_fails():
    record = logs()
    del record["sampled_noise"]["sampled_uvrms"]
    with pytest.raises(PredictionCheckError, match="sampled_noise printed no sampled_uvrms"):
        judge(SIMULATED, record)


def test_missing_prediction_fails():
    predicted = dict(SIMULATED)
    del predicted["supply"]
    with pytest.raises(PredictionCheckError, match="predicts no supply"):
        judge(predicted, logs())


def test_non_finite_prediction_fails():
    with pytest.raises(PredictionCheckError, match="predicted ota_noise is nan"):
        judge({**SIMULATED, "ota_noise": math.nan}, logs())


def test_zero_simulated_share_fails():
    with pytest.raises(PredictionCheckError, match="= 0"):
        judge(SIMULATED, logs({**SIMULATED, "f_u": 0.0}))


def test_log_reading(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("op: target 0 V\nugf_mhz = 91.8\ndc_gain_db = 85.1\ndc_gain_db = 82.0\n")
    assert read_log(log) == {"ugf_mhz": [91.8], "dc_gain_db": [85.1, 82.0]}
    log.write_text("ugf_mhz = 9l.8\n")
    with pytest.raises(PredictionCheckError, match="has no number"):
        read_log(log)
    log.write_text("ugf_mhz = nan\n")
    with pytest.raises(PredictionCheckError, match="is nan"):
        read_log(log)
    with pytest.raises(PredictionCheckError, match="run log not found"):
        read_log(tmp_path / "absent.log")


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
