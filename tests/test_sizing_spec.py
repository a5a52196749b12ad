# ------------------------------------------------------------------------------------------------
# test_sizing_spec.py  the sizing tool's inputs and their faults
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sursig import cli
from sursig.sizing import spec as stage_spec
from sursig.sizing.spec import SpecError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"

BAD = {
    "stage_missing_budget.toml":     r"section \[budget\] is missing",
    "stage_noise_over_row.toml":     r"add to 120.1 uVrms, over the 120 uVrms of the input_noise row",
    "stage_settling_over_row.toml":  r"1.601 mV is over the 1.6 mV of the settling_error row",
    "stage_current_over_row.toml":   r"budget.current_ma = 1.001 is over the 1 mA",
    "stage_unknown_corner.toml":     r"corners.noise: corner 'ff_125': no gm/ID table for ff_125",
    "stage_nokit_corner.toml":       r"corners.settling: corner 'nokit_27' is not PROCESS_TEMP",
    "stage_unknown_suffix.toml":     r"corners.settling: corner 'ff_85_rcmid': unknown passive suffix 'rcmid'",
    "stage_pfet_role_short.toml":    r"roles.pair: .*length 0.345 um is under the 0.35 um minimum",
    "stage_text_gm_id.toml":         r"roles.driver.gm_id = '12' must be a number",
    "stage_missing_role.toml":       r"roles.cascode_p is missing",
    "stage_unknown_entry.toml":      r"budget: unknown entries pole_ratioo",
    "stage_garbled.toml":            r"not readable as TOML",
    "stage_impossible_window.toml":  r"leaves no settling window in the 25 ns half period",
    "stage_class_ab_coupling_one.toml": r"class_ab.coupling_share = 1 must be under 1",
    "stage_class_ab_missing_load.toml": r"class_ab.load is missing",
    "stage_class_ab_unknown.toml":      r"class_ab: unknown entries fold_shares",
    "stage_class_ab_load_short.toml":   r"class_ab.load: .*length 0.345 um is under the 0.35 um minimum",
    "stage_cmfb_unknown.toml":          r"cmfb: unknown entries tail_finger",
    "stage_cmfb_missing_pair.toml":     r"cmfb.pair is missing",
    "stage_cmfb_tail_zero.toml":        r"cmfb.tail_share = 0 must be more than 0",
    "stage_cmfb_tail_text.toml":        r"cmfb.tail_share = '1.5' must be a number",
    "stage_cmfb_small_divider.toml":    r"cmfb.divider_side_um = 0.995 must be at least 1",
    "stage_cmfb_switch_short.toml":     r"cmfb.switch_p: .*length 0.345 um is under the 0.35 um minimum",
    "stage_decoupling_small.toml":      r"decoupling.vbn_decap_pf = 0.099 must be at least 0.1",
    "stage_decoupling_large.toml":      r"decoupling.vbn_decap_pf = 4.001 must be at most 4",
    "stage_decoupling_text.toml":       r"decoupling.vbn_decap_pf = '2 pF' must be a number",
    "stage_decoupling_unknown.toml":    r"decoupling: unknown entries vbn_decap_pff",
}


@pytest.mark.parametrize("case, message", sorted(BAD.items()))
def test_bad_choice_names_the_entry(case, message):
    with pytest.raises(SpecError, match=message):
        stage_spec.load(LIMITS, CASES / case)


def test_crossed_corner_is_read():
    spec = stage_spec.load(LIMITS, CASES / "stage_crossed_corner.toml")
    assert spec.corners.settling == "ss_m40_rclow"


def test_noise_budget_at_the_row_is_read():
    spec = stage_spec.load(LIMITS, CASES / "stage_noise_at_row.toml")
    assert spec.budget.sampled_uvrms == 73.3


def test_coupling_share_just_under_one_is_read():
    spec = stage_spec.load(LIMITS, CASES / "stage_class_ab_coupling_limit.toml")
    assert spec.class_ab.coupling_share == 0.999


def test_cmfb_divider_at_the_minimum_side_is_read():
    spec = stage_spec.load(LIMITS, CASES / "stage_cmfb_divider_at_minimum.toml")
    assert spec.cmfb.divider_side_um == 1.0
    assert spec.cmfb.tail_share == 1.5


@pytest.mark.parametrize("case, value", [("stage_decoupling_at_minimum.toml", 0.1),
                                         ("stage_decoupling_at_maximum.toml", 4.0)])
def test_decoupling_at_its_bounds_is_read(case, value):
    assert stage_spec.load(LIMITS, CASES / case).decoupling.vbn_decap_pf == value


def test_choices_without_decoupling_leave_it_out():
    assert stage_spec.load(LIMITS, CASES / "stage_crossed_corner.toml").decoupling is None


def test_choices_without_class_ab_cannot_rank_the_forms(tmp_path, capsys):
    params, doc = tmp_path / "ota.toml", tmp_path / "sizing.rst"
    status = cli.main(["size", "--limits", str(LIMITS), "--choices", str(CASES / "stage_no_class_ab.toml"),
                       "--params-out", str(params), "--doc", str(doc)])
    error = capsys.readouterr().err
    assert status != 0
    assert "has no [class_ab] section" in error
    assert not params.exists() and not doc.exists()


def test_committed_choices_are_read():
    spec = stage_spec.load(LIMITS, ROOT / "specs" / "stage.toml")
    assert spec.limits.input_noise_uvrms == 120
    assert spec.limits.settling_error_pct == 0.1
    assert spec.corners.noise == "ff_85"
    assert spec.decoupling.vbn_decap_pf == 2.0


def test_limits_row_judging_another_figure_fails(tmp_path):
    text = LIMITS.read_text().replace('figure = "noise.input_uvrms"', 'figure = "noise.other_uvrms"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SpecError, match="row input_noise judges 'noise.other_uvrms'"):
        stage_spec.load(tmp_path / "limits.toml", ROOT / "specs" / "stage.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError, match="limits file not found"):
        stage_spec.load(tmp_path / "absent.toml", ROOT / "specs" / "stage.toml")


@pytest.mark.parametrize("case", ["stage_missing_budget.toml", "stage_impossible_window.toml", "stage_garbled.toml"])
def test_size_writes_nothing_on_a_bad_input(tmp_path, capsys, case):
    params, doc = tmp_path / "ota.toml", tmp_path / "sizing.rst"
    status = cli.main(["size", "--limits", str(LIMITS), "--choices", str(CASES / case),
                       "--params-out", str(params), "--doc", str(doc)])
    error = capsys.readouterr().err
    assert status != 0
    assert "nothing written" in error
    assert not params.exists() and not doc.exists()


def test_impossible_window_names_the_budget(tmp_path, capsys):
    cli.main(["size", "--limits", str(LIMITS), "--choices", str(CASES / "stage_impossible_window.toml"),
              "--params-out", str(tmp_path / "o.toml"), "--doc", str(tmp_path / "o.rst")])
    assert re.search(r"decision_ns = 25 ns leaves no settling window", capsys.readouterr().err)
