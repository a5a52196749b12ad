# ------------------------------------------------------------------------------------------------
# test_study_doc.py  doc/study.rst against the committed tables
# ------------------------------------------------------------------------------------------------
from pathlib import Path

from sursig.gmid import table
from sursig.views import study_plots

ROOT = Path(__file__).resolve().parent.parent
DOC  = (ROOT / "doc" / "study.rst").read_text()


def tables():
    return {(device, corner): table.load(device, corner, ROOT / "data" / "gmid")
            for device in table.DEVICES for corner in table.CORNERS}


def rows_of(doc: str) -> list[list[str]]:
    return [line.split() for line in doc.splitlines() if line.startswith(table.DEVICES)]


def missing_gain_rows(doc: str, characterised: dict) -> list:
    rows = rows_of(doc)
    missing = []
    for device, l_um, gm_id, vgs, gm_ro, _ in study_plots.gain_rows(characterised):
        expected = [device, f"{l_um:g}", f"{gm_id:g}", f"{float(vgs):.3f}", f"{float(gm_ro):.1f}"]
        if not any(row[:5] == expected for row in rows):
            missing.append(expected)
    return missing


def test_gain_rows_match_the_tables():
    assert missing_gain_rows(DOC, tables()) == []


def test_weak_inversion_limits_match_the_tables():
    rows = rows_of(DOC)
    limits = {}
    for device, corner, label, gm_id, _ in study_plots.limit_rows(tables()):
        limits[(device, label, corner)] = f"{gm_id:.1f}"
    for device in table.DEVICES:
        for label, words in (("any VBS", ["any", "on", "grid"]), ("VBS = 0", ["VBS", "=", "0"])):
            expected = [device] + words + [limits[(device, label, corner)] for corner in table.CORNERS]
            assert expected in rows, f"doc/study.rst lacks the row {expected}"


def test_a_changed_figure_is_caught():
    line = next(line for line in DOC.splitlines() if line.split()[:3] == ["nfet_01v8_lvt", "0.5", "10"])
    words = line.split()
    changed = DOC.replace(line, line.replace(words[4], f"{float(words[4]) + 0.1:.1f}"))
    assert missing_gain_rows(changed, tables()) != []
