# ------------------------------------------------------------------------------------------------
# table.py  gm/ID table lookup and inversion
# ------------------------------------------------------------------------------------------------
import itertools
import json
import math
import numbers
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff")

# The arrays' dimensions, in order.
AXES       = ("l_um", "vbs", "vds", "vgs")
BASE       = ("id_w", "gm_w", "gds_w", "cgg_w", "vth", "vdsat")
DERIVED    = ("gm_id", "gm_ro", "ft_hz")
QUANTITIES = BASE + DERIVED

LABELS = {
    "l_um": ("L",   "um"),
    "vbs":  ("VBS", "V"),
    "vds":  ("VDS", "V"),
    "vgs":  ("VGS", "V"),
}

PFET_MIN_L_UM   = 0.35
BISECTION_STEPS = 30
SLACK           = 1e-9

# Round the float32 axes to 1 uV and 1 pm on loading, so that a query at a nominal grid value
# such as 0.15 um lands on its node instead of just outside the grid.
AXIS_DECIMALS = 6


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class FallingPart:
    vgs_low:    float
    vgs_high:   float
    gm_id_high: float
    gm_id_low:  float


# ------------------------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------------------------
# Size at the grid's lengths where accuracy matters, because linear interpolation across L is
# coarse: tests/test_gmid_table.py::test_between_grid_lengths prints the error at halfway lengths.
@dataclass(frozen=True)
class Table:
    """Linear interpolation in L, VBS, VDS and VGS.

    gm_id, gm_ro and ft_hz are derived on lookup, from the interpolated gm, id, gds and cgg.
    Along VGS this makes gm/ID a ratio of two linear pieces between nodes, which is monotonic
    on each piece, so gm/ID falling at the nodes means it falls everywhere between them.
    """

    device: str
    corner: str
    path:   Path
    meta:   dict
    axes:   dict
    arrays: dict

    @property
    def name(self) -> str:
        return f"{self.device} {self.corner}"

    def at(self, quantity: str, l_um, vgs, vds, vbs=0.0):
        if quantity not in QUANTITIES:
            raise TableError(f"{self.name}: unknown quantity {quantity!r}; the table gives {', '.join(QUANTITIES)}")
        located = self._locate(l_um, vbs, vds, vgs)
        if quantity == "gm_id":
            value = self._interpolate("gm_w", located) / self._interpolate("id_w", located)
        elif quantity == "gm_ro":
            value = self._interpolate("gm_w", located) / self._interpolate("gds_w", located)
        elif quantity == "ft_hz":
            value = self._interpolate("gm_w", located) / (2 * math.pi * self._interpolate("cgg_w", located))
        else:
            value = self._interpolate(quantity, located)
        return float(value) if np.ndim(value) == 0 else value

    def falling_part(self, l_um: float, vds: float, vbs: float = 0.0) -> FallingPart:
        """The VGS span from the greatest gm/ID up to where gm/ID stops falling."""
        vgs = self.axes["vgs"]
        gm_id = self.at("gm_id", l_um, vgs, vds, vbs)

        # greatest gm/ID, last of equals
        peak = vgs.size - 1 - int(np.argmax(gm_id[::-1]))

        # last node of the falling run
        end = peak
        while end + 1 < vgs.size and gm_id[end + 1] < gm_id[end]:
            end += 1

        return FallingPart(float(vgs[peak]), float(vgs[end]), float(gm_id[peak]), float(gm_id[end]))

    def vgs_for_gm_id(self, gm_id: float, l_um: float, vds: float, vbs: float = 0.0) -> float:
        for label, value in (("gm/ID", gm_id), ("L", l_um), ("VDS", vds), ("VBS", vbs)):
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise TableError(f"{self.name}: {label} = {value!r} must be a finite number")

        part = self.falling_part(l_um, vds, vbs)
        if not part.gm_id_low <= gm_id <= part.gm_id_high:
            raise TableError(
                f"{self.name}: gm/ID = {gm_id:g} S/A is outside the {part.gm_id_low:.3g} to "
                f"{part.gm_id_high:.3g} S/A reachable at L = {l_um:g} um, VDS = {vds:g} V, "
                f"VBS = {vbs:g} V, where gm/ID falls from VGS = {part.vgs_low:g} V to {part.vgs_high:g} V")

        low, high = part.vgs_low, part.vgs_high
        for _ in range(BISECTION_STEPS):
            middle = 0.5 * (low + high)
            if self.at("gm_id", l_um, middle, vds, vbs) > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # ---- interpolation ----
    def _locate(self, l_um, vbs, vds, vgs):
        values = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (l_um, vbs, vds, vgs)))
        if self.device.startswith("pfet"):
            short = values[0] < PFET_MIN_L_UM - SLACK
            if short.any():
                raise TableError(f"{self.name}: L = {values[0][short].flat[0]:g} um is under the "
                                 f"{PFET_MIN_L_UM} um minimum length of {self.device}")

        located = []
        for axis, value in zip(AXES, values):
            grid = self.axes[axis]
            outside = ~np.isfinite(value) | (value < grid[0] - SLACK) | (value > grid[-1] + SLACK)
            if outside.any():
                label, unit = LABELS[axis]
                raise TableError(f"{self.name}: {label} = {value[outside].flat[0]:g} {unit} is outside "
                                 f"the table's {label} range of {grid[0]:g} to {grid[-1]:g} {unit}")
            value = np.clip(value, grid[0], grid[-1])
            index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2)
            fraction = (value - grid[index]) / (grid[index + 1] - grid[index])
            located.append((index, fraction))
        return located

    def _interpolate(self, quantity: str, located):
        array = self.arrays[quantity]
        total = 0.0
        for corner in itertools.product((0, 1), repeat=len(AXES)):
            weight = 1.0
            indices = []
            for (index, fraction), upper in zip(located, corner):
                weight = weight * (fraction if upper else 1.0 - fraction)
                indices.append(index + upper)
            total = total + weight * array[tuple(indices)]
        return total


# ------------------------------------------------------------------------------------------------
# loading
# ------------------------------------------------------------------------------------------------
def load(device: str, corner: str, folder="data/gmid") -> Table:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables cover {' and '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables cover {', '.join(CORNERS)}")
    path = Path(folder) / f"{device}_{corner}.npz"
    if not path.is_file():
        raise TableError(f"{path}: table not found; `sursig tables` writes it")

    try:
        archive = np.load(path, allow_pickle=False)
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable npz file ({error})") from None
    if not isinstance(archive, np.lib.npyio.NpzFile):
        raise TableError(f"{path}: not an npz archive of named arrays")
    with archive:
        missing = [name for name in AXES + BASE + ("meta",) if name not in archive.files]
        if missing:
            raise TableError(f"{path}: missing array {', '.join(missing)}")
        try:
            raw = {name: archive[name] for name in AXES + BASE + ("meta",)}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path}: an array cannot be read ({error})") from None

    # axes
    axes = {}
    for axis in AXES:
        values = raw[axis]
        if values.ndim != 1 or values.size < 2 or not np.issubdtype(values.dtype, np.number):
            raise TableError(f"{path}: axis {axis} must be a list of at least two numbers, found shape {values.shape}")
        values = np.round(values.astype(np.float64), AXIS_DECIMALS)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: axis {axis} holds a value that is not finite")
        if not np.all(np.diff(values) > 0):
            raise TableError(f"{path}: axis {axis} is not increasing")
        axes[axis] = values

    # quantities
    shape = tuple(axes[axis].size for axis in AXES)
    arrays = {}
    for quantity in BASE:
        values = raw[quantity]
        if not np.issubdtype(values.dtype, np.number):
            raise TableError(f"{path}: {quantity} holds no numbers")
        if values.shape != shape:
            raise TableError(f"{path}: {quantity} has shape {values.shape}, but the axes "
                             f"{', '.join(AXES)} give {shape}")
        values = values.astype(np.float64)
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {quantity} holds a value that is not finite")
        arrays[quantity] = values

    # meta
    text = raw["meta"]
    if text.ndim != 0 or text.dtype.kind not in "US":
        raise TableError(f"{path}: meta must be one JSON string")
    try:
        meta = json.loads(str(text.item() if text.dtype.kind == "U" else text.item().decode()))
    except (ValueError, UnicodeDecodeError):
        raise TableError(f"{path}: meta is not JSON") from None
    if not isinstance(meta, dict) or not meta.get("generated_by"):
        raise TableError(f"{path}: meta has no generated_by")
    for key, expected in (("device", device), ("corner", corner)):
        found = meta.get(key)
        if found is not None and found != expected:
            raise TableError(f"{path}: meta names {key} {found!r}, but the file is for {expected}")

    return Table(device, corner, path, meta, axes, arrays)
