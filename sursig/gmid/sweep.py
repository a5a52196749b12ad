# ------------------------------------------------------------------------------------------------
# sweep.py  ngspice sweeps for the gm/ID tables
# ------------------------------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sursig.cells.devices import NFET_MIN_L_UM, PFET_MIN_L_UM
from sursig.gmid import table

GENERATOR     = "sursig tables"
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES     = ("tt", "ss", "ff")
WIDTH_UM      = 5.0

# Each table corner is a process corner at one temperature; one ngspice run per process corner
# loads its models once and steps through its temperatures.
CORNERS = {
    "tt_27":  ("tt",  27.0),
    "ss_85":  ("ss",  85.0),
    "ff_85":  ("ff",  85.0),
    "ss_m40": ("ss", -40.0),
}

MIN_LENGTH_UM = {"nfet_01v8_lvt": NFET_MIN_L_UM, "pfet_01v8_lvt": PFET_MIN_L_UM}
LENGTHS_UM = {
    "nfet_01v8_lvt": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
}
DEVICES = tuple(LENGTHS_UM)


def steps(start: float, stop: float, step: float) -> np.ndarray:
    return np.round(np.linspace(start, stop, round((stop - start) / step) + 1), 6)


VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.5, 0.05
VGS = steps(VGS_START, VGS_STOP, VGS_STEP)
# The drain axis is finest at low VDS, where gds changes fastest.
VDS = np.concatenate([steps(0.05, 0.1, 0.025), steps(0.15, 0.45, 0.05), steps(0.5, 1.5, 0.1)])
VBS = steps(-0.6, 0.0, 0.2)

# Table arrays and the ngspice instance quantities that make them.
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
OVERLAPS   = ("cgso", "cgdo", "cgbo")
SAVED      = QUANTITIES + OVERLAPS
ARRAYS = {
    "id":    "id_w",
    "gm":    "gm_w",
    "gds":   "gds_w",
    "cgg":   "cgg_w",
    "vth":   "vth",
    "vdsat": "vdsat",
    "gamma": "gamma",
}
PER_WIDTH = ("id", "gm", "gds", "cgg")

# The lookup interpolates these as logarithms, so each value must be positive.
POSITIVE = PER_WIDTH

# vth, vdsat and gamma change smoothly, and float16 holds them to 0.05 %.
HALF_PRECISION = ("vth", "vdsat", "gamma")

# Take the noise at 1 MHz, where its thermal part is at the low-frequency level at every bias;
# higher up the body network adds to it deep in weak inversion. The flicker part is subtracted.
NOISE_HZ = 1e6
NOISE_PARTS = {"total": "", "flicker": ".1overf"}

BOLTZMANN      = table.BOLTZMANN
ZERO_CELSIUS_K = table.ZERO_CELSIUS_K

# A process corner takes under a minute; the limit only guards against a hung run.
RUN_LIMIT_S   = 900
MOST_RUNS     = 3
GRID_SLACK_V  = 1e-6


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    process: str
    temps:   tuple
    seconds: float
    tables:  dict


# ------------------------------------------------------------------------------------------------
# request
# ------------------------------------------------------------------------------------------------
def parse_list(text: str, label: str) -> list[str]:
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise SweepError(f"no {label} given")
    return items


def check_corners(corners: list[str]) -> list[str]:
    """Table corners; a process corner such as ss stands for all of its table corners."""
    chosen = []
    for corner in corners:
        if corner in CORNERS:
            chosen.append(corner)
        elif corner in PROCESSES:
            chosen += [name for name, (process, _) in CORNERS.items() if process == corner]
        else:
            raise SweepError(f"unknown corner {corner!r}: the tables are made at {', '.join(CORNERS)}, "
                             f"and {', '.join(PROCESSES)} stand for all of a process corner's tables")
    return list(dict.fromkeys(chosen))


def check_devices(devices: list[str]) -> list[str]:
    for device in devices:
        if device not in DEVICES:
            raise SweepError(f"unknown device {device!r}: the tables cover {' and '.join(DEVICES)}")
    return list(dict.fromkeys(devices))


def check_lengths(devices: list[str], lengths: list[str] | None) -> dict:
    if lengths is None:
        return {device: LENGTHS_UM[device] for device in devices}
    values = []
    for text in lengths:
        try:
            value = float(text)
        except ValueError:
            raise SweepError(f"length {text!r} is not a number of um") from None
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"length {text!r} must be a positive number of um")
        values.append(round(value, 6))
    values = tuple(sorted(set(values)))
    for device in devices:
        short = [value for value in values if value < MIN_LENGTH_UM[device] - 1e-9]
        if short:
            raise SweepError(f"{device}: length {short[0]:g} um is under its {MIN_LENGTH_UM[device]:g} um minimum")
    return {device: values for device in devices}


def by_process(corners: list[str]) -> dict:
    """The temperatures to sweep in each process corner's run."""
    runs = {}
    for process in PROCESSES:
        temps = tuple(CORNERS[corner][1] for corner in corners if CORNERS[corner][0] == process)
        if temps:
            runs[process] = temps
    return runs


def corner_name(process: str, temp_c: float) -> str:
    return f"{process}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}"


def model_library() -> Path:
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SweepError("PDK_ROOT is not set, so the model library cannot be found")
    library = Path(kit) / MODEL_LIBRARY
    if not library.is_file():
        raise SweepError(f"the model library {MODEL_LIBRARY} is not under PDK_ROOT")
    return library


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not installed")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        line = line.strip("* ").strip()
        if line.startswith("ngspice-"):
            return line
    raise SweepError("ngspice --version printed no version line")


# ------------------------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------------------------
def device_tag(device: str, l_um: float) -> str:
    return f"{device.split('_')[0]}_l{l_um:g}".replace(".", "p")


def instance(device: str, l_um: float) -> str:
    return f"x{device_tag(device, l_um)}"


def probe(device: str, l_um: float, quantity: str) -> str:
    return probe_of(instance(device, l_um), device, quantity)


def probe_of(name: str, device: str, quantity: str) -> str:
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def noise_vector(device: str, name: str, part: str) -> str:
    return f"onoise.m.{name}.msky130_fd_pr__{device}{NOISE_PARTS[part]}"


def output_name(device: str, analysis: str, temp_c: float) -> str:
    return f"{device}_{analysis}_{temp_c:g}"


def preamble_lines(process: str, temp_c: float, library: Path) -> list[str]:
    return [
        f".lib {library} {process}",
        f".temp {temp_c:g}",
        "",
        "* Tighten the tolerances far below the defaults, so that a device's values do not depend on",
        "* which other devices share the deck and a one-length rebuild matches the full table.",
        ".options reltol=1e-6 vntol=1e-10",
        "",
        "* The noise analysis needs an input source; nothing depends on this one.",
        "vref  ref  0  dc 0 ac 1",
        "rref  ref  0  1k",
        "",
    ]


def device_lines(tag: str, device: str, l_um: float, drain: str, gate: str, body: str, previous: str) -> list[str]:
    """One device with its drain through a 0 V ammeter, whose current is added to the sum node."""
    return [
        f"x{tag:<12} a{tag:<12} {gate:<5} 0  {body:<5} sky130_fd_pr__{device}  W={WIDTH_UM:g} L={l_um:g} nf=1 m=1",
        f"v{tag:<12} {drain:<13} a{tag:<12} 0",
        f"h{tag:<12} s{tag:<12} {previous:<13} v{tag} 1",
    ]


def control_lines() -> list[str]:
    return [
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def deck(process: str, temps: tuple, lengths: dict, library: Path) -> str:
    nodes = {"nfet_01v8_lvt": ("d", "g", "b"), "pfet_01v8_lvt": ("dp", "gp", "bp")}
    lines = [
        f"gmid_{process}: gm/ID and noise sweep of {', '.join(lengths)} at {process}, "
        f"{', '.join(f'{temp:g}' for temp in temps)} C",
        f"* generated by {GENERATOR}, do not edit",
        *preamble_lines(process, temps[0], library),
        "* bias sources",
        f"vgs   g   0  {VGS_START:g}",
        f"vds   d   0  {VDS[0]:g}",
        f"vbs   b   0  {VBS[0]:g}",
        "",
    ]
    if "pfet_01v8_lvt" in lengths:
        lines += [
            "* The pfet terminals mirror the nfet biases, so each sweep voltage is a magnitude for both.",
            "egs   gp  0  g  0  -1",
            "eds   dp  0  d  0  -1",
            "ebs   bp  0  b  0  -1",
            "",
        ]
    lines += [
        "* Each drain current passes a 0 V ammeter whose unit transresistance adds it to the sum node,",
        "* so one noise analysis of the sum gives every device's drain noise as its own contribution.",
    ]
    previous = "0"
    for device, values in lengths.items():
        for l_um in values:
            lines += device_lines(device_tag(device, l_um), device, l_um, *nodes[device], previous)
            previous = f"s{device_tag(device, l_um)}"

    saves = ["save v(g) v(d) v(b)"]
    for device, values in lengths.items():
        for l_um in values:
            saves.append("save " + " ".join(probe(device, l_um, quantity) for quantity in SAVED))
    vgs_list = " ".join(f"{value:g}" for value in VGS)
    lines += [
        "",
        "* The noise analysis writes no noise vectors while a save is active, so each noise loop",
        "* follows delete all, and the saves are given again before each dc sweep.",
        *control_lines(),
        "set appendwrite",
    ]
    # A variable can only end a word in ngspice, so the output names end in the temperature.
    lines.append(f"foreach celsius {' '.join(f'{temp:g}' for temp in temps)}")
    lines.append("  option temp = $celsius")
    lines.append(f"  foreach body {' '.join(f'{value:g}' for value in VBS)}")
    lines.append("    alter vbs dc = $body")
    lines.append(f"    foreach drain {' '.join(f'{value:g}' for value in VDS)}")
    lines.append("      alter vds dc = $drain")
    lines += [f"      {save}" for save in saves]
    lines.append(f"      dc vgs {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}")
    for device, values in lengths.items():
        vectors = " ".join(probe(device, l_um, quantity) for l_um in values for quantity in SAVED)
        lines.append(f"      wrdata {device}_dc_$celsius v(g) v(d) v(b) {vectors}")
    lines += [
        "      destroy all",
        "      delete all",
        f"      foreach gate {vgs_list}",
        "        alter vgs dc = $gate",
        f"        noise v({previous}) vref dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        "        let bias_vbs = $body",
        "        let bias_vds = $drain",
        "        let bias_vgs = $gate",
    ]
    for device, values in lengths.items():
        vectors = " ".join(noise_vector(device, instance(device, l_um), part)
                           for l_um in values for part in NOISE_PARTS)
        lines.append(f"        wrdata {device}_noise_$celsius bias_vbs bias_vds bias_vgs {vectors}")
    lines += [
        "        destroy all",
        "      end",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------------------------
def read_wrdata(text: str, where: str, scale: str | None = "v-sweep") -> dict:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    Appended writes repeat the header, which must name the same vectors each time. The first
    name is the plot's scale, which is checked when scale is given.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{where}: the output is empty")
    names = lines[0].split()
    if not names or (scale is not None and names[0] != scale) or is_number(names[0]):
        raise SweepError(f"{where}: the output has no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields == names:
            continue
        if len(fields) != len(names):
            raise SweepError(f"{where}: line {number} has {len(fields)} values for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{where}: line {number} is not a row of numbers: {line.strip()[:60]!r}") from None
    if not rows:
        raise SweepError(f"{where}: the output holds no rows")

    data = np.array(rows, dtype=np.float64)
    return {name: data[:, index] for index, name in enumerate(names)}


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def grid_columns() -> dict:
    """The bias of every row, VBS outermost and VGS innermost, as the deck's loops run."""
    vbs, vds, vgs = np.meshgrid(VBS, VDS, VGS, indexing="ij")
    return {"vbs": vbs.ravel(), "vds": vds.ravel(), "vgs": vgs.ravel()}


def check_grid(columns: dict, names: dict, device: str, where: str):
    expected = grid_columns()
    rows = len(next(iter(columns.values())))
    if rows != expected["vgs"].size:
        raise SweepError(f"{where}: {device} output holds {rows} points, the grid has {expected['vgs'].size}")
    for axis, name in names.items():
        if name not in columns:
            raise SweepError(f"{where}: {device} output lacks {name}")
        if np.max(np.abs(columns[name] - expected[axis])) > GRID_SLACK_V:
            raise SweepError(f"{where}: {device} output {name} does not follow the sweep grid")


def check_values(values: np.ndarray, positive: bool, what: str, where: str):
    bias = grid_columns()
    flat = values.ravel()
    checks = [(~np.isfinite(flat), "is not a number")]
    if positive:
        checks.append((flat <= 0, "is not positive"))
    for bad, text in checks:
        if bad.any():
            first = int(np.argmax(bad))
            raise SweepError(f"{where}: {what} {text} at {int(bad.sum())} points, first at VBS {bias['vbs'][first]:g} V, "
                             f"VDS {bias['vds'][first]:g} V, VGS {bias['vgs'][first]:g} V")


def dc_arrays(columns: dict, device: str, lengths: tuple, where: str) -> dict:
    """Arrays of shape (nL, nVBS, nVDS, nVGS), as magnitudes per um of width where they scale."""
    check_grid(columns, {"vgs": "v(g)", "vds": "v(d)", "vbs": "v(b)"}, device, where)
    shape = (VBS.size, VDS.size, VGS.size)

    arrays = {quantity: [] for quantity in QUANTITIES}
    for l_um in lengths:
        values = {}
        for quantity in SAVED:
            name = probe(device, l_um, quantity)
            if name not in columns:
                raise SweepError(f"{where}: {device} L {l_um:g} um: ngspice gave no {quantity}")
            values[quantity] = columns[name]
            check_values(values[quantity], False, f"{device} L {l_um:g} um: {quantity}", where)

        # ngspice's cgg leaves out the overlap capacitances, which the gate also charges.
        values["cgg"] = values["cgg"] + sum(values[overlap] for overlap in OVERLAPS)

        for quantity in QUANTITIES:
            value = values[quantity]
            if device.startswith("pfet"):
                value = np.abs(value)
            if quantity in PER_WIDTH:
                value = value / WIDTH_UM
            if quantity in POSITIVE:
                check_values(value, True, f"{device} L {l_um:g} um: {quantity}", where)
            arrays[quantity].append(value.reshape(shape))
    return {quantity: np.array(stack) for quantity, stack in arrays.items()}


def noise_arrays(columns: dict, device: str, lengths: tuple, where: str) -> np.ndarray:
    """The drain's thermal noise current density per um of width, in A^2/Hz/um, shape (nL, nVBS, nVDS, nVGS).

    ngspice gives each generator's output noise as a density in V/sqrt(Hz) across the unit
    transresistance, so a device's thermal part is its total squared less its flicker part squared.
    """
    check_grid(columns, {"vgs": "bias_vgs", "vds": "bias_vds", "vbs": "bias_vbs"}, device, where)
    if "frequency" not in columns or np.any(np.abs(columns["frequency"] / NOISE_HZ - 1) > 1e-6):
        raise SweepError(f"{where}: {device} noise output is not at {NOISE_HZ:g} Hz")
    shape = (VBS.size, VDS.size, VGS.size)

    densities = []
    for l_um in lengths:
        parts = {}
        for part in NOISE_PARTS:
            name = noise_vector(device, instance(device, l_um), part)
            if name not in columns:
                raise SweepError(f"{where}: {device} L {l_um:g} um: ngspice gave no {part} noise")
            parts[part] = columns[name]
        density = (parts["total"] ** 2 - parts["flicker"] ** 2) / WIDTH_UM
        check_values(density, True, f"{device} L {l_um:g} um: thermal noise", where)
        densities.append(density.reshape(shape))
    return np.array(densities)


def gamma(sid_w: np.ndarray, gm_w: np.ndarray, temp_c: float) -> np.ndarray:
    return sid_w / (4 * BOLTZMANN * (ZERO_CELSIUS_K + temp_c) * gm_w)


def process_tables(folder: Path, process: str, temps: tuple, lengths: dict) -> dict:
    """Arrays by device and temperature."""
    tables = {}
    for device, values in lengths.items():
        for temp_c in temps:
            where = f"{corner_name(process, temp_c)} {device}"
            read = {}
            for analysis, scale in (("dc", "v-sweep"), ("noise", "frequency")):
                path = folder / output_name(device, analysis, temp_c)
                if not path.is_file():
                    raise SweepError(f"{where}: ngspice wrote no {analysis} output")
                read[analysis] = read_wrdata(path.read_text(errors="replace"), f"{where} {analysis}", scale)
            arrays = dc_arrays(read["dc"], device, values, where)
            arrays["gamma"] = gamma(noise_arrays(read["noise"], device, values, where), arrays["gm"], temp_c)
            tables[(device, temp_c)] = arrays
    return tables


# ------------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------------
def run_ngspice(folder: Path, name: str, text: str, where: str) -> float:
    """Run one deck in its own folder; the time it took in seconds."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(text)

    start = time.monotonic()
    try:
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=RUN_LIMIT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SweepError(f"{where}: ngspice did not finish within {RUN_LIMIT_S} s") from None
    seconds = time.monotonic() - start

    if result.returncode != 0:
        log = [line.strip() for line in (folder / f"{name}.log").read_text(errors="replace").splitlines() if line.strip()]
        shown = [line for line in log if line.lower().startswith("error")][:3] or log[-3:]
        raise SweepError(f"{where}: ngspice exited with {result.returncode}: " + " / ".join(shown))
    return seconds


def run_process(process: str, temps: tuple, lengths: dict, library: Path, work: Path) -> Run:
    folder = work / process
    where = f"{process} {', '.join(lengths)}"
    seconds = run_ngspice(folder, "sweep", deck(process, temps, lengths, library), where)
    return Run(process, temps, seconds, process_tables(folder, process, temps, lengths))


def run_processes(runs: dict, lengths: dict, library: Path, work: Path) -> list[Run]:
    lock = threading.Lock()

    def report(text: str):
        with lock:
            print(text, flush=True)

    def one(process: str) -> Run:
        temps = runs[process]
        report(f"{process}: start, {', '.join(f'{temp:g}' for temp in temps)} C")
        result = run_process(process, temps, lengths, library, work)
        report(f"{process}: done in {result.seconds:.1f} s")
        return result

    # One ngspice process for each process corner, at most three at once.
    with ThreadPoolExecutor(max_workers=max(1, min(len(runs), MOST_RUNS, os.cpu_count() or 1))) as pool:
        futures = [pool.submit(one, process) for process in runs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except SweepError as error:
                errors.append(str(error))
    if errors:
        raise SweepError("; ".join(errors))
    return results


# ------------------------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------------------------
def grid_text(device: str, lengths: tuple) -> str:
    text = (f"L {', '.join(f'{value:g}' for value in lengths)} um at W {WIDTH_UM:g} um, one finger; "
            f"VGS {VGS_START:g} to {VGS_STOP:g} V in {VGS_STEP * 1000:g} mV steps; "
            f"VDS {', '.join(f'{value:g}' for value in VDS)} V; "
            f"VBS {', '.join(f'{value:g}' for value in VBS)} V")
    if device.startswith("pfet"):
        text += "; voltages and values are magnitudes, VGS is VSG, VDS is VSD, and VBS -0.2 V puts the body 0.2 V above the source"
    return text


def archive(device: str, corner: str, lengths: tuple, arrays: dict, command: str, version: str,
            seconds: float) -> dict:
    process, temp_c = CORNERS[corner]
    meta = {
        "generated_by":  GENERATOR,
        "command":       command,
        "device":        device,
        "corner":        corner,
        "process":       process,
        "temp_c":        temp_c,
        "width_um":      WIDTH_UM,
        "model_library": MODEL_LIBRARY,
        "ngspice":       version,
        "run_s":         round(seconds, 1),
        "grid":          grid_text(device, lengths),
        "cgg":           "cgg_w is the gate capacitance cgg plus the overlaps cgso, cgdo and cgbo",
        "gamma":         (f"gamma is sid/(4 k T gm), where sid is the drain's short-circuit noise current density "
                          f"at {NOISE_HZ:g} Hz from every noise generator of the device except its flicker noise"),
    }
    content = {
        "l_um": np.array(lengths, dtype=np.float32),
        "vgs":  VGS.astype(np.float32),
        "vds":  VDS.astype(np.float32),
        "vbs":  VBS.astype(np.float32),
    }
    for quantity, name in ARRAYS.items():
        content[name] = arrays[quantity].astype(np.float16 if quantity in HALF_PRECISION else np.float32)
    content["meta"] = np.array(json.dumps(meta))
    return content


def write(out: Path, contents: dict):
    """Write every table or none: each goes to a temporary name first."""
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, content in contents.items():
            temporary = out / f".{name}.partial.npz"
            np.savez_compressed(temporary, **content)
            staged.append((temporary, out / f"{name}.npz"))
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise SweepError(f"cannot write the tables to {out}: {error}") from None
    for temporary, final in staged:
        os.replace(temporary, final)
        print(f"wrote {final}")


def build(corners: list[str], devices: list[str], lengths: list[str] | None, out: Path, command: str,
          work: Path = Path("build/gmid")) -> list[Run]:
    corners = check_corners(corners)
    devices = check_devices(devices)
    by_device = check_lengths(devices, lengths)
    if lengths is not None and out.resolve() == (Path(__file__).resolve().parents[2] / "data" / "gmid"):
        raise SweepError("a sweep of chosen lengths would replace the committed tables; give --out")
    library = model_library()
    version = ngspice_version()

    results = run_processes(by_process(corners), by_device, library, work)

    contents = {}
    for result in results:
        for temp_c in result.temps:
            corner = corner_name(result.process, temp_c)
            for device in devices:
                contents[f"{device}_{corner}"] = archive(device, corner, by_device[device],
                                                         result.tables[(device, temp_c)], command, version,
                                                         result.seconds)
    write(out, contents)
    return results


# ------------------------------------------------------------------------------------------------
# off-node check
# ------------------------------------------------------------------------------------------------
# A lookup is held to these relative limits against a direct operating point wherever VGS
# exceeds Vth - 0.1 V and VDS is at least 0.1 V.
CHECK_LIMITS = {
    "gm_id": 0.02,
    "id_w":  0.02,
    "ft_hz": 0.02,
    "gm_ro": 0.05,
    "sid_w": 0.05,
    "gamma": 0.05,
}
CHECK_MIN_VDS_V    = 0.1
CHECK_VTH_MARGIN_V = 0.1
NODE_CLEARANCE_V   = 0.005
POINT_DECIMALS     = 4
DRAWS_PER_POINT    = 100
POINTS_GENERATOR   = "sursig.gmid.sweep.points_deck"


@dataclass(frozen=True)
class Point:
    l_um: float
    vgs:  float
    vds:  float
    vbs:  float


@dataclass(frozen=True)
class Checked:
    point:  Point
    errors: dict

    @property
    def misses(self) -> tuple:
        return tuple(quantity for quantity, limit in CHECK_LIMITS.items() if abs(self.errors[quantity]) > limit)


def draw_points(characterised: table.Table, count: int, seed: int) -> list[Point]:
    """Points at the table's lengths, off its voltage nodes, where the limits apply."""
    axes = characterised.axes
    generator = np.random.default_rng(seed)
    points = []
    for _ in range(DRAWS_PER_POINT * count):
        l_um = float(generator.choice(axes["l_um"]))
        vbs = round(float(generator.uniform(axes["vbs"][0], axes["vbs"][-1])), POINT_DECIMALS)
        vds = round(float(generator.uniform(CHECK_MIN_VDS_V, axes["vds"][-1])), POINT_DECIMALS)
        vgs = round(float(generator.uniform(axes["vgs"][0], axes["vgs"][-1])), POINT_DECIMALS)
        biases = (("vbs", vbs), ("vds", vds), ("vgs", vgs))
        if any(np.min(np.abs(axes[axis] - value)) < NODE_CLEARANCE_V for axis, value in biases):
            continue
        if vgs <= characterised.at("vth", l_um, vgs, vds, vbs) - CHECK_VTH_MARGIN_V:
            continue
        points.append(Point(l_um, vgs, vds, vbs))
        if len(points) == count:
            return points
    raise SweepError(f"{characterised.name}: only {len(points)} of {count} points found in "
                     f"{DRAWS_PER_POINT * count} draws")


def point_tag(device: str, number: int) -> str:
    return f"{device.split('_')[0]}_p{number}"


def points_deck(corner: str, device: str, points: list[Point], library: Path) -> str:
    """The points as separate devices, each with its own bias, set up as in the sweep's deck."""
    process, temp_c = CORNERS[corner]
    lines = [
        f"points_{corner}: operating points and drain noise of {device} at {len(points)} points, "
        f"{process}, {temp_c:g} C",
        f"* generated by {POINTS_GENERATOR}, do not edit",
        *preamble_lines(process, temp_c, library),
    ]
    previous = "0"
    tags = []
    for number, point in enumerate(points, start=1):
        tag = point_tag(device, number)
        tags.append(tag)
        nodes = (f"d{number}", f"g{number}", f"b{number}")
        lines += [
            f"* point {number}: L {point.l_um:g} um, VGS {point.vgs:g} V, VDS {point.vds:g} V, VBS {point.vbs:g} V",
            f"vg{number:<4} g{number:<4} 0  {point.vgs:g}",
            f"vd{number:<4} d{number:<4} 0  {point.vds:g}",
            f"vb{number:<4} b{number:<4} 0  {point.vbs:g}",
        ]
        if device.startswith("pfet"):
            lines += [f"e{name}{number:<4} {name}p{number:<3} 0  {name}{number:<4} 0  -1" for name in "gdb"]
            nodes = tuple(f"{node[0]}p{number}" for node in nodes)
        lines += device_lines(tag, device, point.l_um, *nodes, previous)
        previous = f"s{tag}"

    probes = " ".join(probe_of(f"x{tag}", device, quantity) for tag in tags for quantity in SAVED)
    noises = " ".join(noise_vector(device, f"x{tag}", part) for tag in tags for part in NOISE_PARTS)
    lines += [
        "",
        *control_lines(),
        f"option temp = {temp_c:g}",
        f"save {probes}",
        "op",
        f"wrdata points_op {probes}",
        "destroy all",
        "delete all",
        f"noise v({previous}) vref dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        f"wrdata points_noise {noises}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_points(folder: Path, corner: str, device: str, points: list[Point]) -> dict:
    """Direct values at the points, as the table gives them: magnitudes, per um of width where they scale."""
    where = f"{corner} {device} points"
    read = {}
    for analysis, scale in (("op", None), ("noise", "frequency")):
        path = folder / f"points_{analysis}"
        if not path.is_file():
            raise SweepError(f"{where}: ngspice wrote no {analysis} output")
        read[analysis] = read_wrdata(path.read_text(errors="replace"), f"{where} {analysis}", scale)
        rows = len(next(iter(read[analysis].values())))
        if rows != 1:
            raise SweepError(f"{where}: the {analysis} output holds {rows} rows, not one")

    raw = {quantity: [] for quantity in SAVED + ("sid",)}
    for number in range(1, len(points) + 1):
        name = f"x{point_tag(device, number)}"
        for quantity in SAVED:
            vector = probe_of(name, device, quantity)
            if vector not in read["op"]:
                raise SweepError(f"{where}: point {number}: ngspice gave no {quantity}")
            raw[quantity].append(float(read["op"][vector][0]))
        parts = {}
        for part in NOISE_PARTS:
            vector = noise_vector(device, name, part)
            if vector not in read["noise"]:
                raise SweepError(f"{where}: point {number}: ngspice gave no {part} noise")
            parts[part] = float(read["noise"][vector][0])
        raw["sid"].append(parts["total"] ** 2 - parts["flicker"] ** 2)

    values = {quantity: np.abs(np.array(raw[quantity])) for quantity in raw}
    direct = {
        "id_w":  values["id"] / WIDTH_UM,
        "gm_w":  values["gm"] / WIDTH_UM,
        "gds_w": values["gds"] / WIDTH_UM,
        "cgg_w": (values["cgg"] + sum(values[overlap] for overlap in OVERLAPS)) / WIDTH_UM,
        "sid_w": np.array(raw["sid"]) / WIDTH_UM,
    }
    for quantity, value in direct.items():
        bad = ~np.isfinite(value) | (value <= 0)
        if bad.any():
            raise SweepError(f"{where}: point {int(np.argmax(bad)) + 1}: {quantity} = {value[bad][0]:g} "
                             f"is not a positive number")
    direct["gm_id"] = direct["gm_w"] / direct["id_w"]
    direct["gm_ro"] = direct["gm_w"] / direct["gds_w"]
    direct["ft_hz"] = direct["gm_w"] / (2 * math.pi * direct["cgg_w"])
    direct["gamma"] = gamma(direct["sid_w"], direct["gm_w"], CORNERS[corner][1])
    return direct


def compare(characterised: table.Table, points: list[Point], direct: dict) -> list[Checked]:
    """Each point's relative error of the lookup against the direct value, quantity by quantity."""
    biases = {axis: np.array([getattr(point, axis) for point in points]) for axis in ("l_um", "vgs", "vds", "vbs")}
    errors = {}
    for quantity in CHECK_LIMITS:
        if quantity not in direct or len(direct[quantity]) != len(points):
            raise SweepError(f"{characterised.name}: direct values of {quantity} are missing for some points")
        looked = characterised.at(quantity, biases["l_um"], biases["vgs"], biases["vds"], biases["vbs"])
        with np.errstate(divide="ignore", invalid="ignore"):
            errors[quantity] = np.asarray(looked, dtype=float) / np.asarray(direct[quantity], dtype=float) - 1
        bad = ~np.isfinite(errors[quantity])
        if bad.any():
            point = points[int(np.argmax(bad))]
            raise SweepError(f"{characterised.name}: the {quantity} error is not finite at L {point.l_um:g} um, "
                             f"VGS {point.vgs:g} V, VDS {point.vds:g} V, VBS {point.vbs:g} V")
    return [Checked(point, {quantity: float(errors[quantity][index]) for quantity in CHECK_LIMITS})
            for index, point in enumerate(points)]


def check_points(characterised: table.Table, points: list[Point], library: Path, folder: Path) -> list[Checked]:
    corner, device = characterised.corner, characterised.device
    run_ngspice(folder, "points", points_deck(corner, device, points, library), f"{corner} {device} points")
    return compare(characterised, points, read_points(folder, corner, device, points))


def worst(checked: list[Checked]) -> dict:
    """For each quantity, the point with the greatest error in magnitude, the first of equals."""
    if not checked:
        raise SweepError("no checked points to pick the worst from")
    return {quantity: max(checked, key=lambda one: abs(one.errors[quantity])) for quantity in CHECK_LIMITS}


def point_text(one: Checked) -> str:
    point = one.point
    return f"L {point.l_um:g} um, VGS {point.vgs:.4f} V, VDS {point.vds:.4f} V, VBS {point.vbs:.4f} V"


def error_text(one: Checked) -> str:
    return "  ".join(f"{quantity} {100 * one.errors[quantity]:+6.2f} %" for quantity in CHECK_LIMITS)


def summary_lines(results: list[tuple]) -> list[str]:
    """The worst error of each quantity for each device and corner, then every miss with its figures."""
    header = f"{'device':<14} {'corner':<7} {'points':>6}  " + "  ".join(f"{quantity:>8}" for quantity in CHECK_LIMITS)
    lines = [header + "  misses"]
    misses = []
    for device, corner, checked in results:
        picked = worst(checked)
        figures = "  ".join(f"{100 * picked[quantity].errors[quantity]:+7.2f}%" for quantity in CHECK_LIMITS)
        missed = [one for one in checked if one.misses]
        lines.append(f"{device:<14} {corner:<7} {len(checked):>6}  {figures}  {len(missed)}")
        misses += [f"miss: {device} {corner} at {point_text(one)}: {', '.join(one.misses)}; {error_text(one)}"
                   for one in missed]
    limits = ", ".join(f"{quantity} {100 * limit:g} %" for quantity, limit in CHECK_LIMITS.items())
    return lines + (misses or ["no point missed its limit"]) + [f"limits: {limits}"]
