# ------------------------------------------------------------------------------------------------
# test_netlist_geometry.py  drawn diffusion and mult in generated netlists
# ------------------------------------------------------------------------------------------------
import os
import re
import statistics
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from sursig import params
from sursig.cells import ota as ota_cell
from sursig.cells.devices import Mos
from sursig.layout.mos import END_LENGTH, STRIP_GAP, pair_diffusion, single_diffusion

ROOT = Path(__file__).resolve().parent.parent

AREA_TOLERANCE = 0.01       # share, after Magic's rounding to 0.01 um2 and 0.01 um
ABSOLUTE_SLACK = 0.02       # um2 or um over a device's fingers


# ------------------------------------------------------------------------------------------------
# hand values
# ------------------------------------------------------------------------------------------------
def test_single_device_by_hand():
    # Four fingers 2 um wide: sources on strips 0, 2 and 4, drains on 1 and 3.
    w = 2.0
    end, inner = END_LENGTH * w, STRIP_GAP * w
    geometry = single_diffusion(w, 4)
    assert geometry.ad_um2 == pytest.approx(2 * inner / 4)
    assert geometry.as_um2 == pytest.approx((2 * end + inner) / 4)
    assert geometry.pd_um == pytest.approx(2 * 2 * (STRIP_GAP + w) / 4)
    assert geometry.ps_um == pytest.approx((2 * 2 * (END_LENGTH + w) + 2 * (STRIP_GAP + w)) / 4)


def test_one_finger_owns_both_end_strips():
    geometry = single_diffusion(1.0, 1)
    assert geometry.ad_um2 == pytest.approx(END_LENGTH)
    assert geometry.as_um2 == pytest.approx(END_LENGTH)
    assert geometry.pd_um == pytest.approx(2 * (END_LENGTH + 1.0))


def test_odd_finger_count_gives_equal_terminals():
    geometry = single_diffusion(2.0, 3)
    assert geometry.ad_um2 == pytest.approx(geometry.as_um2)
    assert geometry.pd_um == pytest.approx(geometry.ps_um)


def test_pair_sides_share_the_diffusion():
    # ABBA with two fingers a side: A takes both end drain strips, B one inner drain strip.
    w = 3.0
    sides = pair_diffusion(w, 2)
    total_area = (2 * END_LENGTH + 3 * STRIP_GAP) * w
    area = sum(2 * (side.ad_um2 + side.as_um2) for side in sides.values())
    assert area == pytest.approx(total_area)
    assert sides["A"].ad_um2 == pytest.approx(END_LENGTH * w)
    assert sides["B"].ad_um2 == pytest.approx(STRIP_GAP * w / 2)
    assert sides["A"].as_um2 == pytest.approx(sides["B"].as_um2)


def test_netlist_line_carries_geometry_and_mult():
    line = Mos("m1", "nfet", "d", "g", "s", "vss", 2.0, 0.5, 4).spice()
    for key in ("ad", "as", "pd", "ps"):
        assert re.search(rf"\b{key}=[0-9.]+", line), line
    assert " m=4 mult=4" in line


def test_unknown_drawing_is_refused():
    with pytest.raises(ValueError, match="drawn must be one of"):
        Mos("m1", "nfet", "d", "g", "s", "vss", 2.0, 0.5, 4, drawn="pair_c")


# ------------------------------------------------------------------------------------------------
# against Magic's extraction
# ------------------------------------------------------------------------------------------------
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[pn]fet_01v8_lvt)\s+(.*)$")


def net(name: str) -> str:
    """A net's name without the piece that resistance extraction adds."""
    return name.split("__")[0]


def parse_extracted(text: str) -> list[dict]:
    fingers = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=([-0-9.e+]+)", match.group(6)))
        try:
            fingers.append({"drain": net(match.group(1)), "gate": net(match.group(2)),
                            "source": net(match.group(3)), "model": match.group(5),
                            **{key: float(values[key]) for key in ("ad", "as", "pd", "ps", "w", "l")}})
        except KeyError as missing:
            raise AssertionError(f"extracted device lacks {missing}: {line}") from None
    return fingers


def compare(devices: list, fingers: list) -> list[str]:
    """Every drawn device's drain and source geometry summed over its extracted fingers."""
    problems = []
    used = set()
    for device in devices:
        if not isinstance(device, Mos):
            continue
        group = [index for index, finger in enumerate(fingers)
                 if finger["model"] == device.model and finger["gate"] == device.gate
                 and {finger["drain"], finger["source"]} == {device.drain, device.source}
                 and finger["w"] == pytest.approx(device.w_um) and finger["l"] == pytest.approx(device.l_um)]
        if len(group) != device.fingers:
            problems.append(f"{device.name}: {len(group)} extracted fingers for {device.fingers}")
            continue
        used.update(group)
        sums = defaultdict(float)
        for index in group:
            finger = fingers[index]
            straight = finger["drain"] == device.drain
            sums["ad"] += finger["ad"] if straight else finger["as"]
            sums["as"] += finger["as"] if straight else finger["ad"]
            sums["pd"] += finger["pd"] if straight else finger["ps"]
            sums["ps"] += finger["ps"] if straight else finger["pd"]
        drawn = device.diffusion
        for key, value in (("ad", drawn.ad_um2), ("as", drawn.as_um2), ("pd", drawn.pd_um), ("ps", drawn.ps_um)):
            generated = value * device.fingers
            if abs(sums[key] - generated) > AREA_TOLERANCE * generated + ABSOLUTE_SLACK:
                problems.append(f"{device.name}: {key} {generated:.4g} generated, {sums[key]:.4g} extracted")
    left = len(fingers) - len(used)
    if left:
        problems.append(f"{left} extracted fingers belong to no generated device")
    return problems


def test_compare_finds_a_wrong_area():
    device = Mos("m1", "nfet", "d", "g", "s", "vss", 2.0, 0.5, 2)
    drawn = device.diffusion
    right = [{"drain": "d", "gate": "g", "source": "s", "model": device.model, "w": 2.0, "l": 0.5,
              "ad": drawn.ad_um2, "as": drawn.as_um2, "pd": drawn.pd_um, "ps": drawn.ps_um}] * 2
    assert compare([device], right) == []
    swapped = [{**right[0], "drain": "s", "source": "d", "ad": drawn.as_um2, "as": drawn.ad_um2,
                "pd": drawn.ps_um, "ps": drawn.pd_um}] * 2
    assert compare([device], swapped) == []
    wrong = [{**right[0], "ad": 2 * drawn.ad_um2}] * 2
    assert any("ad" in problem for problem in compare([device], wrong))
    assert any("1 extracted fingers for 2" in problem for problem in compare([device], right[:1]))


def test_garbled_extracted_device_fails():
    with pytest.raises(AssertionError, match="lacks"):
        parse_extracted("X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 w=2 l=0.5\n")


def test_ota_geometry_matches_magic_extraction():
    gds = ROOT / "build" / "gds" / "ota.gds"
    assert gds.is_file(), "build/gds/ota.gds is missing: make gds writes it"
    result = subprocess.run(["signoff", "extract", "signoff/mdac.toml", "ota"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    fingers = parse_extracted((ROOT / "build" / "extracted" / "ota.spice").read_text())
    ota, _ = params.load(ROOT / "specs" / "ota.toml")
    devices = ota_cell.devices(ota)
    assert len(fingers) == sum(device.fingers for device in devices if isinstance(device, Mos))
    assert compare(devices, fingers) == []


# ------------------------------------------------------------------------------------------------
# mismatch scaling
# ------------------------------------------------------------------------------------------------
SAMPLES   = 48
FINGERS   = 16
SEED      = 7
# With one seed the spread ratio is one draw; 48 samples a device hold it to about 15 %.
RATIO_LOW, RATIO_HIGH = 0.75 / FINGERS ** 0.5, 1.25 / FINGERS ** 0.5


def spread_deck(library: Path, lines: dict) -> str:
    deck = ["mult_spread: current spread of generated device lines",
            f".lib {library} tt_mm",
            f".options seed={SEED}",
            "vg g 0 0.7",
            "vd d 0 0.75"]
    for label, line in lines.items():
        for sample in range(SAMPLES):
            deck.append(line.replace("Xm1", f"x{label}{sample}", 1))
    deck += [".control", "set num_threads = 1", "op"]
    for label in lines:
        probes = " ".join(f"@m.x{label}{sample}.msky130_fd_pr__nfet_01v8_lvt[id]" for sample in range(SAMPLES))
        deck.append(f"print {probes} > {label}.txt")
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def relative_spread(text: str) -> float:
    values = [float(value) for value in re.findall(r"=\s*([-0-9.e+]+)", text)]
    assert len(values) == SAMPLES, f"{len(values)} currents read for {SAMPLES} samples"
    return statistics.pstdev(values) / statistics.mean(values)


def test_multi_finger_spread_is_single_finger_over_root_m(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    library = Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file()
    lines = {
        "multi":  Mos("m1", "nfet", "d", "g", "0", "0", 8.0, 1.0, FINGERS).spice(),
        "single": Mos("m1", "nfet", "d", "g", "0", "0", 8.0, 1.0, 1).spice(),
    }
    (tmp_path / "spread.sp").write_text(spread_deck(library, lines))
    result = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    multi = relative_spread((tmp_path / "multi.txt").read_text())
    single = relative_spread((tmp_path / "single.txt").read_text())
    ratio = multi / single
    print(f"current spread: {FINGERS} fingers {100 * multi:.3f} %, one finger {100 * single:.3f} %, "
          f"ratio {ratio:.3f} against {1 / FINGERS ** 0.5:.3f}")
    assert RATIO_LOW <= ratio <= RATIO_HIGH


def test_spread_reader_refuses_a_short_record():
    with pytest.raises(AssertionError, match="currents read"):
        relative_spread("@m.x0[id] = 1e-4\n")
