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

GENERATOR     = "sursig tables"
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS       = ("tt", "ss", "ff")
TEMP_C        = 27.0
WIDTH_UM      = 5.0

MIN_LENGTH_UM = {"nfet_01v8_lvt": NFET_MIN_L_UM, "pfet_01v8_lvt": PFET_MIN_L_UM}
LENGTHS_UM = {
    "nfet_01v8_lvt": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
}
DEVICES = tuple(LENGTHS_UM)

VGS_START, VGS_STOP, VGS_STEP = 0.0,  1.5,  0.025
VDS_START, VDS_STOP, VDS_STEP = 0.05, 1.45, 0.1
VGS = np.round(np.linspace(VGS_START, VGS_STOP, round((VGS_STOP - VGS_START) / VGS_STEP) + 1), 6)
VDS = np.round(np.linspace(VDS_START, VDS_STOP, round((VDS_STOP - VDS_START) / VDS_STEP) + 1), 6)
VBS = (-0.6, -0.3, 0.0)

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
}
PER_WIDTH = ("id", "gm", "gds", "cgg")

# A corner takes seconds; the limit only guards against a hung run.
RUN_LIMIT_S  = 600
GRID_SLACK_V = 1e-6


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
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
    for corner in corners:
        if corner not in CORNERS:
            raise SweepError(f"unknown corner {corner!r}: the tables are made at {', '.join(CORNERS)}")
    return list(dict.fromkeys(corners))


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
def instance(device: str, l_um: float) -> str:
    return f"x{device.split('_')[0]}_l{l_um:g}".replace(".", "p")


def probe(device: str, l_um: float, quantity: str) -> str:
    return f"@m.{instance(device, l_um)}.msky130_fd_pr__{device}[{quantity}]"


def output_name(device: str, vbs: float) -> str:
    return f"{device}_vbs{vbs:g}"


def deck(corner: str, lengths: dict, library: Path) -> str:
    nodes = {"nfet_01v8_lvt": "d  g  0  b ", "pfet_01v8_lvt": "dp gp 0  bp"}
    lines = [
        f"gmid_{corner}: gm/ID sweep of {', '.join(lengths)} at {corner}, {TEMP_C:g} C",
        f"* generated by {GENERATOR}, do not edit",
        f".lib {library} {corner}",
        f".temp {TEMP_C:g}",
        "",
        "* Tighten the tolerances far below the defaults, so that a device's values do not depend on",
        "* which other devices share the deck and a one-length rebuild matches the full table.",
        ".options reltol=1e-6 vntol=1e-10",
        "",
        "* bias sources",
        f"vgs   g   0  {VGS_START:g}",
        f"vds   d   0  {VDS_START:g}",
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
    lines.append("* devices")
    for device, values in lengths.items():
        for l_um in values:
            lines.append(f"{instance(device, l_um):<12} {nodes[device]}  sky130_fd_pr__{device}  "
                         f"W={WIDTH_UM:g} L={l_um:g} nf=1 m=1")

    lines += [
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(g) v(d) v(b)",
    ]
    for device, values in lengths.items():
        for l_um in values:
            lines.append("save " + " ".join(probe(device, l_um, quantity) for quantity in SAVED))

    # A variable can only end a word in ngspice, so the output names end in the body voltage.
    lines.append(f"foreach body {' '.join(f'{vbs:g}' for vbs in VBS)}")
    lines.append("  alter vbs dc = $body")
    lines.append(f"  dc vgs {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g} vds {VDS_START:g} {VDS_STOP:g} {VDS_STEP:g}")
    for device, values in lengths.items():
        vectors = " ".join(probe(device, l_um, quantity) for l_um in values for quantity in SAVED)
        lines.append(f"  wrdata {device}_vbs$body v(g) v(d) v(b) {vectors}")
    lines += [
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------------------------
def read_wrdata(text: str, where: str) -> dict:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{where}: the output is empty")
    names = lines[0].split()
    if not names or not names[0].startswith("v-sweep"):
        raise SweepError(f"{where}: the output has no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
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


def device_slice(columns: dict, device: str, lengths: tuple, vbs: float, where: str) -> dict:
    """Arrays of shape (nL, nVDS, nVGS) for one body voltage, as magnitudes."""
    expected = VGS.size * VDS.size
    rows = len(next(iter(columns.values())))
    if rows != expected:
        raise SweepError(f"{where}: {device} output holds {rows} points, the grid has {expected}")

    # grid check
    sweep = {"v(g)": np.tile(VGS, VDS.size), "v(d)": np.repeat(VDS, VGS.size), "v(b)": np.full(expected, vbs)}
    for name, values in sweep.items():
        if name not in columns:
            raise SweepError(f"{where}: {device} output lacks {name}")
        if np.max(np.abs(columns[name] - values)) > GRID_SLACK_V:
            raise SweepError(f"{where}: {device} output {name} does not follow the sweep grid")

    arrays = {quantity: [] for quantity in QUANTITIES}
    for l_um in lengths:
        values = {}
        for quantity in SAVED:
            name = probe(device, l_um, quantity)
            if name not in columns:
                raise SweepError(f"{where}: {device} L {l_um:g} um: ngspice gave no {quantity}")
            column = columns[name]
            bad = ~np.isfinite(column)
            if bad.any():
                first = int(np.argmax(bad))
                raise SweepError(f"{where}: {device} L {l_um:g} um: {quantity} is not a number at {int(bad.sum())} "
                                 f"points, first at VBS {vbs:g} V, VDS {sweep['v(d)'][first]:g} V, "
                                 f"VGS {sweep['v(g)'][first]:g} V")
            values[quantity] = column.reshape(VDS.size, VGS.size)

        # ngspice's cgg leaves out the overlap capacitances, which the gate also charges.
        values["cgg"] = values["cgg"] + sum(values[overlap] for overlap in OVERLAPS)

        for quantity in QUANTITIES:
            value = values[quantity]
            if device.startswith("pfet"):
                value = np.abs(value)
            if quantity in PER_WIDTH:
                value = value / WIDTH_UM
            arrays[quantity].append(value)
    return {quantity: np.array(stack) for quantity, stack in arrays.items()}


def corner_tables(folder: Path, corner: str, lengths: dict) -> dict:
    tables = {}
    for device, values in lengths.items():
        slices = []
        for vbs in VBS:
            path = folder / output_name(device, vbs)
            where = f"{corner} {device} at VBS {vbs:g} V"
            if not path.is_file():
                raise SweepError(f"{where}: ngspice wrote no output")
            slices.append(device_slice(read_wrdata(path.read_text(errors="replace"), where), device, values, vbs, where))
        tables[device] = {quantity: np.stack([part[quantity] for part in slices], axis=1) for quantity in QUANTITIES}
    return tables


# ------------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------------
def run_corner(corner: str, lengths: dict, library: Path, work: Path) -> Corner:
    folder = work / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(corner, lengths, library))

    start = time.monotonic()
    try:
        with open(folder / "sweep.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=RUN_LIMIT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SweepError(f"{corner} {', '.join(lengths)}: ngspice did not finish within {RUN_LIMIT_S} s") from None
    seconds = time.monotonic() - start

    if result.returncode != 0:
        log = [line.strip() for line in (folder / "sweep.log").read_text(errors="replace").splitlines() if line.strip()]
        shown = [line for line in log if line.lower().startswith("error")][:3] or log[-3:]
        raise SweepError(f"{corner} {', '.join(lengths)}: ngspice exited with {result.returncode}: " + " / ".join(shown))
    return Corner(corner, seconds, corner_tables(folder, corner, lengths))


def run_corners(corners: list[str], lengths: dict, library: Path, work: Path) -> list[Corner]:
    lock = threading.Lock()

    def report(text: str):
        with lock:
            print(text, flush=True)

    def one(corner: str) -> Corner:
        report(f"{corner}: start")
        result = run_corner(corner, lengths, library, work)
        report(f"{corner}: done in {result.seconds:.1f} s")
        return result

    # One ngspice process for each corner, at most three at once.
    with ThreadPoolExecutor(max_workers=max(1, min(len(corners), os.cpu_count() or 1))) as pool:
        futures = [pool.submit(one, corner) for corner in corners]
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
            f"VDS {VDS_START:g} to {VDS_STOP:g} V in {VDS_STEP:g} V steps; "
            f"VBS {', '.join(f'{value:g}' for value in VBS)} V")
    if device.startswith("pfet"):
        text += "; voltages and values are magnitudes, VGS is VSG, VDS is VSD, and VBS -0.3 V puts the body 0.3 V above the source"
    return text


def archive(device: str, corner: str, lengths: tuple, arrays: dict, command: str, version: str) -> dict:
    meta = {
        "generated_by":  GENERATOR,
        "command":       command,
        "device":        device,
        "corner":        corner,
        "temp_c":        TEMP_C,
        "width_um":      WIDTH_UM,
        "model_library": MODEL_LIBRARY,
        "ngspice":       version,
        "grid":          grid_text(device, lengths),
        "cgg":           "cgg_w is the gate capacitance cgg plus the overlaps cgso, cgdo and cgbo",
    }
    content = {
        "l_um": np.array(lengths, dtype=np.float32),
        "vgs":  VGS.astype(np.float32),
        "vds":  VDS.astype(np.float32),
        "vbs":  np.array(VBS, dtype=np.float32),
    }
    for quantity in QUANTITIES:
        content[ARRAYS[quantity]] = arrays[quantity].astype(np.float32)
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
          work: Path = Path("build/gmid")) -> list[Corner]:
    corners = check_corners(corners)
    devices = check_devices(devices)
    by_device = check_lengths(devices, lengths)
    if lengths is not None and out.resolve() == (Path(__file__).resolve().parents[2] / "data" / "gmid"):
        raise SweepError("a sweep of chosen lengths would replace the committed tables; give --out")
    library = model_library()
    version = ngspice_version()

    results = run_corners(corners, by_device, library, work)

    contents = {}
    for result in results:
        for device in devices:
            name = f"{device}_{result.name}"
            contents[name] = archive(device, result.name, by_device[device], result.tables[device], command, version)
    write(out, contents)
    return results
