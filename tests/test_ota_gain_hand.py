# ------------------------------------------------------------------------------------------------
# test_ota_gain_hand.py  ota_ac gain against the hand formula
# ------------------------------------------------------------------------------------------------
import math

import pytest

from bench_deck import run, schematic_deck, values
from sursig.predict import OTA_HALF, PredictionError, SmallSignal, ota_dc_gain_db


def op_control() -> str:
    lines = [".control", "set num_threads = 1", "op"]
    for name in OTA_HALF:
        kind = "pfet" if name in ("pair_p", "casp_p", "srcp_p", "load_p") else "nfet"
        device = f"@m.xota.x{name}.msky130_fd_pr__{kind}_01v8_lvt"
        for quantity in ("gm", "gds", "gmbs"):
            lines.append(f"let {quantity}_{name} = {device}[{quantity}]")
            lines.append(f'echo "{quantity}_{name} = $&{quantity}_{name}"')
    lines += ["ac dec 10 1 100", "let gain = vdb(outp, outn)", "meas ac gain_dc find gain at = 10",
              'echo "dc_gain_db = $&gain_dc"', ".endc"]
    return "\n".join(lines)


def test_hand_gain_matches_ota_ac_within_3_db(tmp_path):
    output = run(schematic_deck("ota_ac.sp", op_control()), tmp_path)
    op = {name: SmallSignal(*(abs(values(output, f"{q}_{name}")[0]) for q in ("gm", "gds", "gmbs")))
          for name in OTA_HALF}
    hand = ota_dc_gain_db(op)
    simulated = values(output, "dc_gain_db")[0]
    sink, casn, pair = op["sink_p"], op["casn_p"], op["pair_p"]
    into_cascode = casn.gm + casn.gmbs + casn.gds
    division = into_cascode / (pair.gds + sink.gds + into_cascode)
    print(f"hand {hand:.2f} dB, ota_ac {simulated:.2f} dB, sink gm ro {sink.gm / sink.gds:.1f}, "
          f"share of the pair's current reaching the cascode {division:.2f}")
    assert abs(hand - simulated) < 3.0


def unit(gm=1e-3, gds=1e-5, gmbs=0.0):
    return SmallSignal(gm, gds, gmbs)


def test_formula_hand_value():
    op = {name: unit() for name in OTA_HALF}
    fold = 1 / 2e-5
    down = 1e5 + fold * (1 + 1e-3 * 1e5)
    up = 1e5 + 1e5 * (1 + 1e-3 * 1e5)
    first = 1 / (1 / down + 1 / up)
    division = 1.01e-3 / (2e-5 + 1.01e-3)
    expected = 20 * math.log10(1e-3 * division * first * 1e-3 * 5e4)
    assert ota_dc_gain_db(op) == pytest.approx(expected, abs=1e-9)


def test_formula_doubling_gm_of_pair_adds_6_db():
    op = {name: unit() for name in OTA_HALF}
    base = ota_dc_gain_db(op)
    op["pair_p"] = unit(gm=2e-3)
    assert ota_dc_gain_db(op) - base == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_formula_missing_device_fails():
    op = {name: unit() for name in OTA_HALF if name != "drv_p"}
    with pytest.raises(PredictionError, match="drv_p"):
        ota_dc_gain_db(op)


@pytest.mark.parametrize("bad", [dict(gds=0.0), dict(gm=-1e-3), dict(gm=float("nan"))])
def test_small_signal_rejects_garbage(bad):
    with pytest.raises(PredictionError):
        unit(**bad)
