# ------------------------------------------------------------------------------------------------
# test_sampled_noise_bench.py  the sampled_noise bench against the hand value
# ------------------------------------------------------------------------------------------------
import math
import re

import pytest

from bench_deck import ROOT, run, schematic_deck, values
from sursig.equations import noise

INCLUDE   = ".include ../netlists/network.spice"
OUTPUT_CM = ".param output_cm     = 0.75"
TEMP_C    = 27.0

# The switches' channel noise in the kit's model is some 8 % under 4kT gds at zero drain voltage,
# and the OTA's input adds its own frozen charge; a factor of 2 in power is 41 % in rms.
HAND_BAND = 0.10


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
    """The bench's own control block without its noise run: the operating-point checks and the verdict."""
    control = re.search(r"\.control.*?\.endc", (ROOT / "benches" / "sampled_noise.sp").read_text(), re.S)[0]
    head, rest = control.split("* integrated from", 1)
    verdict = rest[rest.index("if failures > 0"):]
    return head + verdict


def deck(control: str | None = None, input_cm: float | None = None, replace: dict | None = None) -> str:
    return schematic_deck("sampled_noise.sp", control, temp=TEMP_C,
                          replace={INCLUDE: network(input_cm), **(replace or {})})


# ---- against the hand value ----
def test_sampled_noise_matches_the_hand_value(tmp_path):
    output = run(deck(), tmp_path)
    assert "op check failed" not in output
    sampled = values(output, "sampled_uvrms")
    printed_hand = values(output, "sampled_hand_uvrms")
    assert len(sampled) == 1 and len(printed_hand) == 1

    c_s, c_f, c_p = network_param("cs_nominal"), network_param("cf_nominal"), network_param("cp")
    hand = math.sqrt(noise.sampled_input_v2(c_s_f=c_s, c_f_f=c_f, c_p_f=c_p, temp_k=TEMP_C + 273.15)) * 1e6
    print(f"sampled {sampled[0]:.2f} uVrms, hand {hand:.2f} uVrms, ratio {sampled[0] / hand:.3f}")
    assert values(output, "network_pf")[0] == pytest.approx((c_s + c_f) * 1e12, rel=1e-4)
    assert printed_hand[0] == pytest.approx(hand, rel=1e-3)
    assert sampled[0] == pytest.approx(hand, rel=HAND_BAND)


def test_the_band_catches_a_factor_of_two():
    assert math.sqrt(2) - 1 > HAND_BAND and 1 - math.sqrt(0.5) > HAND_BAND


# ---- operating-point checks ----
def test_summing_node_common_mode_just_past_the_margin_fails(tmp_path):
    output = run(deck(op_checks_only(), input_cm=0.449), tmp_path, expect_success=False)
    assert "op check failed: summing-node common mode" in output
    assert "sampled_noise: 1 operating-point check(s) failed" in output


OP_LINE = re.compile(r"^op: summing nodes \S+ V and \S+ V, outputs (\S+) V and (\S+) V", re.M)


def output_cm_of(output: str) -> float:
    found = OP_LINE.search(output)
    if not found:
        raise RuntimeError("sampled_noise printed no operating-point line")
    return (float(found[1]) + float(found[2])) / 2


def vcm_for(target: float, tmp_path, input_cm: float | None = None) -> float:
    """The output_cm parameter that puts the bench loop's outputs at target, by one secant step;
    its finite gain leaves the outputs a few millivolts from output_cm."""
    def common(vcm, name):
        replace = {OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}
        output = run(deck(op_checks_only(), input_cm=input_cm, replace=replace), tmp_path / name,
                     expect_success=None)
        return output_cm_of(output)
    first, second = 0.75, target
    at_first, at_second = common(first, "first"), common(second, "second")
    return second + (target - at_second) * (second - first) / (at_second - at_first)


def test_output_common_mode_just_past_the_margin_fails(tmp_path):
    vcm = vcm_for(0.8002, tmp_path)
    replace = {OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}
    output = run(deck(op_checks_only(), replace=replace), tmp_path / "past", expect_success=False)
    assert 0.8 < output_cm_of(output) < 0.8005
    assert "op check failed: output common mode" in output
    assert "sampled_noise: 1 operating-point check(s) failed" in output


def test_both_operating_points_just_inside_their_margins_pass(tmp_path):
    vcm = vcm_for(0.7998, tmp_path, input_cm=0.46)
    replace = {OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}
    output = run(deck(op_checks_only(), input_cm=0.46, replace=replace), tmp_path / "inside")
    assert 0.7995 < output_cm_of(output) < 0.8
    assert "op check failed" not in output


# ---- figures ----
def test_a_run_without_its_figure_line_fails(tmp_path):
    output = run(deck(replace={'echo "sampled_uvrms = $&sampled"': ""}), tmp_path)
    with pytest.raises(RuntimeError, match="printed no sampled_uvrms"):
        values(output, "sampled_uvrms")
