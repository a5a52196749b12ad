# ------------------------------------------------------------------------------------------------
# prediction.py  the sizing's promises against ngspice at tt_27
# ------------------------------------------------------------------------------------------------
import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/mdac.toml"
CORNER = "tt_27"
RUNS   = "build/signoff"

# ota_ac loads each output with this, and its f_u is read there.
OTA_AC_LOAD_F = 2.7e-12
SIM_LIMIT_S   = 1800


class PredictionCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    name:     str
    bench:    str
    figure:   str       # as the bench prints it
    unit:     str
    relative: bool      # a share of the simulated value, or an amount in its unit
    width:    float
    pick:     str = "once"


# How a band takes its simulated value from the figure's printed values.
PICKS = ("once", "first", "least_after_first")

# Each band is at most half of the shift that its planted fault makes (design review, M6), or of
# the shift of a factor of 2: 6 dB of gain and 100 % of a slew time in the slewing part.
BANDS = (
    Band("dc_gain",        "ota_ac",        "dc_gain_db",      "dB",    False, 3.0,  "first"),
    Band("swing_gain",     "ota_ac",        "dc_gain_db",      "dB",    False, 3.0,  "least_after_first"),
    Band("f_u",            "ota_ac",        "ugf_mhz",         "MHz",   True,  0.20),
    Band("loop_crossover", "ota_loop",      "crossover_mhz",   "MHz",   True,  0.12),
    Band("slew_time",      "ota_loop",      "slew_time_ns",    "ns",    True,  0.20),
    Band("ota_noise",      "ota_loop",      "ota_noise_uvrms", "uVrms", True,  0.25),
    Band("sampled_noise",  "sampled_noise", "sampled_uvrms",   "uVrms", True,  0.10),
    Band("supply",         "ota_ac",        "supply_ma",       "mA",    True,  0.10),
)


# ================================================================================================
# Predictions
# ================================================================================================

def two_pole_crossing_hz(gbw_hz: float, pole_hz: float) -> float:
    """Where gbw/f over sqrt(1 + (f/p2)^2) falls to one."""
    ratio = (gbw_hz / pole_hz) ** 2
    return pole_hz * math.sqrt((math.sqrt(1 + 4 * ratio) - 1) / 2)


def crossing_hz(gbw_hz: float, pole_hz: float, zero_hz: float, third_hz: float = math.inf) -> float:
    """Where gbw/f times |1 + jf/fz| over |1 + jf/p2| |1 + jf/p3| falls to one, by bisection in
    log f up to a thousand times gbw.

    A zero in the right half plane (fz < 0) has the same magnitude as one in the left.
    """
    def magnitude(f):
        lead = math.hypot(1.0, f / zero_hz) if math.isfinite(zero_hz) else 1.0
        lag = math.hypot(1.0, f / third_hz) if math.isfinite(third_hz) else 1.0
        return gbw_hz / f * lead / math.hypot(1.0, f / pole_hz) / lag

    low, high = gbw_hz * 1e-3, gbw_hz * 1e3
    if magnitude(high) >= 1:
        raise PredictionCheckError(f"the loop gain never falls to one below {high:.3g} Hz: the zero at "
                                   f"{zero_hz:.3g} Hz is under the pole at {pole_hz:.3g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def second_pole_hz(figures, load_f: float) -> float:
    c_c, c_first = figures.c_c_f, figures.c_first_f
    return figures.second_gm_s * c_c / (2 * math.pi * (c_first * load_f + c_c * (c_first + load_f)))


def predictions(figures) -> dict:
    """The compared figures, in the units that the benches print."""
    return {
        "dc_gain":        figures.dc_gain_db,
        "f_u":            crossing_hz(figures.f_u_hz, second_pole_hz(figures, OTA_AC_LOAD_F), figures.zero_hz,
                                      figures.third_pole_hz) / 1e6,
        "loop_crossover": crossing_hz(figures.crossover_hz, figures.second_pole_hz, figures.zero_hz,
                                      figures.third_pole_hz) / 1e6,
        "swing_gain":     figures.swing_gain_db,
        "slew_time":      figures.slew_time_s * 1e9,
        "ota_noise":      figures.ota_noise_uvrms,
        "sampled_noise":  figures.sampled_uvrms,
        "supply":         figures.supply_a * 1e3,
    }


# ================================================================================================
# Simulations
# ================================================================================================

def read_log(path: Path) -> dict:
    """Figures printed as name = number, in order, by name."""
    from sursig.views.corners import CornerError, read_figures

    try:
        found = read_figures(path)
    except CornerError as error:
        raise PredictionCheckError(str(error)) from None
    for name, values in found.items():
        bad = [value for value in values if not math.isfinite(value)]
        if bad:
            raise PredictionCheckError(f"{path}: {name} is {bad[0]}")
    return found


def simulate(bench: str, root: Path) -> dict:
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic"]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=SIM_LIMIT_S)
    except FileNotFoundError:
        raise PredictionCheckError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise PredictionCheckError(f"{bench}: signoff sim did not end within {SIM_LIMIT_S} s") from None
    if result.returncode != 0:
        tail = " / ".join(line for line in (result.stdout + result.stderr).strip().splitlines()[-3:])
        raise PredictionCheckError(f"{bench}: signoff sim failed: {tail}")
    return read_log(root / RUNS / f"mdac.sim.{bench}" / "spec" / bench / CORNER / "run.log")


def simulated_value(band: Band, logs: dict) -> float:
    values = logs.get(band.bench, {}).get(band.figure)
    if not values:
        raise PredictionCheckError(f"{band.bench} printed no {band.figure}")
    # ota_ac prints its gain at the common mode first and then at the swings.
    if band.pick == "first":
        return values[0]
    if band.pick == "least_after_first":
        if len(values) < 3:
            raise PredictionCheckError(f"{band.bench} printed {band.figure} {len(values)} times, not at the "
                                       f"common mode and at both swings")
        return min(values[1:])
    if band.pick != "once":
        raise PredictionCheckError(f"band {band.name} picks {band.pick!r}, not one of {', '.join(PICKS)}")
    if len(values) != 1:
        raise PredictionCheckError(f"{band.bench} printed {band.figure} {len(values)} times")
    return values[0]


# ================================================================================================
# Verdicts
# ================================================================================================

@dataclass(frozen=True)
class Row:
    band:      Band
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        if self.band.relative:
            return (self.predicted - self.simulated) / abs(self.simulated)
        return self.predicted - self.simulated

    @property
    def passed(self) -> bool:
        return math.isfinite(self.error) and abs(self.error) <= self.band.width


def judge(predicted: dict, logs: dict) -> list[Row]:
    rows = []
    for band in BANDS:
        if band.name not in predicted:
            raise PredictionCheckError(f"the sizing predicts no {band.name}")
        value = predicted[band.name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionCheckError(f"the predicted {band.name} is {value!r}")
        simulated = simulated_value(band, logs)
        if band.relative and simulated == 0:
            raise PredictionCheckError(f"{band.bench} printed {band.figure} = 0, against which no share can be taken")
        rows.append(Row(band, float(value), simulated))
    return rows


def render(rows: list[Row]) -> str:
    header = ["Figure", "Bench", "Unit", "Predicted", "Simulated", "Error", "Band", "Verdict"]
    body = []
    for row in rows:
        band = row.band
        error = f"{100 * row.error:+.1f} %" if band.relative else f"{row.error:+.2f}"
        width = f"{100 * band.width:.0f} %" if band.relative else f"{band.width:g}"
        body.append([band.name, band.bench, band.unit, f"{row.predicted:.4g}", f"{row.simulated:.4g}", error, width,
                     "pass" if row.passed else "FAIL"])
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + body)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sursig.checks.prediction")
    parser.add_argument("--params", default="specs/ota.toml")
    parser.add_argument("--limits", default="signoff/mdac.limits.toml")
    parser.add_argument("--choices", default="specs/stage.toml")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        from sursig import params
        from sursig.predict import figures
        from sursig.sizing import spec as stage_spec

        ota, bias = params.load(args.params)
        network = params.load_network(args.params)
        spec = stage_spec.load(args.limits, args.choices)
        predicted = predictions(figures(ota, bias, network, spec, CORNER))
        logs = {bench: simulate(bench, root) for bench in dict.fromkeys(band.bench for band in BANDS)}
        rows = judge(predicted, logs)
    except ValueError as error:
        print(f"check-prediction FAIL: {error}")
        return 1
    print(render(rows))
    missed = [row.band.name for row in rows if not row.passed]
    for name in missed:
        print(f"check-prediction FAIL: {name} outside its band")
    if missed:
        return 1
    print(f"check-prediction PASS: {len(rows)} figures within their bands at {CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
