# ------------------------------------------------------------------------------------------------
# test_cm_loop_bench.py  the cm_loop bench's checks and figures
# ------------------------------------------------------------------------------------------------
import cmath
import math
import re

import pytest

from bench_deck import ROOT, run, schematic_deck, values

INCLUDE   = ".include ../netlists/network.spice"
OUTPUT_CM = ".param output_cm     = 0.75"
LOOP      = "let loop         = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)"
FIGURES   = ("cm_offset_mv", "cm_gain_1mhz_db", "cm_phase_1mhz_deg", "cm_crossover_mhz", "cm_pm_deg")


def deck(replace: dict | None = None, control: str | None = None) -> str:
    network = (ROOT / "netlists" / "network.spice").read_text()
    return schematic_deck("cm_loop.sp", control, replace={INCLUDE: network, **(replace or {})})


def control() -> str:
    return re.search(r"\.control.*?\.endc", (ROOT / "benches" / "cm_loop.sp").read_text(), re.S)[0]


def with_loop(expression: str) -> str:
    """The bench's control block with the measured loop replaced by a synthetic one of frequency."""
    text = control()
    if LOOP not in text:
        raise RuntimeError("cm_loop.sp has no loop line to replace")
    return text.replace(LOOP, f"let f = real(frequency)\nlet loop = {expression}")


def synthetic(gain_hz: float, pole_hz: float, sign: float = 1.0) -> str:
    """A loop of an integrator of unity gain at gain_hz and one pole at pole_hz."""
    return f"{sign}*{gain_hz}/(j(f)*(1 + j(f)/{pole_hz}))"


def expected(gain_hz: float, pole_hz: float) -> tuple[float, float]:
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain_hz / (1j * middle * (1 + 1j * middle / pole_hz))) > 1:
            low = middle
        else:
            high = middle
    loop = gain_hz / (1j * low * (1 + 1j * low / pole_hz))
    return low / 1e6, 180 + math.degrees(cmath.phase(loop))


# ---- full run ----
def test_bench_prints_every_figure_once(tmp_path):
    output = run(deck(), tmp_path)
    assert "check failed" not in output
    for name in FIGURES:
        assert len(values(output, name)) == 1, name
    assert 0 < values(output, "cm_pm_deg")[0] < 180
    assert abs(values(output, "cm_offset_mv")[0]) < 10


# ---- operating-point check ----
def offset_at(vcm: float, folder, expect_success: bool = True) -> tuple[float, str]:
    output = run(deck({OUTPUT_CM: f".param output_cm     = {vcm:.6f}"}), folder, expect_success=expect_success)
    return values(output, "cm_offset_mv")[0] * 1e-3, output


def test_output_common_mode_just_past_and_just_inside_the_margin(tmp_path):
    # The outputs follow vcm with a slope a little under one, so vcm is found by one secant step
    # from the nominal run and a first guess.
    nominal = values(run(deck(), tmp_path / "nominal"), "cm_offset_mv")[0] * 1e-3
    guess = 0.75 + 0.05 - nominal
    moved, _ = offset_at(guess, tmp_path / "guess")
    slope = (moved - nominal) / (guess - 0.75)

    past = guess + (0.0502 - moved) / slope
    offset, output = offset_at(past, tmp_path / "past", expect_success=False)
    assert 0.0500 < offset < 0.0505
    assert "op check failed: output common mode" in output
    assert "cm_loop: 1 check(s) failed" in output

    inside = guess + (0.0498 - moved) / slope
    offset, output = offset_at(inside, tmp_path / "inside")
    assert 0.0495 < offset < 0.0500
    assert "check failed" not in output


# ---- the margin's arithmetic on synthetic loops ----
@pytest.mark.parametrize("gain_hz, pole_hz", [(12e6, 40e6), (12e6, 15e6)])
def test_margin_of_a_synthetic_loop_by_hand(tmp_path, gain_hz, pole_hz):
    crossover, margin = expected(gain_hz, pole_hz)
    output = run(deck(control=with_loop(synthetic(gain_hz, pole_hz))), tmp_path)
    assert values(output, "cm_crossover_mhz")[0] == pytest.approx(crossover, rel=0.02)
    assert values(output, "cm_pm_deg")[0] == pytest.approx(margin, abs=1.0)


def test_a_positive_loop_fails(tmp_path):
    output = run(deck(control=with_loop(synthetic(12e6, 40e6, sign=-1.0))), tmp_path, expect_success=False)
    assert "loop check failed: common-mode loop phase" in output
    assert "cm_loop: 1 check(s) failed" in output


def test_band_gain_just_under_and_just_over_its_limit(tmp_path):
    # An integrator of unity gain at g has 20 log(g / 1 MHz) dB at 1 MHz, less the pole's share.
    def band_db(gain_hz):
        return 20 * math.log10(abs(gain_hz / (1j * 1e6 * (1 + 1j * 1e6 / 1e9))))
    under = 10 ** (5.98 / 20) * 1e6
    output = run(deck(control=with_loop(synthetic(under, 1e9))), tmp_path / "under", expect_success=False)
    assert band_db(under) < 6
    assert "loop check failed: common-mode loop gain" in output
    over = 10 ** (6.02 / 20) * 1e6
    output = run(deck(control=with_loop(synthetic(over, 1e9))), tmp_path / "over")
    assert "check failed" not in output


# ---- inputs ----
def test_a_missing_network_include_fails_the_run(tmp_path):
    deck_text = schematic_deck("cm_loop.sp", None, replace={INCLUDE: ".include ../netlists/missing_network.spice"})
    output = run(deck_text, tmp_path, expect_success=False)
    assert "cm_pm_deg" not in output


def test_a_garbled_network_fails_the_run(tmp_path):
    garbled = (ROOT / "netlists" / "network.spice").read_text().replace(".param cs_units", ".param cs_units = = ", 1)
    output = run(schematic_deck("cm_loop.sp", None, replace={INCLUDE: garbled}), tmp_path, expect_success=False)
    assert "cm_pm_deg" not in output
