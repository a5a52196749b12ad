# ------------------------------------------------------------------------------------------------
# table.py  gm/ID table lookup and inversion
# ------------------------------------------------------------------------------------------------
import json
import math
import numbers
import zipfile
import zlib
from dataclasses import dataclass, field
from functools import cached_property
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

    nodes:     np.ndarray
    start:     np.ndarray
    weight:    np.ndarray
    repeated:  dict = field(default_factory=dict, compare=False, repr=False)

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

    def locate(self, values: np.ndarray, repeat: int = 1) -> tuple[np.ndarray, np.ndarray]:
        """Node indices and weights, each of shape (points, stencil width times repeat).

        A repeat lays the stencil out again for each row of another axis's stencil before it.
        """
        nodes = self.nodes
        interval = self.inner.searchsorted(values, side="right")
        fraction = (values - nodes[interval]) / self.steps[interval]
        powers = fraction[:, None, None] ** POWERS
        weights = np.matmul(powers, self.weight[interval])[:, 0, :]
        columns = self.columns(self.weight.shape[2] * repeat)
        indices = self.start[interval][:, None] + columns
        return indices, weights if repeat == 1 else weights[:, columns]

    @cached_property
    def steps(self) -> np.ndarray:
        return np.diff(self.nodes)

    @cached_property
    def inner(self) -> np.ndarray:
        """The nodes but the first and the last, whose search gives the interval of a value."""
        return self.nodes[1:-1]

    def columns(self, count: int) -> np.ndarray:
        """0 to width - 1 over and over, count in all: the stencil's nodes repeated."""
        if count not in self.repeated:
            self.repeated[count] = np.arange(count) % self.weight.shape[2]
        return self.repeated[count]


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
        return self.values((quantity,), l_um, vgs, vds, vbs)[0]

    def values(self, quantities, l_um, vgs, vds, vbs=0.0) -> tuple:
        """Several quantities at the same points from one stencil; scalars give floats."""
        self._check_quantities(quantities)
        values = np.broadcast_arrays(*self._numbers((("L", l_um), ("VBS", vbs), ("VDS", vds), ("VGS", vgs))))
        shape = values[0].shape
        self._check_length(values[0])
        located = [self._locate_axis(axis, value.ravel()) for axis, value in zip(AXES[:3], values)]
        offset, weight = self._stencil(*located)
        gate = self._locate_axis("vgs", values[3].ravel(), self._cells(offset))
        found = self._derive(quantities, *self._whole_stencil(offset, weight, *gate))
        return tuple(shaped(value.reshape(shape)) for value in found)

    def curves(self, l_um, vds, vbs=0.0) -> "Curves":
        """The table located at points of L, VDS and VBS, for many lookups along VGS at each."""
        values = np.broadcast_arrays(*self._numbers((("L", l_um), ("VBS", vbs), ("VDS", vds))))
        self._check_length(values[0])
        located = [self._locate_axis(axis, value.ravel()) for axis, value in zip(AXES, values)]
        return Curves(self, *self._stencil(*located))

    def falling_part(self, l_um: float, vds: float, vbs: float = 0.0) -> FallingPart:
        """The VGS span from the greatest gm/ID at a node up to the node where gm/ID stops falling."""
        return self._falling_parts(self.curves(l_um, vds, vbs))[0]

    def vgs_for_gm_id(self, gm_id, l_um, vds, vbs=0.0):
        """A VGS where gm/ID equals gm_id; arrays broadcast and give an array of VGS.

        Bisection over the falling part, with all points stepping together. Each step keeps gm/ID
        above gm_id at the low end and not above it at the high end, so the answer is a true
        crossing even where the cubic pieces are not monotonic between nodes.
        """
        inputs = (("gm/ID", gm_id), ("L", l_um), ("VDS", vds), ("VBS", vbs))
        scalar = not any(np.ndim(value) for _, value in inputs)
        values = np.broadcast_arrays(*self._numbers(inputs, finite=True))
        shape = values[0].shape
        gm_id, l_um, vds, vbs = (value.ravel() for value in values)

        curves = self.curves(l_um, vds, vbs)
        parts = self._falling_parts(curves)
        for target, length, drain, body, part in zip(gm_id, l_um, vds, vbs, parts):
            if not part.gm_id_low <= target <= part.gm_id_high:
                raise TableError(
                    f"{self.name}: gm/ID = {target:g} S/A is outside the {part.gm_id_low:.3g} to "
                    f"{part.gm_id_high:.3g} S/A reachable at L = {length:g} um, VDS = {drain:g} V, "
                    f"VBS = {body:g} V, where gm/ID falls from VGS = {part.vgs_low:g} V to {part.vgs_high:g} V")

        low = np.array([part.vgs_low for part in parts])
        high = np.array([part.vgs_high for part in parts])
        low, high = bisect(lambda middles: curves.at("gm_id", middles) > gm_id[:, None], low, high,
                           BISECTION_STEPS)
        found = 0.5 * (low + high)
        return float(found[0]) if scalar else found.reshape(shape)

    def _falling_parts(self, curves: "Curves") -> list[FallingPart]:
        vgs = self.axes["vgs"]
        count = vgs.size
        gm_id = curves.at("gm_id", np.broadcast_to(vgs, (curves.size, count)))
        parts = []
        for row in gm_id:
            # greatest gm/ID, last of equals
            peak = count - 1 - int(np.argmax(row[::-1]))

            # last node of the falling run
            stops = np.flatnonzero(~(row[peak + 1:] < row[peak:-1]))
            end = peak + int(stops[0]) if stops.size else count - 1

            parts.append(FallingPart(float(vgs[peak]), float(vgs[end]), float(row[peak]), float(row[end])))
        return parts

    # ---- inputs ----
    def _check_quantities(self, quantities):
        for quantity in quantities:
            if quantity not in QUANTITIES:
                raise TableError(f"{self.name}: unknown quantity {quantity!r}; the table gives {', '.join(QUANTITIES)}")

    def _numbers(self, inputs, finite: bool = False) -> list[np.ndarray]:
        """Each (label, value) as an array of floats; a bool, a string or, where finite, a NaN fails."""
        arrays = []
        for label, value in inputs:
            if value is None or isinstance(value, (bool, np.bool_)):
                raise TableError(f"{self.name}: {label} = {value!r} must be a finite number")
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise TableError(f"{self.name}: {label} = {value!r}, but values must be numbers or arrays "
                                 f"of numbers") from None
            if finite and not np.all(np.isfinite(array)):
                raise TableError(f"{self.name}: {label} = {float(array[~np.isfinite(array)].flat[0])!r} "
                                 f"must be a finite number")
            arrays.append(array)
        return arrays

    def _check_length(self, l_um: np.ndarray):
        if self.device.startswith("pfet"):
            short = l_um < PFET_MIN_L_UM - SLACK
            if short.any():
                raise TableError(f"{self.name}: L = {l_um[short].flat[0]:g} um is under the "
                                 f"{PFET_MIN_L_UM} um minimum length of {self.device}")

    # ---- interpolation ----
    def _locate_axis(self, axis: str, value: np.ndarray, repeat: int = 1) -> tuple[np.ndarray, np.ndarray]:
        nodes = self.axes[axis]
        if value.size and not nodes[0] <= value.min() <= value.max() <= nodes[-1]:
            outside = ~((value >= nodes[0] - SLACK) & (value <= nodes[-1] + SLACK))
            if outside.any():
                label, unit = LABELS[axis]
                raise TableError(f"{self.name}: {label} = {value[outside].flat[0]:g} {unit} is outside "
                                 f"the table's {label} range of {nodes[0]:g} to {nodes[-1]:g} {unit}")
            value = np.minimum(np.maximum(value, nodes[0]), nodes[-1])
        return self.grid[axis].locate(value, repeat)

    def _stencil(self, length, body, drain) -> tuple[np.ndarray, np.ndarray]:
        """Flat offsets of the VGS rows in the stencil of L, VBS and VDS, and their weights.

        Both have one row for each point, in the order of L, then VBS, then VDS, each entry repeated
        for the VGS stencil after it. The weights multiply in the axes' order, L first, so that every
        lookup of a point gives the same float.
        """
        (length_index, length_weight), (body_index, body_weight), (drain_index, drain_weight) = length, body, drain
        points = length_index.shape[0]
        sizes = [self.axes[axis].size for axis in AXES]
        length_index = (length_index * sizes[1]).reshape(points, -1, 1, 1)
        offset = ((length_index + body_index.reshape(points, 1, -1, 1)) * sizes[2]
                  + drain_index.reshape(points, 1, 1, -1)) * sizes[3]
        weight = (length_weight.reshape(points, -1, 1, 1) * body_weight.reshape(points, 1, -1, 1)
                  * drain_weight.reshape(points, 1, 1, -1))
        width = self.grid["vgs"].weight.shape[2]
        return (np.repeat(offset.reshape(points, -1), width, axis=1),
                np.repeat(weight.reshape(points, -1), width, axis=1))

    def _cells(self, offset: np.ndarray) -> int:
        """The number of VGS rows in a stencil of L, VBS and VDS."""
        return offset.shape[1] // self.grid["vgs"].weight.shape[2]

    @staticmethod
    def _whole_stencil(offset, weight, gate_index, gate_weight) -> tuple[np.ndarray, np.ndarray]:
        """Flat indices and weights of the stencil of all four axes, from the VGS stencil repeated."""
        return offset + gate_index, weight * gate_weight

    def _derive(self, quantities, flat, weight) -> list[np.ndarray]:
        """Each quantity from the interpolated base quantities, each base quantity interpolated once."""
        base = {}

        # Keep the stencil on the last, contiguous axis. numpy then sums each row in the same order
        # for any number of points, so an array lookup gives the floats of a point at a time.
        def part(name):
            if name not in base:
                total = (self.arrays[name].take(flat) * weight).sum(axis=1)
                base[name] = np.exp(total) if name in LOGARITHMIC else total
            return base[name]

        found = []
        for quantity in quantities:
            if quantity == "gm_id":
                found.append(part("gm_w") / part("id_w"))
            elif quantity == "gm_ro":
                found.append(part("gm_w") / part("gds_w"))
            elif quantity == "ft_hz":
                found.append(part("gm_w") / (2 * math.pi * part("cgg_w")))
            elif quantity == "sid_w":
                found.append(4 * BOLTZMANN * self.temp_k * part("gamma") * part("gm_w"))
            else:
                found.append(part(quantity))
        return found


def shaped(value: np.ndarray):
    return float(value) if value.ndim == 0 else value


# ------------------------------------------------------------------------------------------------
# curves along VGS
# ------------------------------------------------------------------------------------------------
class Curves:
    """A table located in L, VBS and VDS at a number of points, looked up along VGS at each.

    A lookup here multiplies and sums in the same order as Table.at, so it gives the same float.
    """

    def __init__(self, table: Table, offset: np.ndarray, weight: np.ndarray):
        self.table  = table
        self.offset = offset
        self.weight = weight
        self.size   = offset.shape[0]

    def point(self, index: int) -> "Curves":
        return Curves(self.table, self.offset[index:index + 1], self.weight[index:index + 1])

    def at(self, quantity: str, vgs):
        return self.values((quantity,), vgs)[0]

    def values(self, quantities, vgs) -> tuple:
        """Quantities at vgs, whose first axis runs over the points; one point takes any shape."""
        table = self.table
        table._check_quantities(quantities)
        (vgs,) = table._numbers((("VGS", vgs),))
        shape = vgs.shape
        if self.size > 1 and shape[:1] != (self.size,):
            raise TableError(f"{table.name}: VGS of shape {shape} does not run over {self.size} points")
        columns = vgs.size // self.size
        gate = table._locate_axis("vgs", vgs.ravel(), table._cells(self.offset))
        offset, weight = self.offset, self.weight
        if columns > 1:
            offset, weight = np.repeat(offset, columns, axis=0), np.repeat(weight, columns, axis=0)
        found = table._derive(quantities, *table._whole_stencil(offset, weight, *gate))
        return tuple(shaped(value.reshape(shape)) for value in found)


# ------------------------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------------------------
# Steps of a bisection taken in one lookup of the 2^depth - 1 middles that they could visit. Four
# steps, 15 middles, gave the shortest sizing run of depths 3 to 6.
BISECTION_DEPTH = 4


def bisect(rises, low, high, steps: int, depth: int = BISECTION_DEPTH) -> tuple[np.ndarray, np.ndarray]:
    """The intervals that `steps` halvings of [low, high] leave, for arrays of searches at once.

    rises(middles) is True where a search moves its low end up to the middle; middles has one row
    for each search. Each middle is 0.5 (low + high) of the interval that a halving at a time
    would hold, so the intervals are those of the step-by-step bisection to the last bit.
    """
    lows = np.array(low, dtype=float).ravel().tolist()
    highs = np.array(high, dtype=float).ravel().tolist()
    done = 0
    while done < steps:
        levels = min(depth, steps - done)
        trees = [halvings(first, last, levels) for first, last in zip(lows, highs)]
        moves = np.asarray(rises(np.array([edges[1:-1] for edges in trees])), dtype=bool).tolist()

        # the path that a halving at a time takes through the middles
        for search, (edges, row) in enumerate(zip(trees, moves)):
            first, last = 0, len(edges) - 1
            for _ in range(levels):
                middle = (first + last) // 2
                if row[middle - 1]:
                    first = middle
                else:
                    last = middle
            lows[search], highs[search] = edges[first], edges[last]
        done += levels
    return np.array(lows), np.array(highs)


def halvings(low: float, high: float, levels: int) -> list[float]:
    """The ends of the 2^levels intervals that halving [low, high] levels times makes, in order."""
    edges = [low, high]
    for _ in range(levels):
        finer = [low]
        for left, right in zip(edges, edges[1:]):
            finer += (0.5 * (left + right), right)
        edges = finer
    return edges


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
