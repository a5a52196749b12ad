# ------------------------------------------------------------------------------------------------
# test_layout_primitives.py  size limits and geometry of the layout primitives
# ------------------------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from sursig.cells.devices import Mim
from sursig.layout import rules
from sursig.layout.assemble import (RAIL_VIA_CLEAR, RAIL_VIA_MARGIN, RAIL_VIA_PITCH, TAB_GAP, Assembly, LayoutError,
                                    Terminal, allocate_columns, cap_block, pack_tracks, rail_via_spots)
from sursig.layout.guard import GUARD_CLEARANCE, RING_WIDTH, draw_guard_ring
from sursig.layout.mim import MimParams, draw_mim
from sursig.layout.mos import (END_LENGTH, STRIP_GAP, MosParams, Plan, Row, draw_mos, draw_pair, pair_order,
                               row_spans, strip_straps)
from sursig.layout.route import area, label, spread_cuts, via_stack, wire
from sursig.layout.tap import CONTACT_PITCH, TAP_WIDTH, TapParams, draw_tap

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
DBU  = 0.001


# ================================================================================================
# Helpers
# ================================================================================================

def boxes(cell, layer):
    number, datatype = rules.LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


def region(cell, layer):
    merged = db.Region()
    for box in boxes(cell, layer):
        merged.insert(db.Box(*(round(value / DBU) for value in box)))
    return merged.merged()


def encloses(outer, inner, margin):
    return (outer[0] <= inner[0] - margin + 1e-9 and outer[1] <= inner[1] - margin + 1e-9
            and outer[2] >= inner[2] + margin - 1e-9 and outer[3] >= inner[3] + margin - 1e-9)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def gates(cell):
    """Poly fingers over the diffusion, left to right, cut to the diffusion."""
    diffusion = boxes(cell, "diff")[0]
    fingers = [box for box in boxes(cell, "poly")
               if box[1] <= diffusion[1] and box[3] >= diffusion[3] and box[0] >= diffusion[0]]
    return sorted(fingers)


def all_on_grid(cell):
    for polygon in cell.get_polygons():
        for x, y in polygon.points:
            if not (rules.on_grid(x) and rules.on_grid(y)):
                return False
    return True


def mos_cell(kind=NFET, w=0.5, l=0.15, fingers=4):
    cell = gdstk.Cell("device")
    return cell, draw_mos(cell, MosParams(kind, w, l, fingers))


# ================================================================================================
# Size limits
# ================================================================================================

@pytest.mark.parametrize("kind, w, l, fingers, words", [
    (NFET, 0.415, 0.15,  1, ("nfet_01v8_lvt", "difftap.2")),
    (PFET, 0.415, 0.35,  1, ("pfet_01v8_lvt", "difftap.2")),
    (PFET, 0.42,  0.345, 1, ("pfet_01v8_lvt", "poly.1b")),
    (NFET, 0.42,  0.145, 1, ("nfet_01v8_lvt", "poly.1a")),
    (NFET, 0.0,   0.15,  1, ("nfet_01v8_lvt", "w_um")),
    (NFET, -1.0,  0.15,  1, ("nfet_01v8_lvt", "w_um")),
    (PFET, 1.0,   0.0,   1, ("pfet_01v8_lvt", "l_um")),
    (NFET, 1.0,   -0.2,  1, ("nfet_01v8_lvt", "l_um")),
    (NFET, 1.0,   0.15,  0, ("nfet_01v8_lvt", "finger count")),
    (PFET, 1.0,   0.35, -2, ("pfet_01v8_lvt", "finger count")),
    (NFET, 1.0,   0.15,  1.5, ("nfet_01v8_lvt", "finger count")),
    (NFET, 0.4225, 0.15, 1, ("nfet_01v8_lvt", "x.1b")),
])
def test_bad_size_stops(kind, w, l, fingers, words):
    cell = gdstk.Cell("device")
    with pytest.raises(ValueError) as error:
        draw_mos(cell, MosParams(kind, w, l, fingers))
    for word in words:
        assert word in str(error.value)
    assert not cell.polygons


@pytest.mark.parametrize("kind, w, l", [
    (NFET, 0.42, 0.15),
    (PFET, 0.42, 0.35),
])
def test_sizes_at_the_limit_pass(kind, w, l):
    cell, ports = mos_cell(kind, w, l, 1)
    assert boxes(cell, "diff")
    assert set(ports.straps) == {"d", "g", "s"}


def test_unknown_device_stops():
    with pytest.raises(ValueError, match="nfet_01v8"):
        MosParams("nfet_01v8", 1.0, 0.15, 1)


def test_pair_needs_even_fingers():
    with pytest.raises(ValueError, match="pfet_01v8_lvt.*even"):
        draw_pair("ota_input_pair", MosParams(PFET, 1.0, 0.5, 3))


def test_mim_limit():
    with pytest.raises(ValueError, match="cap_mim_m3_1.*capm.1"):
        MimParams(0.995, 5.0)
    with pytest.raises(ValueError, match="cap_mim_m3_1.*positive"):
        MimParams(0.0, 5.0)
    assert MimParams(1.0, 1.0)


def test_tap_limit():
    with pytest.raises(ValueError, match="substrate tap.*licon"):
        TapParams("ptap", TAP_WIDTH - rules.GRID)
    with pytest.raises(ValueError, match="nwell tap.*positive"):
        TapParams("ntap", -1.0)
    assert TapParams("ntap", TAP_WIDTH)


def test_off_grid_origin_writes_nothing():
    cell = gdstk.Cell("device")
    with pytest.raises(ValueError, match="x.1b"):
        draw_mos(cell, MosParams(NFET, 1.0, 0.15, 2), origin=(0.0025, 0.0))
    assert not cell.polygons


def test_guard_ring_too_small_writes_nothing():
    cell = gdstk.Cell("ring")
    with pytest.raises(ValueError, match="guard ring.*difftap.3"):
        draw_guard_ring(cell, (0.0, 0.0, 2.0, 2.0), clearance=0.1)
    assert not cell.polygons


# ================================================================================================
# Transistor geometry
# ================================================================================================

@pytest.mark.parametrize("kind, w, l, fingers", [
    (NFET, 0.5,  0.15,  4),
    (NFET, 3.0,  1.0,   3),
    (PFET, 1.0,  0.35,  2),
    (PFET, 0.42, 0.355, 5),
])
def test_fingers_follow_the_rules(kind, w, l, fingers):
    cell, ports = mos_cell(kind, w, l, fingers)
    diffusion = boxes(cell, "diff")
    assert len(diffusion) == 1
    diffusion = diffusion[0]
    assert round(diffusion[3] - diffusion[1], 3) == w

    fingers_drawn = gates(cell)
    assert len(fingers_drawn) == fingers
    for finger in fingers_drawn:
        assert round(finger[2] - finger[0], 3) == l
        assert diffusion[1] - finger[1] >= rules.POLY_EXTEND_DIFF - 1e-9
    for left, right in zip(fingers_drawn, fingers_drawn[1:]):
        assert round(right[0] - left[2], 3) == STRIP_GAP
        assert STRIP_GAP >= rules.POLY_SPACE
    assert round(fingers_drawn[0][0] - diffusion[0], 3) == END_LENGTH >= rules.DIFF_EXTEND_POLY
    assert round(diffusion[2] - fingers_drawn[-1][2], 3) == END_LENGTH

    contacts = [box for box in boxes(cell, "licon1") if overlaps(box, diffusion)]
    assert contacts
    for contact in contacts:
        assert round(contact[2] - contact[0], 3) == rules.LICON_SIZE
        assert encloses(diffusion, contact, rules.DIFF_ENCLOSE_LICON)
        gap = min(abs(contact[0] - finger[2]) if contact[0] >= finger[2] else abs(finger[0] - contact[2])
                  for finger in fingers_drawn)
        assert gap >= rules.LICON_GATE_SPACE - 1e-9

    assert all_on_grid(cell)


def test_straps_stack_drain_above_and_source_below():
    cell, ports = mos_cell(NFET, 0.5, 0.15, 4)
    diffusion = ports.diffusion
    source, drain, gate = ports.straps["s"], ports.straps["d"], ports.straps["g"]
    assert source[3] <= diffusion[1]
    assert drain[1] >= diffusion[3]
    assert gate[1] - drain[3] >= rules.MET1_SPACE - 1e-9
    for strap in (source, drain, gate):
        assert (strap[0], strap[2]) == (diffusion[0], diffusion[2])
    assert len({source[1], drain[1], gate[1]}) == 3
    assert encloses(ports.bbox, diffusion, 0.0)


def test_strapped_sources_carry_met1_along_each_strip():
    plain, _ = mos_cell(NFET, 3.0, 0.5, 4)
    cell  = gdstk.Cell("strapped")
    ports = draw_mos(cell, MosParams(NFET, 3.0, 0.5, 4), strap_sources=True)
    source, drain, diffusion = ports.straps["s"], ports.straps["d"], ports.diffusion
    added = [box for box in boxes(cell, "met1") if box not in boxes(plain, "met1")]
    assert len(added) == 3
    for strip in added:
        assert strip[1] == source[1]
        assert drain[1] - strip[3] >= rules.MET1_SPACE - 1e-9
        cuts = [cut for cut in boxes(cell, "mcon") if encloses(strip, cut, rules.MET1_ENCLOSE_MCON)
                and cut[1] >= diffusion[1]]
        assert len(cuts) >= 5
        for cut in cuts:
            assert cut[3] <= strip[3] - rules.MET1_ENCLOSE_MCON_END + 1e-9
    ys = sorted({cut[1] for cut in boxes(cell, "mcon") if encloses(added[0], cut, 0.0)})
    assert min(b - a for a, b in zip(ys, ys[1:])) >= rules.MCON_SIZE + rules.MCON_SPACE - 1e-9
    for piece in region(cell, "met1").each():
        assert piece.area() * DBU * DBU >= rules.MET1_AREA - 1e-9


def test_strapped_drains_carry_met1_along_each_strip():
    plain, _ = mos_cell(NFET, 3.0, 0.5, 4)
    cell  = gdstk.Cell("strapped")
    ports = draw_mos(cell, MosParams(NFET, 3.0, 0.5, 4), strap_drains=True)
    source, drain, diffusion = ports.straps["s"], ports.straps["d"], ports.diffusion
    added = [box for box in boxes(cell, "met1") if box not in boxes(plain, "met1")]
    assert len(added) == 2
    for strip in added:
        assert strip[3] == drain[3]
        assert strip[1] - source[3] >= rules.MET1_SPACE - 1e-9
        cuts = [cut for cut in boxes(cell, "mcon") if encloses(strip, cut, rules.MET1_ENCLOSE_MCON)
                and cut[3] <= diffusion[3]]
        assert len(cuts) >= 5
    for piece in region(cell, "met1").each():
        assert piece.area() * DBU * DBU >= rules.MET1_AREA - 1e-9


@pytest.mark.parametrize("space", [0.0, 0.6])
def test_gate_space_moves_the_gate_strap_from_the_drain_strap(space):
    ports = draw_mos(gdstk.Cell("quiet"), MosParams(NFET, 1.825, 1.0, 4), gate_space=space)
    gap = ports.straps["g"][1] - ports.straps["d"][3]
    assert gap == pytest.approx(rules.MET1_SPACE + space, abs=0.006)


def test_only_the_row_beside_the_diffusion_is_strapped():
    params = MosParams(NFET, 1.0, 0.15, 2)
    plan = Plan(params, above=[Row("a", False, (0, 2)), Row("b", False, (1,))], below=[])
    spans = row_spans(plan, plan.above, True, True)
    with pytest.raises(ValueError, match="next to the diffusion"):
        strip_straps(plan, spans, plan.above[1])


def test_device_uses_only_li1_and_met1():
    cell, _ = mos_cell(PFET, 1.0, 0.35, 4)
    for layer in ("via", "met2", "via2", "met3", "via3", "met4", "capm"):
        assert not boxes(cell, layer), layer


def test_every_metal_piece_meets_its_area():
    cell, _ = mos_cell(NFET, 0.42, 0.15, 1)
    for layer in ("li1", "met1"):
        for piece in region(cell, layer).each():
            assert piece.area() * DBU * DBU >= rules.METAL_AREA[layer] - 1e-9, layer


def test_gate_contact_clears_the_diffusion_and_implant():
    cell, ports = mos_cell(PFET, 0.42, 0.35, 1)
    diffusion = ports.diffusion
    implant   = boxes(cell, "psdm")[0]
    for contact in boxes(cell, "licon1"):
        if contact[1] > diffusion[3]:
            assert contact[1] - diffusion[3] >= rules.POLY_LICON_DIFF_SPACE - 1e-9
            assert contact[1] - implant[3] >= rules.POLY_LICON_PSDM_SPACE - 1e-9
            npc = [box for box in boxes(cell, "npc") if encloses(box, contact, rules.NPC_ENCLOSE_POLY_LICON)]
            assert npc and npc[0][1] - diffusion[3] >= rules.NPC_GATE_SPACE - 1e-9


def test_pfet_sits_in_its_own_nwell():
    cell, ports = mos_cell(PFET, 1.0, 0.35, 2)
    nwell = boxes(cell, "nwell")
    lvtn  = boxes(cell, "lvtn")[0]
    assert nwell == [ports.nwell]
    assert encloses(ports.nwell, ports.diffusion, rules.NWELL_ENCLOSE_PDIFF)
    assert encloses(ports.nwell, lvtn, rules.NWELL_ENCLOSE_LVTN)
    assert encloses(lvtn, ports.diffusion, rules.LVTN_ENCLOSE_GATE)
    assert encloses(boxes(cell, "psdm")[0], ports.diffusion, rules.IMPLANT_ENCLOSE_DIFF)
    assert not boxes(cell, "nsdm")


def test_nfet_has_no_nwell():
    cell, ports = mos_cell(NFET, 1.0, 0.15, 2)
    assert ports.nwell is None and not boxes(cell, "nwell")
    assert encloses(boxes(cell, "nsdm")[0], ports.diffusion, rules.IMPLANT_ENCLOSE_DIFF)


# ================================================================================================
# Differential pair
# ================================================================================================

def test_pair_order_is_common_centroid():
    assert pair_order(2) == "ABBA"
    assert pair_order(4) == "ABBAABBA"
    pair = draw_pair("ota_input_pair", MosParams(PFET, 1.0, 0.5, 4))
    assert pair.cell.name == "ota_input_pair"
    fingers = gates(pair.cell)
    centres = {side: [(f[0] + f[2]) / 2 for f, s in zip(fingers, pair.order) if s == side] for side in "AB"}
    assert len(centres["A"]) == len(centres["B"]) == 4
    assert sum(centres["A"]) / 4 == pytest.approx(sum(centres["B"]) / 4)


def test_pair_straps_are_five_met1_rows():
    pair = draw_pair("ota_input_pair", MosParams(NFET, 0.42, 0.15, 2))
    assert set(pair.straps) == {"gate_a", "gate_b", "drain_a", "drain_b", "source"}
    rows = sorted(pair.straps.values(), key=lambda strap: strap[1])
    assert [name for name, strap in sorted(pair.straps.items(), key=lambda item: item[1][1])] == \
        ["gate_b", "source", "drain_a", "drain_b", "gate_a"]
    for lower, upper in zip(rows, rows[1:]):
        assert upper[1] - lower[3] >= rules.MET1_SPACE - 1e-9
    assert pair.met2_crossings is False
    for layer in ("via", "met2", "met3"):
        assert not boxes(pair.cell, layer)


def test_pair_drains_alternate_and_source_is_shared():
    pair = draw_pair("ota_input_pair", MosParams(NFET, 0.42, 0.15, 2))
    cell = pair.cell
    cuts = boxes(cell, "mcon")

    def strips_on(strap):
        return sorted({cut[0] for cut in cuts if encloses(strap, cut, 0.0)})

    fingers = gates(cell)
    pitch   = fingers[1][0] - fingers[0][0]
    first   = fingers[0][0] - END_LENGTH + rules.DIFF_ENCLOSE_LICON_END
    index   = {x: round((x - first) / pitch) for x in strips_on(pair.straps["source"])
               + strips_on(pair.straps["drain_a"]) + strips_on(pair.straps["drain_b"])}
    assert [index[x] for x in strips_on(pair.straps["source"])] == [1, 3]
    assert [index[x] for x in strips_on(pair.straps["drain_a"])] == [0, 4]
    assert [index[x] for x in strips_on(pair.straps["drain_b"])] == [2]


# ================================================================================================
# Taps and guard ring
# ================================================================================================

def test_nwell_tap_is_in_a_legal_nwell():
    cell  = gdstk.Cell("tap")
    ports = draw_tap(cell, TapParams("ntap", 2.0))
    nwell = boxes(cell, "nwell")[0]
    assert encloses(nwell, ports.tap, rules.NWELL_ENCLOSE_NTAP)
    assert min(nwell[2] - nwell[0], nwell[3] - nwell[1]) >= rules.NWELL_WIDTH - 1e-9
    assert encloses(boxes(cell, "nsdm")[0], ports.tap, rules.IMPLANT_ENCLOSE_DIFF)
    assert boxes(cell, "licon1") and boxes(cell, "mcon")
    assert encloses(ports.tap, ports.strap, 0.0)


def test_substrate_tap_runs_vertically():
    cell  = gdstk.Cell("tap")
    ports = draw_tap(cell, TapParams("ptap", 3.0, vertical=True))
    assert round(ports.tap[3] - ports.tap[1], 3) == 3.0
    assert round(ports.tap[2] - ports.tap[0], 3) == TAP_WIDTH
    assert ports.strap[3] - ports.strap[1] > ports.strap[2] - ports.strap[0]
    assert not boxes(cell, "nwell")
    contacts = boxes(cell, "licon1")
    assert len(contacts) == 2
    assert contacts == boxes(cell, "mcon")
    for contact in contacts:
        assert encloses(ports.tap, contact, rules.TAP_ENCLOSE_LICON_END)


@pytest.mark.parametrize("extra, count", [(0.0, 3), (rules.GRID, 4)])
def test_long_tap_contacts_stay_within_their_pitch(extra, count):
    length = round(2 * CONTACT_PITCH + rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON_END + extra, 3)
    cell   = gdstk.Cell("tap")
    ports  = draw_tap(cell, TapParams("ptap", length))
    contacts = boxes(cell, "licon1")
    assert len(contacts) == count
    assert contacts == boxes(cell, "mcon")
    assert contacts[0][0] == pytest.approx(ports.tap[0] + rules.TAP_ENCLOSE_LICON_END)
    assert contacts[-1][2] == pytest.approx(ports.tap[2] - rules.TAP_ENCLOSE_LICON_END)
    assert all(right[0] - left[0] <= CONTACT_PITCH + 1e-9 for left, right in zip(contacts, contacts[1:]))
    pads = boxes(cell, "li1")
    assert len(pads) == count and all(area(pad) >= rules.LI_AREA - 1e-9 for pad in pads)


@pytest.mark.parametrize("span, count", [(0.17, 1), (0.165, 0), (1.17, 2), (1.175, 3)])
def test_spread_cuts_at_their_limits(span, count):
    cell = gdstk.Cell("cuts")
    cuts = spread_cuts(cell, "licon1", (0.0, 0.0, span, 0.1), 0.17, 1.0, 0.0)
    assert len(cuts) == count
    assert all(round(cut[2] - cut[0], 3) == 0.17 for cut in cuts)
    assert all(right[0] - left[0] <= 1.0 + 1e-9 for left, right in zip(cuts, cuts[1:]))


def test_guard_ring_is_closed_around_its_content():
    inner = (0.0, 0.0, 4.0, 3.0)
    cell  = gdstk.Cell("ring")
    ring  = draw_guard_ring(cell, inner)
    for layer in ("tap", "psdm", "li1", "met1"):
        merged = region(cell, layer)
        assert merged.count() == 1, layer
        assert merged.holes().count() == 1, layer
    hole = region(cell, "tap").holes().bbox()
    assert hole.left * DBU == pytest.approx(inner[0] - GUARD_CLEARANCE)
    assert hole.top * DBU == pytest.approx(inner[3] + GUARD_CLEARANCE)
    assert round(ring.tap[2] - ring.tap[0], 3) == round(inner[2] - inner[0] + 2 * (GUARD_CLEARANCE + RING_WIDTH), 3)
    contacts = boxes(cell, "licon1")
    assert len(contacts) > 10
    assert len(ring.straps) == 4 and all(strap in boxes(cell, "met1") for strap in ring.straps)


# ================================================================================================
# MiM capacitor
# ================================================================================================

def test_mim_plates_and_vias():
    cell  = gdstk.Cell("mim")
    ports = draw_mim(cell, MimParams(10.0, 10.0))
    capm  = boxes(cell, "capm")[0]
    assert capm == ports.capm
    assert round(capm[2] - capm[0], 3) == 10.0
    assert encloses(ports.bottom, capm, rules.MET3_ENCLOSE_CAPM)
    vias = boxes(cell, "via3")
    assert len(vias) == 24 * 24
    for via in vias:
        assert round(via[2] - via[0], 3) == rules.VIA3_SIZE
        assert encloses(capm, via, rules.CAPM_ENCLOSE_VIA3)
        assert encloses(ports.top, via, rules.MET4_ENCLOSE_VIA3)
    xs = sorted({via[0] for via in vias})
    assert round(xs[1] - xs[0] - rules.VIA3_SIZE, 3) == rules.VIA3_SPACE


def test_capacitor_landings_clear_the_capm():
    block = cap_block(Assembly("cap"), Mim("c1", "top_net", "bottom_net", 12.0, 10.0), mirrored=False)
    capm  = boxes(block.cell, "capm")[0]
    (bottom_net, bottom, bottom_layer), (top_net, top, top_layer) = block.terminals
    assert (bottom_net, bottom_layer, top_net, top_layer) == ("bottom_net", "met3", "top_net", "met4")
    for landing in (bottom, top):
        assert landing[1] - capm[3] >= rules.CAPM_MET3_SPACE + 0.2
        assert encloses(block.bbox, landing, 0.0)
    assert top[0] - bottom[2] >= TAB_GAP
    mirrored = cap_block(Assembly("cap"), Mim("c1", "top_net", "bottom_net", 12.0, 10.0), mirrored=True)
    assert mirrored.terminals[0][1][0] > mirrored.terminals[1][1][2]


def test_capacitor_too_narrow_for_two_landings_stops():
    with pytest.raises(LayoutError, match="too narrow"):
        cap_block(Assembly("cap"), Mim("c1", "t", "b", 1.5, 10.0), mirrored=False)


# ================================================================================================
# Channel
# ================================================================================================

def test_trunks_apart_share_a_track_and_overlapping_trunks_keep_their_order():
    spans  = {"left_a": (0.0, 10.0), "right_a": (30.0, 40.0), "left_b": (5.0, 12.0), "across": (0.0, 40.0)}
    tracks = pack_tracks(["vss", "left_a", "right_a", "left_b", "across", "vdd"], spans, ("vdd", "vss"))
    assert tracks["vss"] == 0
    assert tracks["left_a"] == tracks["right_a"] == 1
    assert tracks["left_b"] == 2
    assert tracks["across"] == 3
    assert tracks["vdd"] == 4


def test_a_blocked_terminal_takes_its_column_first():
    landing = Terminal("plate", (0.0, 0.0, 1.2, 0.3), "cap", layer="met3")
    strap   = Terminal("gate", (0.0, 2.0, 1.3, 2.3), "switch")
    columns = allocate_columns([landing, strap], {"plate": 10.0, "gate": 11.0}, {"plate": 0.6, "gate": 0.65})
    placed  = {column.terminal.net: column.x for column in columns}
    assert placed == {"gate": 0.65, "plate": 0.05}


def test_no_free_column_stops():
    first  = Terminal("plate", (0.0, 0.0, 0.6, 0.3), "cap", layer="met3")
    second = Terminal("gate", (0.0, 2.0, 0.7, 2.3), "switch", layer="met3")
    with pytest.raises(LayoutError, match="no free column"):
        allocate_columns([first, second], {"plate": 10.0, "gate": 11.0}, {"plate": 0.3, "gate": 0.35})


# ================================================================================================
# Supply
# ================================================================================================

@pytest.mark.parametrize("extra, count", [(0.0, 2), (rules.GRID, 3)])
def test_rail_vias_stay_within_their_pitch(extra, count):
    length = round(RAIL_VIA_PITCH + 2 * RAIL_VIA_MARGIN + extra, 3)
    spots  = rail_via_spots((0.0, 0.0, length, 0.29), [])
    assert len(spots) == count
    assert spots[0] == pytest.approx(RAIL_VIA_MARGIN) and spots[-1] == pytest.approx(length - RAIL_VIA_MARGIN)


def test_short_strap_gets_one_rail_via_at_its_middle():
    assert rail_via_spots((1.0, 0.0, 1.6, 0.29), []) == [1.3]


@pytest.mark.parametrize("column", [0.4, 0.45])
def test_rail_via_moves_clear_of_a_crossing_column(column):
    spots = rail_via_spots((0.0, 0.0, 2.0, 0.29), [column])
    assert spots == [round(column + RAIL_VIA_CLEAR, 3), 1.6] if column + RAIL_VIA_CLEAR < 1.6 else [1.6]
    assert all(abs(spot - column) >= RAIL_VIA_CLEAR - 1e-9 for spot in spots)


def test_rail_via_with_columns_all_along_stops():
    with pytest.raises(LayoutError, match="no spot for a rail via"):
        rail_via_spots((0.0, 0.0, 2.0, 0.29), [0.4, 1.0, 1.6])


# ================================================================================================
# Routing
# ================================================================================================

@pytest.mark.parametrize("lower, upper", [("li1", "met1"), ("met1", "met2"), ("met1", "met4"), ("li1", "met4")])
@pytest.mark.parametrize("along", ["x", "y"])
def test_via_stack_pads_are_legal(lower, upper, along):
    cell  = gdstk.Cell("stack")
    stack = via_stack(cell, lower, upper, 1.0, 1.0, along=along)
    order = list(rules.METALS)
    assert list(stack.pads) == order[order.index(lower):order.index(upper) + 1]
    for cut in rules.CUTS[order.index(lower):order.index(upper)]:
        placed = boxes(cell, cut.layer)
        assert len(placed) == 1
        via = placed[0]
        assert round(via[2] - via[0], 3) == cut.size
        for metal, around, end in ((cut.below, cut.below_all, cut.below_end), (cut.above, cut.above_all, cut.above_end)):
            pad = stack.pads[metal]
            assert encloses(pad, via, around)
            reach = (min(via[0] - pad[0], pad[2] - via[2]), min(via[1] - pad[1], pad[3] - via[3]))
            assert max(reach) >= end - 1e-9
    for metal, pad in stack.pads.items():
        assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= rules.METAL_AREA[metal] - 1e-9, metal
    assert all_on_grid(cell)


def test_via_stack_goes_upward_between_metals():
    cell = gdstk.Cell("stack")
    with pytest.raises(ValueError, match="upward"):
        via_stack(cell, "met3", "met1", 0.0, 0.0)
    with pytest.raises(ValueError, match="poly"):
        via_stack(cell, "poly", "met1", 0.0, 0.0)
    assert not cell.polygons


def test_wire_is_straight_wide_enough_and_large_enough():
    cell = gdstk.Cell("wire")
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        wire(cell, "met1", (0.0, 0.0), (1.0, 1.0), 0.2)
    with pytest.raises(ValueError, match="met3.*0.3"):
        wire(cell, "met3", (0.0, 0.0), (1.0, 0.0), 0.2)
    short = wire(cell, "met1", (0.0, 0.0), (0.2, 0.0), 0.14)
    assert (short[2] - short[0]) * (short[3] - short[1]) >= rules.MET1_AREA - 1e-9
    assert short[1] == -0.07 and short[3] == 0.07


def test_label_goes_on_the_text_purpose():
    cell = gdstk.Cell("label")
    label(cell, "met2", "vout", 1.0, 2.0)
    text = cell.labels[0]
    assert (text.layer, text.texttype, text.text) == (69, 5, "vout")
    with pytest.raises(ValueError, match="capm"):
        label(cell, "capm", "top", 0.0, 0.0)


# ================================================================================================
# Rule values against the kit's decks
# ================================================================================================

KLAYOUT_RULES = {
    "nwell.1": rules.NWELL_WIDTH,           "nwell.2a": rules.NWELL_SPACE,
    "lvtn.1a": rules.LVTN_WIDTH,            "lvtn.2": rules.LVTN_SPACE,
    "difftap.1_a": rules.DIFF_WIDTH,        "difftap.3": rules.DIFF_SPACE,
    "poly.1a": rules.POLY_WIDTH,            "poly.2": rules.POLY_SPACE,
    "npc.1": rules.NPC_WIDTH,               "npc.2": rules.NPC_SPACE,
    "nsdm.1": rules.IMPLANT_SPACE,          "nsdm.2": rules.IMPLANT_WIDTH,
    "licon.2": rules.LICON_SPACE,           "licon.3": rules.LICON_SIZE,
    "licon.4": rules.NPC_DIFF_LICON_SPACE,
    "li.1": rules.LI_WIDTH,                 "li.3": rules.LI_SPACE,
    "li.5": rules.LI_ENCLOSE_LICON_END,     "li.6": rules.LI_AREA,
    "ct.1_a": rules.MCON_SIZE,              "ct.2": rules.MCON_SPACE,
    "m1.1": rules.MET1_WIDTH,               "m1.2": rules.MET1_SPACE,
    "791_m1.4": rules.MET1_ENCLOSE_MCON,    "m1.5": rules.MET1_ENCLOSE_MCON_END,
    "m1.6": rules.MET1_AREA,
    "via.1a_a": rules.VIA_SIZE,             "via.2": rules.VIA_SPACE,
    "via.4a": rules.MET1_ENCLOSE_VIA,       "via.5a": rules.MET1_ENCLOSE_VIA_END,
    "m2.1": rules.MET2_WIDTH,               "m2.2": rules.MET2_SPACE,
    "m2.4": rules.MET2_ENCLOSE_VIA,         "m2.5": rules.MET2_ENCLOSE_VIA_END,
    "m2.6": rules.MET2_AREA,
    "via2.1a_a": rules.VIA2_SIZE,           "via2.2": rules.VIA2_SPACE,
    "via2.4": rules.MET2_ENCLOSE_VIA2,      "via2.5": rules.MET2_ENCLOSE_VIA2_END,
    "m3.1": rules.MET3_WIDTH,               "m3.2": rules.MET3_SPACE,
    "m3.4": rules.MET3_ENCLOSE_VIA2,        "m3.6": rules.MET3_AREA,
    "via3.1_a": rules.VIA3_SIZE,            "via3.2": rules.VIA3_SPACE,
    "via3.4": rules.MET3_ENCLOSE_VIA3,      "via3.5": rules.MET3_ENCLOSE_VIA3_END,
    "m4.1": rules.MET4_WIDTH,               "m4.2": rules.MET4_SPACE,
    "m4.3": rules.MET4_ENCLOSE_VIA3,        "m4.4a": rules.MET4_AREA,
    "capm.1": rules.CAPM_WIDTH,             "capm.2a": rules.CAPM_SPACE,
    "capm.2b_a": rules.BOTTOM_PLATE_SPACE,  "capm.3": rules.MET3_ENCLOSE_CAPM,
    "capm.4": rules.CAPM_ENCLOSE_VIA3,      "capm.5": rules.CAPM_VIA3_SPACE,
}

# Magic's names, with its value in nm (nm2 for an area).
MAGIC_RULES = {
    "diff/tap.2": rules.CHANNEL_WIDTH,      "poly.1b": rules.PFET_LVT_LENGTH,
    "poly.4": rules.POLY_DIFF_SPACE,        "poly.5": rules.POLY_TAP_SPACE,
    "poly.7": rules.DIFF_EXTEND_POLY,       "poly.8": rules.POLY_EXTEND_DIFF,
    "diff/tap.8": rules.NWELL_ENCLOSE_PDIFF, "diff/tap.9": rules.NDIFF_NWELL_SPACE,
    "diff/tap.10": rules.NWELL_ENCLOSE_NTAP, "diff/tap.11": rules.PTAP_NWELL_SPACE,
    "licon.5a": rules.DIFF_ENCLOSE_LICON,   "licon.5c": rules.DIFF_ENCLOSE_LICON_END,
    "licon.7": rules.TAP_ENCLOSE_LICON_END, "licon.8": rules.POLY_ENCLOSE_LICON,
    "licon.8a": rules.POLY_ENCLOSE_LICON_END, "licon.11": rules.LICON_GATE_SPACE,
    "licon.14": rules.POLY_LICON_DIFF_SPACE,
    "licon.9 + psdm.5a": rules.POLY_LICON_PSDM_SPACE + rules.IMPLANT_ENCLOSE_DIFF,
    "capm.11": rules.CAPM_MET3_SPACE,
    "met4.4a": rules.MET4_AREA,
}


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's decks cannot be read"
    path = Path(root, "sky130A", "libs.tech", *parts)
    assert path.is_file(), f"the kit has no {path.name}"
    return path


def test_rules_match_the_klayout_deck():
    text = kit_file("klayout", "drc", "sky130A_mr.drc").read_text()
    for rule, value in KLAYOUT_RULES.items():
        found = re.search(r'output\("' + re.escape(rule) + r'",\s*"[^"]*:\s*([\d.]+)um', text)
        assert found, rule
        assert float(found[1]) == pytest.approx(value), rule


def test_rules_match_magic():
    text  = kit_file("magic", "sky130A.tech").read_text().replace("\\\n", " ")
    lines = text.split("\n")
    for rule, value in MAGIC_RULES.items():
        line = next(line for line in lines if re.search(r'\(' + re.escape(rule) + r'\)"', line))
        numbers = [int(word) for word in line.split('"')[0].split() if word.isdigit()]
        scale = 1e6 if line.split()[0] == "area" else 1e3
        assert numbers[0] / scale == pytest.approx(value), rule


def test_layers_match_the_kit():
    text = kit_file("klayout", "tech", "sky130A.lyp").read_text()
    names = {"licon1": "licon1", "li1": "li1"}
    for layer, (number, datatype) in rules.LAYERS.items():
        assert f"<name>{names.get(layer, layer)}.drawing - {number}/{datatype}</name>" in text, layer
    for layer, (number, texttype) in rules.LABELS.items():
        assert f"<name>{layer}.label - {number}/{texttype}</name>" in text, layer
