# ------------------------------------------------------------------------------------------------
# test_parasitics_view.py  wiring capacitance of the inner nets
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sursig.views.parasitics import ParasiticsError, render, wiring_f

CASES = Path(__file__).resolve().parent / "cases"


def test_hand_netlist_sums_by_net():
    totals = wiring_f(CASES / "extracted_small.spice")
    # a capacitor between two pieces of one net counts once; one between two nets counts on both
    assert totals["first_p"] == pytest.approx(1.5e-15 + 2e-15 + 0.5e-15)
    assert totals["coupled_p"] == pytest.approx(0.5e-15)
    assert totals["first_n"] == pytest.approx(1e-15)
    assert totals["fold_n"] == pytest.approx(1e-15)
    assert totals["outp"] == totals["outn"] == pytest.approx(2e-15)


def test_missing_net_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("Cw3 fold_p vss 3e-15\n", "")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="no wiring capacitance on fold_p"):
        wiring_f(tmp_path / "ota.spice")


def test_garbled_capacitor_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("Cw6 miller_p vss 1e-15", "Cw6 miller_p vss one")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="'one' is not a number"):
        wiring_f(tmp_path / "ota.spice")


def test_short_capacitor_line_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("Cw6 miller_p vss 1e-15", "Cw6 miller_p 1e-15")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="capacitor line not understood"):
        wiring_f(tmp_path / "ota.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="extracted netlist not found"):
        wiring_f(tmp_path / "absent.spice")


def test_table_marks_nets_the_sizing_does_not_count():
    totals = wiring_f(CASES / "extracted_small.spice")
    text = render(totals, {"first": 300e-15, "fold": None, "coupled": 200e-15, "miller": None, "out": 3e-12}, "tt_27")
    assert re.search(r"^first_p\s+300\s+4\.0$", text, re.MULTILINE)
    assert re.search(r"^fold_p\s+not counted\s+3\.0$", text, re.MULTILINE)
    assert re.search(r"^coupled_n\s+200\s+4\.0$", text, re.MULTILINE)
