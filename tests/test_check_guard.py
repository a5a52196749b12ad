# ------------------------------------------------------------------------------------------------
# test_check_guard.py  guard-ring closure check on drawn cases
# ------------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sursig.checks import guard


# ================================================================================================
# Drawing
# ================================================================================================

DBU   = 0.001
TAP   = (65, 44)
PSDM  = (94, 20)
POLY  = (66, 20)
DIFF  = (65, 20)
NWELL = (64, 20)

PAIR_ORIGIN  = (10.0, 10.0)
RING_WIDTH   = 0.5
PSDM_ENCLOSE = 0.125

AROUND_PAIR   = (  8.0,   8.0,  17.0,  14.0)
AROUND_FIRST  = (  9.5,   9.5,  12.0,  11.5)
AROUND_SECOND = ( 12.5,   9.5,  15.5,  11.5)
DECOY_BELOW   = (-20.0, -20.0, -15.0, -15.0)
DECOY_ABOVE   = ( 40.0,  40.0,  45.0,  45.0)


def units(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(units(x1), units(y1), units(x2), units(y2))


def ring_region(inner, width, gap):
    x1, y1, x2, y2 = inner
    region = db.Region(box(x1 - width, y1 - width, x2 + width, y2 + width)) - db.Region(box(*inner))
    if gap:
        middle = (x1 + x2) / 2
        region -= db.Region(box(middle, y1 - width - 1.0, middle + gap, y1 + 1.0))
    return region


class Drawing:
    def __init__(self):
        self.layout     = db.Layout()
        self.layout.dbu = DBU
        self.top        = self.layout.create_cell("top")

    def shapes(self, cell, layer):
        return cell.shapes(self.layout.layer(*layer))

    def pair(self, name="pair", gates=True):
        cell = self.layout.create_cell(name)
        self.shapes(cell, NWELL).insert(box(-1.0, -1.0, 6.0, 2.0))
        for x in (0.0, 3.0):
            self.shapes(cell, DIFF).insert(box(x, 0.0, x + 2.0, 1.0))
            if gates:
                self.shapes(cell, POLY).insert(box(x + 0.9, -0.2, x + 1.1, 1.2))
        return cell

    def place(self, cell, origin=PAIR_ORIGIN):
        displacement = db.Vector(units(origin[0]), units(origin[1]))
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(displacement)))

    def ring(self, inner, gap=0.0, gap_layer="tap", cell=None):
        x1, y1, x2, y2 = inner
        enclose        = PSDM_ENCLOSE
        implant        = (x1 + enclose, y1 + enclose, x2 - enclose, y2 - enclose)
        tap            = ring_region(inner, RING_WIDTH, gap if gap_layer == "tap" else 0.0)
        psdm           = ring_region(implant, RING_WIDTH + 2 * enclose,
                                     gap if gap_layer == "psdm" else 0.0)

        cell = self.top if cell is None else cell
        self.shapes(cell, TAP).insert(tap)
        self.shapes(cell, PSDM).insert(psdm)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def guarded_pair(tmp_path, rings=(AROUND_PAIR,), **ring_options):
    drawing = Drawing()
    drawing.place(drawing.pair())
    for inner in rings:
        drawing.ring(inner, **ring_options)
    return drawing.write(tmp_path / "case.gds")


def check(capsys, path, top="top", guarded=("pair",)):
    argv = [str(path), "--top", top]
    for name in guarded:
        argv += ["--guarded", name]
    status = guard.main(argv)
    lines  = capsys.readouterr().out.splitlines()
    return status, lines


# ================================================================================================
# Closed rings
# ================================================================================================

def test_closed_ring_passes(tmp_path, capsys):
    status, lines = check(capsys, guarded_pair(tmp_path))
    assert status == 0
    assert lines == ["guard pair: closed, 2 of 2 gates inside", "check-guard PASS"]


@pytest.mark.parametrize("decoy", [DECOY_BELOW, DECOY_ABOVE])
@pytest.mark.parametrize("decoy_first", [True, False])
def test_one_of_two_rings_encloses_the_pair(tmp_path, capsys, decoy, decoy_first):
    rings = (decoy, AROUND_PAIR) if decoy_first else (AROUND_PAIR, decoy)
    status, lines = check(capsys, guarded_pair(tmp_path, rings=rings))
    assert status == 0
    assert lines[-1] == "check-guard PASS"


def test_every_instance_in_its_own_ring_passes(tmp_path, capsys):
    drawing = Drawing()
    pair    = drawing.pair()
    drawing.place(pair)
    drawing.place(pair, origin=(40.0, 10.0))
    drawing.ring(AROUND_PAIR)
    drawing.ring((38.0, 8.0, 47.0, 14.0))
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"))
    assert status == 0
    assert lines[0] == "guard pair: closed, 4 of 4 gates inside"


def test_ring_cell_around_a_rotated_pair_passes(tmp_path, capsys):
    drawing = Drawing()
    pair    = drawing.pair()
    drawing.top.insert(db.CellInstArray(pair.cell_index(),
                                        db.Trans(1, False, db.Vector(units(13.0), units(8.5)))))
    ring = drawing.layout.create_cell("ring")
    drawing.ring(AROUND_PAIR, cell=ring)
    drawing.place(ring, origin=(0.0, 0.0))
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"))
    assert status == 0
    assert lines[0] == "guard pair: closed, 2 of 2 gates inside"


# ================================================================================================
# Open rings
# ================================================================================================

@pytest.mark.parametrize("gap_layer", ["tap", "psdm"])
def test_one_grid_step_gap_fails(tmp_path, capsys, gap_layer):
    status, lines = check(capsys, guarded_pair(tmp_path, gap=0.005, gap_layer=gap_layer))
    assert status == 1
    assert "open, no piece of p+ tap" in lines[0]
    assert lines[-1] == "check-guard FAIL"


@pytest.mark.parametrize("inner, missed", [(AROUND_FIRST,  "(14.000, 10.500)"),
                                           (AROUND_SECOND, "(11.000, 10.500)")])
def test_ring_around_one_device_fails(tmp_path, capsys, inner, missed):
    status, lines = check(capsys, guarded_pair(tmp_path, rings=(inner,)))
    assert status == 1
    assert lines[0] == f"guard pair: open, 1 of 2 gates outside every hole, at {missed} um"
    assert lines[-1] == "check-guard FAIL"


def test_ring_closed_at_a_corner_point_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.place(drawing.pair())
    tap = drawing.shapes(drawing.top, TAP)
    tap.insert(box(7.5,  7.5,  17.0, 8.0))
    tap.insert(box(7.5,  8.0,  8.0,  14.5))
    tap.insert(box(8.0,  14.0, 17.5, 14.5))
    tap.insert(box(17.0, 8.0,  17.5, 14.0))
    drawing.shapes(drawing.top, PSDM).insert(box(7.0, 7.0, 18.0, 15.0))
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"))
    assert status == 1
    assert "open, no piece of p+ tap" in lines[0]


def test_devices_split_over_two_holes_fail(tmp_path, capsys):
    status, lines = check(capsys, guarded_pair(tmp_path, rings=(AROUND_FIRST, AROUND_SECOND)))
    assert status == 1
    assert "do not share one hole" in lines[0]


def test_second_instance_outside_the_ring_fails(tmp_path, capsys):
    drawing = Drawing()
    pair    = drawing.pair()
    drawing.place(pair)
    drawing.place(pair, origin=(40.0, 10.0))
    drawing.ring(AROUND_PAIR)
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"))
    assert status == 1
    assert lines[0].startswith("guard pair: open, 2 of 4 gates outside every hole")


# ================================================================================================
# Checks that cannot run
# ================================================================================================

@pytest.mark.parametrize("layer", ["tap", "psdm", "poly", "diff"])
def test_missing_layer_fails(tmp_path, capsys, layer):
    drawing = Drawing()
    drawing.place(drawing.pair())
    drawing.ring(AROUND_PAIR)
    drawing.layout.delete_layer(drawing.layout.find_layer(db.LayerInfo(*guard.LAYERS[layer])))
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"))
    assert status == 1
    assert lines[0].startswith("check-guard: no shapes under top on " + guard.layer_text(layer))
    assert lines[-1] == "check-guard FAIL"


def test_missing_top_cell_fails(tmp_path, capsys):
    status, lines = check(capsys, guarded_pair(tmp_path), top="ota")
    assert status == 1
    assert lines[0].startswith("check-guard: top cell ota not in")


def test_missing_guarded_cell_fails(tmp_path, capsys):
    status, lines = check(capsys, guarded_pair(tmp_path), guarded=("pair", "comparator"))
    assert status == 1
    assert lines[:2] == ["guard pair: closed, 2 of 2 gates inside",
                         "guard comparator: cell not in the layout"]


def test_guarded_cell_not_instantiated_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.place(drawing.pair())
    drawing.pair(name="spare")
    drawing.ring(AROUND_PAIR)
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"), guarded=("spare",))
    assert status == 1
    assert lines[0] == "guard spare: not instantiated under top"


def test_guarded_cell_without_gate_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.place(drawing.pair())
    drawing.place(drawing.pair(name="bare", gates=False), origin=(11.0, 12.0))
    drawing.ring(AROUND_PAIR)
    status, lines = check(capsys, drawing.write(tmp_path / "case.gds"), guarded=("bare",))
    assert status == 1
    assert lines[0].startswith("guard bare: no gate")


def test_missing_file_fails(tmp_path, capsys):
    status, lines = check(capsys, tmp_path / "absent.gds")
    assert status == 1
    assert lines[0].startswith("check-guard: GDS file") and lines[0].endswith("not found")


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    path = Path(guarded_pair(tmp_path))
    if damage == "noise":
        path.write_bytes(b"not a stream file " * 64)
    else:
        path.write_bytes(path.read_bytes()[:-40])
    status, lines = check(capsys, path)
    assert status == 1
    assert "is unreadable" in lines[0]
    assert lines[-1] == "check-guard FAIL"


# ================================================================================================
# Command line
# ================================================================================================

@pytest.mark.parametrize("rings, status", [((AROUND_PAIR,), 0), ((AROUND_FIRST,), 1)])
def test_module_exit_status(tmp_path, rings, status):
    path   = guarded_pair(tmp_path, rings=rings)
    result = subprocess.run([sys.executable, "-m", "sursig.checks.guard", path,
                             "--top", "top", "--guarded", "pair"],
                            cwd=Path(__file__).resolve().parents[1],
                            capture_output=True, text=True, timeout=60)
    verdict = "check-guard PASS" if status == 0 else "check-guard FAIL"
    assert result.returncode == status
    assert result.stdout.splitlines()[-1] == verdict
