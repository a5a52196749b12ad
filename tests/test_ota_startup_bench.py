# ------------------------------------------------------------------------------------------------
# test_ota_startup_bench.py  the ota_startup bench's checks and figures
# ------------------------------------------------------------------------------------------------
import pytest

from bench_deck import ROOT, run, schematic_deck, values

INCLUDE   = ".include ../netlists/network.spice"
PERIODS   = ".param periods       = 20"
REFERENCE = ".param reference_p   = 1.15\n.param reference_n   = 0.35"
FIGURES   = ("startup_residue_v", "startup_drift_mv", "startup_cm_mv", "startup_supply_ma")


# From zero state the outputs sit at the rail until the refresh capacitors have brought the sense
# node to them: at tt_27 on the schematic the residue is valid from the 13th period.
def deck(replace: dict | None = None, periods: int = 16) -> str:
    network = (ROOT / "netlists" / "network.spice").read_text()
    return schematic_deck("ota_startup.sp", None, replace={INCLUDE: network, PERIODS: f".param periods       = {periods}",
                                                          **(replace or {})})


def references(widened: float) -> dict:
    """Both DAC levels moved apart by some volts a side, which widens the residue by twice that."""
    return {REFERENCE: f".param reference_p   = {1.15 + widened:.6f}\n.param reference_n   = {0.35 - widened:.6f}"}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(deck(), tmp_path_factory.mktemp("nominal"))


def test_bench_prints_every_figure_once(nominal):
    assert "check failed" not in nominal
    for name in FIGURES:
        assert len(values(nominal, name)) == 1, name
    assert abs(values(nominal, "startup_residue_v")[0]) == pytest.approx(0.8, abs=0.02)
    assert 0.7 < values(nominal, "startup_supply_ma")[0] < 1.0


def test_last_residue_just_past_and_just_inside_its_margin(tmp_path, nominal):
    last = abs(values(nominal, "startup_residue_v")[0])
    past = (0.8 + 0.0202 - last) / 2
    output = run(deck(references(past)), tmp_path / "past", expect_success=False)
    assert "residue check failed: the last residue" in output
    assert "ota_startup: 1 check(s) failed" in output
    inside = (0.8 + 0.0198 - last) / 2
    output = run(deck(references(inside)), tmp_path / "inside")
    assert "check failed" not in output


def test_a_missing_network_include_fails_the_run(tmp_path):
    deck_text = schematic_deck("ota_startup.sp", None,
                               replace={INCLUDE: ".include ../netlists/missing_network.spice"})
    output = run(deck_text, tmp_path, expect_success=False)
    assert "startup_drift_mv" not in output
