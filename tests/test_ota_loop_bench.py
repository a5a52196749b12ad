# ------------------------------------------------------------------------------------------------
# test_ota_loop_bench.py  the ota_loop bench's checks and figures
# ------------------------------------------------------------------------------------------------
import re

import pytest

from bench_deck import ROOT, run, schematic_deck, values

INCLUDE   = ".include ../netlists/network.spice"
OUTPUT_CM = ".param output_cm     = 0.75"
DAC_P     = "vdacp  dac_p  0  dc {output_cm} ac 0"
PREVIOUS  = "pwl(0 {reference_p} {p1_start - edge/2} {reference_p}"
UP_STEP   = ("{p1_start + edge/2} {reference_n}\n"
             "+                                     {second_p1_start - edge/2} {reference_n}")
FIGURES   = ("supply_ma", "stage_gain", "output_noise_uvrms", "switch_noise_uvrms", "ota_noise_uvrms",
             "crossover_mhz", "pm_deg", "step_error_up_mv", "step_error_down_mv", "step_error_mv", "step_peak_mv",
             "previous_residue_v", "up_residue_v", "second_prev_p_ua", "second_prev_n_ua", "second_p_ua",
             "second_n_ua", "second_down_p_ua", "second_down_n_ua", "output_cm_mv", "output_cm_down_mv",
             "cm_excursion_mv", "refresh_offset_mv", "reset_output_mv", "reset_first_mv", "vbn_read_mv",
             "vbn_kick_mv")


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


def control() -> str:
    return re.search(r"\.control.*?\.endc", (ROOT / "benches" / "ota_loop.sp").read_text(), re.S)[0]


def verdict(rest: str) -> str:
    return rest[rest.index("if failures > 0"):]


def op_checks_only() -> str:
    """The bench's own control block without its analyses: the operating-point checks and the verdict."""
    head, rest = control().split("* OTA noise from", 1)
    return head + verdict(rest)


def residue_check_only() -> str:
    """The operating-point checks, the transient and the previous residue's check, with the verdict."""
    head, rest = control().split("* OTA noise from", 1)
    transient = "* previous period" + rest.split("* previous period", 1)[1].split("* second-stage current", 1)[0]
    return head + transient + verdict(rest)


def deck(control: str | None = None, input_cm: float | None = None, replace: dict | None = None) -> str:
    return schematic_deck("ota_loop.sp", control, replace={INCLUDE: network(input_cm), **(replace or {})})


def previous_level(lowered: float) -> dict:
    """The previous period's positive DAC level lowered by some volts, which raises the residue as much."""
    level = f"{{reference_p - {lowered:.6f}}}"
    return {PREVIOUS: f"pwl(0 {level} {{p1_start - edge/2}} {level}"}


# ---- full run ----
def test_bench_prints_every_figure_once(tmp_path):
    output = run(deck(), tmp_path)
    assert "check failed" not in output
    for name in FIGURES:
        assert len(values(output, name)) == 1, name
    ideal = (network_param("cs_units") + network_param("cf_units")) / network_param("cf_units")
    assert values(output, "stage_gain")[0] == pytest.approx(ideal, rel=5e-3)
    assert values(output, "ota_noise_uvrms")[0] < values(output, "output_noise_uvrms")[0]
    assert values(output, "previous_residue_v")[0] == pytest.approx(-0.8, abs=0.02)
    assert values(output, "up_residue_v")[0] == pytest.approx(0.8, abs=0.02)
    assert values(output, "step_error_mv")[0] == max(values(output, "step_error_up_mv")[0],
                                                     values(output, "step_error_down_mv")[0])
    # The peak starts at the first time point after the read, so it may miss the read by one step.
    assert values(output, "step_peak_mv")[0] >= values(output, "step_error_mv")[0] - 0.1
    for name in ("second_prev_p_ua", "second_prev_n_ua", "second_p_ua", "second_n_ua"):
        assert values(output, name)[0] > 0, name


# ---- the larger of the two steps ----
def snippet(start: str, end: str) -> str:
    text = control()
    return text[text.index(start):text.index(end) + len(end)]


def picked(assignments: str, start: str, end: str, tmp_path) -> str:
    deck_text = ("larger of two\nv1 a 0 1\nr1 a 0 1\n.control\n" + assignments + "\n" + snippet(start, end)
                 + "\n.endc\n.op\n.end\n")
    return run(deck_text, tmp_path)


@pytest.mark.parametrize("up, down", [(1.2, 0.7), (0.7, 1.2)])
def test_step_error_is_the_larger_step_in_either_order(tmp_path, up, down):
    output = picked(f"let step_error_up = {up}\nlet step_error_down = {down}",
                    "let step_error = step_error_up", 'echo "step_error_mv = $&step_error"', tmp_path)
    assert values(output, "step_error_mv") == [1.2]


@pytest.mark.parametrize("up, down", [(0.0013, 0.0009), (0.0009, 0.0013)])
def test_step_peak_is_the_larger_peak_in_either_order(tmp_path, up, down):
    output = picked(f"let peak_up = {up}\nlet peak_down = {down}",
                    "let step_peak_mv = peak_up*1000", 'echo "step_peak_mv = $&step_peak_mv"', tmp_path)
    assert values(output, "step_peak_mv")[0] == pytest.approx(1.3)


@pytest.mark.parametrize("up, down", [(0.5019, 0.4988), (0.4988, 0.5019)])
def test_sink_bias_at_the_read_is_the_larger_offset_in_either_order(tmp_path, up, down):
    output = picked(f"let vbn_read_up = {up}\nlet vbn_read_down = {down}\nlet vbn_settled_up = 0.5\n"
                    "let vbn_settled_down = 0.5", "let vbn_read_mv = abs(vbn_read_up",
                    'echo "vbn_read_mv = $&vbn_read_mv"', tmp_path)
    assert values(output, "vbn_read_mv")[0] == pytest.approx(1.9)


@pytest.mark.parametrize("up, down", [(0.0088, 0.0082), (0.0082, 0.0088)])
def test_sink_bias_kick_is_the_larger_in_either_order(tmp_path, up, down):
    output = picked(f"let vbn_kick_up = {up}\nlet vbn_kick_down = {down}",
                    "let vbn_kick_mv = vbn_kick_up*1000", 'echo "vbn_kick_mv = $&vbn_kick_mv"', tmp_path)
    assert values(output, "vbn_kick_mv")[0] == pytest.approx(8.8)


@pytest.mark.parametrize("up, down", [(0.061, 0.043), (0.043, 0.061)])
def test_common_mode_excursion_is_the_larger_in_either_order(tmp_path, up, down):
    output = picked(f"let cm_peak_up = {up}\nlet cm_peak_down = {down}\nlet read_cm = 0\nlet read_down_cm = 0",
                    "let output_cm      = read_cm*1000", 'echo "cm_excursion_mv = $&cm_excursion"', tmp_path)
    assert values(output, "cm_excursion_mv")[0] == pytest.approx(61.0)


# ---- operating-point checks ----
def test_summing_node_common_mode_just_past_the_margin_fails(tmp_path):
    output = run(deck(op_checks_only(), input_cm=0.449), tmp_path, expect_success=False)
    assert "op check failed: summing-node common mode" in output
    assert "ota_loop: 1 check(s) failed" in output


OP_LINE = re.compile(r"^op: summing nodes \S+ V and \S+ V, outputs (\S+) V and (\S+) V", re.M)


def output_cm_of(output: str) -> float:
    found = OP_LINE.search(output)
    if not found:
        raise RuntimeError("ota_loop printed no operating-point line")
    return (float(found[1]) + float(found[2])) / 2


def vcm_for(target: float, tmp_path, input_cm: float | None = None, replace: dict | None = None) -> float:
    """The output_cm parameter that puts the CMFB's outputs at target, by one secant step."""
    def common(vcm, name):
        changed = {**(replace or {}), OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}
        output = run(deck(op_checks_only(), input_cm=input_cm, replace=changed), tmp_path / name,
                     expect_success=None)
        return output_cm_of(output)
    first, second = 0.75, target
    at_first, at_second = common(first, "first"), common(second, "second")
    return second + (target - at_second) * (second - first) / (at_second - at_first)


def test_output_common_mode_just_past_the_margin_fails(tmp_path):
    # The CMFB holds the outputs near vcm, with an offset of a few millivolts.
    vcm = vcm_for(0.8002, tmp_path)
    replace = {OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}
    output = run(deck(op_checks_only(), replace=replace), tmp_path / "past", expect_success=False)
    assert 0.8 < output_cm_of(output) < 0.8005
    assert "op check failed: output common mode" in output
    assert "ota_loop: 1 check(s) failed" in output


def test_differential_output_just_past_the_margin_fails(tmp_path):
    # A DAC level 10.2 mV low on the positive side moves the differential output by +10.2 mV.
    replace = {DAC_P: "vdacp  dac_p  0  dc {output_cm - 0.0102} ac 0"}
    output = run(deck(op_checks_only(), replace=replace), tmp_path, expect_success=False)
    assert "op check failed: differential output" in output
    assert "ota_loop: 1 check(s) failed" in output


def test_every_operating_point_just_inside_its_margin_passes(tmp_path):
    dac = {DAC_P: "vdacp  dac_p  0  dc {output_cm - 0.0098} ac 0"}
    vcm = vcm_for(0.7998, tmp_path, input_cm=0.46, replace=dac)
    replace = {OUTPUT_CM: f".param output_cm     = {vcm:.6f}", **dac}
    output = run(deck(op_checks_only(), input_cm=0.46, replace=replace), tmp_path / "inside")
    assert 0.7995 < output_cm_of(output) < 0.8
    assert "check failed" not in output
    assert len(values(output, "supply_ma")) == 1


def test_an_op_check_failure_survives_the_solver_switches(tmp_path):
    replace = {OUTPUT_CM: ".param output_cm     = 0.81"}
    output = run(deck(replace=replace), tmp_path, expect_success=False)
    assert "op check failed: output common mode" in output
    assert len(values(output, "step_error_mv")) == 1
    assert "ota_loop: 1 check(s) failed" in output


# ---- previous residue's check ----
def test_previous_residue_just_past_and_just_inside_its_margin(tmp_path):
    # A previous DAC level lowered by d raises the previous residue by d, to within 0.1 % of d.
    nominal = values(run(deck(residue_check_only()), tmp_path / "nominal"), "previous_residue_v")[0]
    past = -0.8 + 0.0202 - nominal
    output = run(deck(residue_check_only(), replace=previous_level(past)), tmp_path / "past",
                 expect_success=False)
    assert "residue check failed: previous residue" in output
    assert "ota_loop: 1 check(s) failed" in output

    inside = -0.8 + 0.0198 - nominal
    output = run(deck(residue_check_only(), replace=previous_level(inside)), tmp_path / "inside")
    assert "check failed" not in output
    assert values(output, "previous_residue_v")[0] == pytest.approx(-0.7802, abs=1e-4)


def up_level(raised: float) -> dict:
    """The rising step's positive DAC level raised by some volts, which lowers its residue as much."""
    level = f"{{reference_n + {raised:.6f}}}"
    return {UP_STEP: UP_STEP.replace("{reference_n}", level)}


def test_rising_step_residue_just_past_and_just_inside_its_margin(tmp_path):
    nominal = values(run(deck(residue_check_only()), tmp_path / "nominal"), "up_residue_v")[0]
    past = nominal - 0.8 + 0.0202
    output = run(deck(residue_check_only(), replace=up_level(past)), tmp_path / "past", expect_success=False)
    assert "residue check failed: residue" in output
    assert "ota_loop: 1 check(s) failed" in output

    inside = nominal - 0.8 + 0.0198
    output = run(deck(residue_check_only(), replace=up_level(inside)), tmp_path / "inside")
    assert "check failed" not in output
    assert values(output, "up_residue_v")[0] == pytest.approx(0.7802, abs=1e-4)


# ---- inputs ----
def test_a_missing_network_include_fails_the_run(tmp_path):
    deck_text = schematic_deck("ota_loop.sp", op_checks_only(),
                               replace={INCLUDE: ".include ../netlists/missing_network.spice"})
    output = run(deck_text, tmp_path, expect_success=False)
    assert "supply_ma" not in output


def test_a_garbled_network_fails_the_run(tmp_path):
    garbled = network().replace(".param cs_units", ".param cs_units = = ", 1)
    deck_text = schematic_deck("ota_loop.sp", op_checks_only(), replace={INCLUDE: garbled})
    output = run(deck_text, tmp_path, expect_success=False)
    assert "supply_ma" not in output


# ---- figures ----
def test_a_run_without_its_figure_line_fails(tmp_path):
    control = op_checks_only().replace('echo "supply_ma = $&supply"', "")
    output = run(deck(control), tmp_path)
    with pytest.raises(RuntimeError, match="printed no supply_ma"):
        values(output, "supply_ma")
