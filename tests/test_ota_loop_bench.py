# ------------------------------------------------------------------------------------------------
# test_ota_loop_bench.py  the ota_loop bench's operating-point checks and figures
# ------------------------------------------------------------------------------------------------
import re

import pytest

from bench_deck import ROOT, run, schematic_deck, values

INCLUDE   = ".include ../netlists/network.spice"
OUTPUT_CM = ".param output_cm     = 0.75"
DAC_P     = "vdacp  dac_p  0  dc {output_cm} ac 0"
FIGURES   = ("supply_ma", "stage_gain", "output_noise_uvrms", "switch_noise_uvrms", "ota_noise_uvrms",
             "crossover_mhz", "pm_deg", "step_error_mv")


def network(input_cm: float | None = None) -> str:
    text = (ROOT / "netlists" / "network.spice").read_text()
    if input_cm is not None:
        text, count = re.subn(r"(?m)^\.param input_cm\s*=.*$", f".param input_cm    = {input_cm}", text)
        if count != 1:
            raise RuntimeError("network.spice has no single input_cm line")
    return text


def network_param(name: str) -> float:
    found = re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", network())
    if not found:
        raise RuntimeError(f"network.spice has no parameter {name}")
    return float(found[1])


def op_checks_only() -> str:
    """The bench's own control block without its analyses: the operating-point checks and the verdict."""
    control = re.search(r"\.control.*?\.endc", (ROOT / "benches" / "ota_loop.sp").read_text(), re.S)[0]
    head, rest = control.split("* OTA noise from", 1)
    verdict = rest[rest.index("if failures > 0"):]
    return head + verdict


def deck(control: str | None = None, input_cm: float | None = None, replace: dict | None = None) -> str:
    return schematic_deck("ota_loop.sp", control, replace={INCLUDE: network(input_cm), **(replace or {})})


# ---- full run ----
def test_bench_prints_every_figure_once(tmp_path):
    output = run(deck(), tmp_path)
    assert "op check failed" not in output
    for name in FIGURES:
        assert len(values(output, name)) == 1, name
    ideal = (network_param("cs_units") + network_param("cf_units")) / network_param("cf_units")
    assert values(output, "stage_gain")[0] == pytest.approx(ideal, rel=5e-3)
    assert values(output, "ota_noise_uvrms")[0] < values(output, "output_noise_uvrms")[0]


# ---- operating-point checks ----
def test_summing_node_common_mode_just_past_the_margin_fails(tmp_path):
    output = run(deck(op_checks_only(), input_cm=0.449), tmp_path, expect_success=False)
    assert "op check failed: summing-node common mode" in output
    assert "ota_loop: 1 operating-point check(s) failed" in output


def test_output_common_mode_just_past_the_margin_fails(tmp_path):
    replace = {OUTPUT_CM: ".param output_cm     = 0.801"}
    output = run(deck(op_checks_only(), replace=replace), tmp_path, expect_success=False)
    assert "op check failed: output common mode" in output
    assert "ota_loop: 1 operating-point check(s) failed" in output


def test_differential_output_just_past_the_margin_fails(tmp_path):
    # A DAC level 10.2 mV low on the positive side moves the differential output by +10.2 mV.
    replace = {DAC_P: "vdacp  dac_p  0  dc {output_cm - 0.0102} ac 0"}
    output = run(deck(op_checks_only(), replace=replace), tmp_path, expect_success=False)
    assert "op check failed: differential output" in output
    assert "ota_loop: 1 operating-point check(s) failed" in output


def test_every_operating_point_just_inside_its_margin_passes(tmp_path):
    replace = {OUTPUT_CM: ".param output_cm     = 0.79",
               DAC_P: "vdacp  dac_p  0  dc {output_cm - 0.0098} ac 0"}
    output = run(deck(op_checks_only(), input_cm=0.46, replace=replace), tmp_path)
    assert "op check failed" not in output
    assert len(values(output, "supply_ma")) == 1


# ---- figures ----
def test_a_run_without_its_figure_line_fails(tmp_path):
    control = op_checks_only().replace('echo "supply_ma = $&supply"', "")
    output = run(deck(control), tmp_path)
    with pytest.raises(RuntimeError, match="printed no supply_ma"):
        values(output, "supply_ma")
