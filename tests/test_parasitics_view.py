# ------------------------------------------------------------------------------------------------
# test_parasitics_view.py  wiring capacitance of the inner nets
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sursig.views.parasitics import (ParasiticsError, counts_text, read_counts, render, render_resistors,
                                     resistor_counts, resistor_rows, wiring_f)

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


# ---- wiring resistors ----
def test_resistors_count_on_their_net():
    assert resistor_counts(CASES / "extracted_small.spice") == {"first_p": 1}


def test_resistor_between_two_nets_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("Rw0 first_p first_p__a_1_2n3 10",
                                                                 "Rw0 first_p first_n__a_1_2n3 10")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="wiring resistor joins first_n and first_p"):
        resistor_counts(tmp_path / "ota.spice")


def test_garbled_resistor_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("first_p__a_1_2n3 10", "first_p__a_1_2n3 ten")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="'ten' is not a number"):
        resistor_counts(tmp_path / "ota.spice")


def test_netlist_without_resistors_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("Rw0 first_p first_p__a_1_2n3 10\n", "")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(ParasiticsError, match="no wiring resistors"):
        resistor_counts(tmp_path / "ota.spice")


def test_counts_round_trip(tmp_path):
    counts = {"vdd": 30, "vss": 12, "first_p": 3}
    (tmp_path / "counts.csv").write_text(counts_text(counts, "a hand case"))
    assert read_counts(tmp_path / "counts.csv") == counts


@pytest.mark.parametrize("text, message", [
    ("vdd,30\n", "no net,resistors header"),
    ("net,resistors\nvdd,thirty\n", "count line not understood"),
    ("net,resistors\n", "no resistor counts"),
    ("net,resistors\nvdd,30\nvdd,31\n", "net vdd is counted twice"),
])
def test_garbled_counts_fail(tmp_path, text, message):
    (tmp_path / "counts.csv").write_text(text)
    with pytest.raises(ParasiticsError, match=message):
        read_counts(tmp_path / "counts.csv")


def test_missing_counts_fail(tmp_path):
    with pytest.raises(ParasiticsError, match="resistor counts not found"):
        read_counts(tmp_path / "absent.csv")


def test_resistor_rows_show_supplies_inner_nets_largest_others_and_total():
    before = {"vdd": 100, "vss": 50, "first_p": 4, "tail": 9, "inp": 20}
    after  = {"vdd": 10, "vss": 5, "first_p": 4, "tail": 9}
    rows = resistor_rows(before, after, 1)
    assert rows[0] == ["vdd", "100", "10"] and rows[1] == ["vss", "50", "5"]
    assert ["inp", "20", "0"] in rows and not any(row[0] == "tail" for row in rows)
    assert rows[-1] == ["all nets", "183", "28"]
    assert "8. Wiring resistors of the OTA" in render_resistors(before, after, "commit b0211d7")
