# ------------------------------------------------------------------------------------------------
# test_network_gates.py  the flip-around and DAC gates' resistance at both references
# ------------------------------------------------------------------------------------------------
import re

import pytest

from bench_deck import ROOT, models, run, values

# The common mode that the outputs carry through Cf and Cs drops on these gates, so their
# resistance must not depend on which reference level the plate sits at.
BALANCE = 0.10


def gate_ohms(n: tuple, p: tuple, level: float, folder) -> float:
    """On-resistance of one n and p gate pair, plate at level, from 1 mV across it."""
    deck = f"""gate resistance at {level} V
{models('tt')}
.temp 27
vlevel  a    0  {level}
vdrop   a    b  1m
vn      gn   0  1.5
vp      gp   0  0
vdd     vdd  0  1.5
xn  a  gn  b  0    sky130_fd_pr__nfet_01v8_lvt W={n[0]} L={n[1]} nf=1 m={n[2]} mult={n[2]}
xp  a  gp  b  vdd  sky130_fd_pr__pfet_01v8_lvt W={p[0]} L={p[1]} nf=1 m={p[2]} mult={p[2]}
.control
op
let ohms = 0.001/abs(vdrop#branch)
echo "gate_ohms = $&ohms"
.endc
.end
"""
    return values(run(deck, folder), "gate_ohms")[0]


def network_gate(name: str) -> tuple:
    text = (ROOT / "netlists" / "network.spice").read_text()
    found = re.search(rf"^\.param {name}_w = (\S+) {name}_l = (\S+) {name}_m = (\S+)$", text, re.M)
    if not found:
        raise RuntimeError(f"network.spice has no line of {name}")
    return float(found[1]), float(found[2]), int(found[3])


def imbalance(n: tuple, p: tuple, folder) -> float:
    low, high = (gate_ohms(n, p, level, folder / f"{level}") for level in (0.35, 1.15))
    return abs(low / high - 1)


def test_sized_gates_are_balanced_at_both_references(tmp_path):
    assert imbalance(network_gate("flip_n"), network_gate("flip_p"), tmp_path) < BALANCE


def test_equal_widths_are_far_from_balanced(tmp_path):
    # Equal widths favour the nfet at 0.35 V by nearly three to one.
    assert imbalance((10, 0.15, 2), (10, 0.35, 4), tmp_path) > 3 * BALANCE


def test_a_missing_gate_line_fails():
    with pytest.raises(RuntimeError, match="no line of flip_x"):
        network_gate("flip_x")
