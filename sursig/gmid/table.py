# ------------------------------------------------------------------------------------------------
# table.py  gm/ID table lookup and inversion
# ------------------------------------------------------------------------------------------------
import json
import math
import numbers
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt_27", "ss_85", "ff_85", "ss_m40")

# The arrays' dimensions, in order.
AXES       = ("l_um", "vbs", "vds", "vgs")
BASE       = ("id_w", "gm_w", "gds_w", "cgg_w", "vth", "vdsat", "gamma")
DERIVED    = ("gm_id", "gm_ro", "ft_hz", "sid_w")
QUANTITIES = BASE + DERIVED

# Quantities that span decades are interpolated as logarithms.
LOGARITHMIC = ("id_w", "gm_w", "gds_w", "cgg_w", "gamma")

LABELS = {
    "l_um": ("L",   "um"),
    "vbs":  ("VBS", "V"),
    "vds":  ("VDS", "V"),
    "vgs":  ("VGS", "V"),
}

BOLTZMANN       = 1.380649e-23
ZERO_CELSIUS_K  = 273.15
PFET_MIN_L_UM   = 0.35
BISECTION_STEPS = 30
SLACK           = 1e-9

# Round the float32 axes to 1 uV and 1 pm on loading, so that a query at a nominal grid value
# such as 0.15 um lands on its node instead of just outside the grid.
AXIS_DECIMALS = 6

# Hermite basis on one interval, as coefficients of 1, t, t^2 and t^3: the rows weight the
# value at the left node, the slope there, the value at the right node and the slope there.
HERMITE = np.array([
    [1.0, 0.0, -3.0,  2.0],
    [0.0, 1.0, -2.0,  1.0],
    [0.0, 0.0,  3.0, -2.0],
    [0.0, 0.0, -1.0,  1.0],
])
POWERS = np.arange(4)


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class FallingPart:
    vgs_low:    float
    vgs_high:   float
    gm_id_high: float
    gm_id_low:  float


def corner_temperature(corner: str) -> float:
    """The temperature in C that a corner name such as ss_85 or ss_m40 carries."""
    _, _, text = corner.partition("_")
    negative = text.startswith("m")
    digits = text[1:] if negative else text
    if not digits.isdigit():
        raise TableError(f"corner {corner!r} names no temperature; corners are named like tt_27 or ss_m40")
    return -float(digits) if negative else float(digits)


# ------------------------------------------------------------------------------------------------
# axes
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Axis:
    """Interpolation weights along one axis, as polynomials in the fraction t of an interval.

    A cubic axis is a piecewise cubic Hermite curve whose slope at each node is that of the
    parabola through the node and its two neighbours, one-sided at the ends. It passes through
    every node, has a continuous slope, and is exact for quadratics.
    """

    nodes:  np.ndarray
    start:  np.ndarray
    weight: np.ndarray

    @classmethod
    def linear(cls, nodes: np.ndarray) -> "Axis":
        intervals = nodes.size - 1
        weight = np.zeros((intervals, 4, 2))
        weight[:, 0, 0] = 1.0
        weight[:, 1, 0] = -1.0
        weight[:, 1, 1] = 1.0
        return cls(nodes, np.arange(intervals), weight)

    @classmethod
    def cubic(cls, nodes: np.ndarray) -> "Axis":
        count = nodes.size
        if count < 3:
            return cls.linear(nodes)

        # slope at each node as weights on all nodes
        slope = np.zeros((count, count))
        for node in range(count):
            first = min(max(node - 1, 0), count - 3)
            three = nodes[first:first + 3]
            for k in range(3):
                others = [three[j] for j in range(3) if j != k]
                slope[node, first + k] = (sum(nodes[node] - other for other in others)
                                          / np.prod([three[k] - other for other in others]))

        width = min(4, count)
        start = np.clip(np.arange(count - 1) - 1, 0, count - width)
        weight = np.zeros((count - 1, 4, width))
        for interval in range(count - 1):
            step = nodes[interval + 1] - nodes[interval]
            left, right = np.zeros(count), np.zeros(count)
            left[interval], right[interval + 1] = 1.0, 1.0
            parts = (left, step * slope[interval], right, step * slope[interval + 1])
            first = start[interval]
            for basis, part in zip(HERMITE, parts):
                weight[interval] += np.outer(basis, part[first:first + width])
        return cls(nodes, start, weight)

    def locate(self, values: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Node indices and weights, each of shape (points, stencil width)."""
        nodes = self.nodes
        interval = np.minimum(np.maximum(np.searchsorted(nodes, values, side="right") - 1, 0), nodes.size - 2)
        fraction = (values - nodes[interval]) / (nodes[interval + 1] - nodes[interval])
        powers = fraction[:, None, None] ** POWERS
        weights = np.matmul(powers, self.weight[interval])[:, 0, :]
        indices = self.start[interval][:, None] + np.arange(self.weight.shape[2])
        return indices, weights


# ------------------------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------------------------
# Size at the grid's lengths where accuracy matters, because interpolation across L is linear
# and coarse: tests/test_gmid_table.py::test_between_grid_lengths prints the error at halfway lengths.
@dataclass(frozen=True)
class Table:
    """Linear interpolation in L, and cubic interpolation in VBS, VDS and VGS.

    id_w, gm_w, gds_w, cgg_w and gamma are interpolated as logarithms, vth and vdsat as values.
    gm_id, gm_ro, ft_hz and sid_w are derived on lookup from the interpolated base quantities,
    with sid_w = 4 k T gamma gm_w at the table's temperature.
    """

    device: str
    corner: str
    path:   Path
    meta:   dict
    axes:   dict
    arrays: dict
    grid:   dict

    @property
    def name(self) -> str:
        return f"{self.device} {self.corner}"

    @property
    def temp_k(self) -> float:
        return ZERO_CELSIUS_K + self.meta["temp_c"]

    def at(self, quantity: str, l_um, vgs, vds, vbs=0.0):
        if quantity not in QUANTITIES:
            raise TableError(f"{self.name}: unknown quantity {quantity!r}; the table gives {', '.join(QUANTITIES)}")
        shape, located = self._locate(l_um, vbs, vds, vgs)
        if quantity == "gm_id":
            value = self._interpolate("gm_w", located) / self._interpolate("id_w", located)
        elif quantity == "gm_ro":
            value = self._interpolate("gm_w", located) / self._interpolate("gds_w", located)
        elif quantity == "ft_hz":
            value = self._interpolate("gm_w", located) / (2 * math.pi * self._interpolate("cgg_w", located))
        elif quantity == "sid_w":
            value = 4 * BOLTZMANN * self.temp_k * self._interpolate("gamma", located) * self._interpolate("gm_w", located)
        else:
            value = self._interpolate(quantity, located)
        value = value.reshape(shape)
        return float(value) if value.ndim == 0 else value

    def falling_part(self, l_um: float, vds: float, vbs: float = 0.0) -> FallingPart:
        """The VGS span from the greatest gm/ID at a node up to the node where gm/ID stops falling."""
        vgs = self.axes["vgs"]
        gm_id = self.at("gm_id", l_um, vgs, vds, vbs)

        # greatest gm/ID, last of equals
        peak = vgs.size - 1 - int(np.argmax(gm_id[::-1]))

        # last node of the falling run
        end = peak
        while end + 1 < vgs.size and gm_id[end + 1] < gm_id[end]:
            end += 1

        return FallingPart(float(vgs[peak]), float(vgs[end]), float(gm_id[peak]), float(gm_id[end]))

    def vgs_for_gm_id(self, gm_id, l_um, vds, vbs=0.0):
        """A VGS where gm/ID equals gm_id; arrays broadcast and give an array of VGS."""
        if not any(np.ndim(value) for value in (gm_id, l_um, vds, vbs)):
            return self._vgs_for_gm_id(gm_id, l_um, vds, vbs)
        try:
            values = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (gm_id, l_um, vds, vbs)))
        except (TypeError, ValueError) as error:
            raise TableError(f"{self.name}: gm/ID, L, VDS and VBS must be numbers or arrays of numbers ({error})") from None
        found = [self._vgs_for_gm_id(*(float(value.flat[index]) for value in values)) for index in range(values[0].size)]
        return np.array(found).reshape(values[0].shape)

    def _vgs_for_gm_id(self, gm_id: float, l_um: float, vds: float, vbs: float) -> float:
        """Bisection over the falling part.

        Each step keeps gm/ID above gm_id at the low end and not above it at the high end, so the
        answer is a true crossing even where the cubic pieces are not monotonic between nodes.
        """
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
        shape = values[0].shape
        if self.device.startswith("pfet"):
            short = values[0] < PFET_MIN_L_UM - SLACK
            if short.any():
                raise TableError(f"{self.name}: L = {values[0][short].flat[0]:g} um is under the "
                                 f"{PFET_MIN_L_UM} um minimum length of {self.device}")

        located = []
        for axis, value in zip(AXES, values):
            nodes = self.axes[axis]
            outside = ~np.isfinite(value) | (value < nodes[0] - SLACK) | (value > nodes[-1] + SLACK)
            if outside.any():
                label, unit = LABELS[axis]
                raise TableError(f"{self.name}: {label} = {value[outside].flat[0]:g} {unit} is outside "
                                 f"the table's {label} range of {nodes[0]:g} to {nodes[-1]:g} {unit}")
            located.append(self.grid[axis].locate(np.minimum(np.maximum(value, nodes[0]), nodes[-1]).ravel()))

        # one index array and one weight array over the stencil of all four axes
        count = len(AXES)
        indices, weight = [], 1.0
        for position, (index, weights) in enumerate(located):
            shape_of = [index.shape[0]] + [1] * count
            shape_of[position + 1] = index.shape[1]
            indices.append(index.reshape(shape_of))
            weight = weight * weights.reshape(shape_of)
        return shape, (tuple(indices), weight)

    def _interpolate(self, quantity: str, located) -> np.ndarray:
        indices, weight = located
        total = (self.arrays[quantity][indices] * weight).reshape(weight.shape[0], -1).sum(axis=1)
        return np.exp(total) if quantity in LOGARITHMIC else total


# ------------------------------------------------------------------------------------------------
# loading
# ------------------------------------------------------------------------------------------------
def file_name(device: str, corner: str) -> str:
    return f"{device}_{corner}.npz"


def load(device: str, corner: str, folder="data/gmid") -> Table:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables cover {' and '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables cover {', '.join(CORNERS)}")
    path = Path(folder) / file_name(device, corner)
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
        if quantity in LOGARITHMIC:
            if not np.all(values > 0):
                raise TableError(f"{path}: {quantity} holds a value that is not positive")
            values = np.log(values)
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
    temp_c = meta.get("temp_c")
    if not isinstance(temp_c, numbers.Real) or isinstance(temp_c, bool) or not math.isfinite(temp_c):
        raise TableError(f"{path}: meta has no temp_c in C")
    if temp_c != corner_temperature(corner):
        raise TableError(f"{path}: meta gives temp_c {temp_c:g} C, but corner {corner} is at "
                         f"{corner_temperature(corner):g} C")

    grid = {axis: Axis.linear(axes[axis]) if axis == "l_um" else Axis.cubic(axes[axis]) for axis in AXES}
    return Table(device, corner, path, meta, axes, arrays, grid)
