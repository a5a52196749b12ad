# ------------------------------------------------------------------------------------------------
# test_ota_refresh_bench.py  the ota_refresh bench's start checks and figures
# ------------------------------------------------------------------------------------------------
import pytest

from bench_deck import run, schematic_deck, values

DISPLACED = ".ic v(xota.coupled_p) = {coupled_bias + displacement}"
P1E       = "vp1e   p1e    0  pwl(0 {supply} {sampling - edge/2} {supply} {sampling + edge/2} 0)"
P1E_B     = "vp1eb  p1e_b  0  pwl(0 0 {sampling - edge/2} 0 {sampling + edge/2} {supply})"
LOAD_N    = "cload_n  outn  0  {load}"
FIGURES   = ("refresh_above_mv", "refresh_below_mv", "refresh_error_mv")


def deck(replace: dict | None = None) -> str:
    return schematic_deck("ota_refresh.sp", None, replace=replace)


def offset_start(offset: float) -> dict:
    """coupled_p starts offset volts past its intended displacement in both runs."""
    return {DISPLACED: f".ic v(xota.coupled_p) = {{coupled_bias + displacement + {offset}}}"}


# ---- full run ----
def test_bench_prints_every_figure_once(tmp_path):
    output = run(deck(), tmp_path)
    assert "check failed" not in output
    for name in FIGURES:
        assert len(values(output, name)) == 1, name
    above, below = values(output, "refresh_above_mv")[0], values(output, "refresh_below_mv")[0]
    assert values(output, "refresh_error_mv")[0] == pytest.approx(max(above, below), rel=1e-6)
    assert values(output, "refresh_error_mv")[0] < 50


def test_a_disabled_refresh_leaves_the_displacement(tmp_path):
    # With p1e held low only the noiseless 1 Gohm paths hold the coupled gates, so the displacement
    # stays but for what the first stage couples in.
    replace = {P1E:    "vp1e   p1e    0  0",
               P1E_B:  "vp1eb  p1e_b  0  {supply}",
               LOAD_N: LOAD_N + "\nrcoupled_p  xota.coupled_p  vbab  1g  noisy=0"
                                "\nrcoupled_n  xota.coupled_n  vbab  1g  noisy=0"}
    output = run(deck(replace), tmp_path)
    assert "check failed" not in output
    assert values(output, "refresh_error_mv")[0] > 150


# ---- start checks ----
def test_a_start_just_past_its_margin_fails(tmp_path):
    output = run(deck(offset_start(0.0102)), tmp_path, expect_success=False)
    assert "start check failed: coupled_p" in output
    assert "start check failed: coupled_n" not in output
    assert "ota_refresh: 2 start check(s) failed" in output


def test_a_start_just_inside_its_margin_passes(tmp_path):
    output = run(deck(offset_start(0.0098)), tmp_path)
    assert "check failed" not in output
    assert len(values(output, "refresh_error_mv")) == 1


# ---- inputs ----
def test_a_garbled_initial_condition_fails_the_run(tmp_path):
    replace = {DISPLACED: ".ic v(xota.coupled_p) = {coupled_bias + }"}
    output = run(deck(replace), tmp_path, expect_success=False)
    assert "refresh_error_mv" not in output


def test_a_missing_include_fails_the_run(tmp_path):
    replace = {DISPLACED: ".include ../netlists/missing_refresh.spice\n" + DISPLACED}
    output = run(deck(replace), tmp_path, expect_success=False)
    assert "refresh_error_mv" not in output


# ---- figures ----
def test_a_run_without_its_figure_line_fails(tmp_path):
    output = run(deck({'echo "refresh_error_mv = $&error_mv"': ""}), tmp_path)
    with pytest.raises(RuntimeError, match="printed no refresh_error_mv"):
        values(output, "refresh_error_mv")
