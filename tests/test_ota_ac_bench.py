# ------------------------------------------------------------------------------------------------
# test_ota_ac_bench.py  the ota_ac bench's operating-point checks
# ------------------------------------------------------------------------------------------------
from bench_deck import run, schematic_deck, values

INPUT_CM = ".param input_cm      = 0.5"


def test_bench_passes_at_its_operating_point(tmp_path):
    output = run(schematic_deck("ota_ac.sp", None), tmp_path)
    assert "op check failed" not in output
    gains = values(output, "dc_gain_db")
    assert len(gains) == 3
    for name in ("supply_ma", "ugf_mhz", "pm_deg", "crossover_beta_mhz", "pm_beta_deg", "second_pole_mhz"):
        assert len(values(output, name)) == 1


def test_input_common_mode_at_0v1_fails_the_run(tmp_path):
    deck = schematic_deck("ota_ac.sp", None, replace={INPUT_CM: ".param input_cm      = 0.1"})
    output = run(deck, tmp_path, expect_success=False)
    assert "op check failed: input common mode 0.1 V is more than 50 mV from 0.5 V" in output
    assert "ota_ac: 3 operating-point check(s) failed" in output


def test_input_common_mode_just_past_the_margin_fails(tmp_path):
    deck = schematic_deck("ota_ac.sp", None, replace={INPUT_CM: ".param input_cm      = 0.449"})
    output = run(deck, tmp_path, expect_success=False)
    assert "op check failed: input common mode" in output
    assert "operating-point check(s) failed" in output


def test_input_common_mode_inside_the_margin_passes(tmp_path):
    deck = schematic_deck("ota_ac.sp", None, replace={INPUT_CM: ".param input_cm      = 0.46"})
    output = run(deck, tmp_path)
    assert "op check failed" not in output


def test_output_common_mode_off_target_fails(tmp_path):
    deck = schematic_deck("ota_ac.sp", None, replace={".param output_cm     = 0.75": ".param output_cm     = 0.9"})
    output = run(deck, tmp_path, expect_success=False)
    assert "op check failed: output common mode" in output
    assert "operating-point check(s) failed" in output
