# ------------------------------------------------------------------------------------------------
# route.py  rectangles, wires, via stacks and port labels
# ------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

from sursig.layout import rules
from sursig.layout.rules import CUTS, LABELS, LAYERS, METAL_AREA, METAL_WIDTH, METALS

Rect = tuple[float, float, float, float]


# ================================================================================================
# Rectangles
# ================================================================================================

def rect(x0: float, y0: float, x1: float, y1: float) -> Rect:
    """A rectangle on the grid with its corners in order."""
    return (rules.snap(min(x0, x1)), rules.snap(min(y0, y1)), rules.snap(max(x0, x1)), rules.snap(max(y0, y1)))


def width(box: Rect) -> float:
    return round(box[2] - box[0], 3)


def height(box: Rect) -> float:
    return round(box[3] - box[1], 3)


def area(box: Rect) -> float:
    return width(box) * height(box)


def center(box: Rect) -> tuple[float, float]:
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def grow(box: Rect, dx: float, dy: float | None = None) -> Rect:
    dy = dx if dy is None else dy
    return rect(box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def shift(box: Rect, dx: float, dy: float) -> Rect:
    return rect(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def bounds(boxes) -> Rect:
    boxes = list(boxes)
    return rect(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def fit_area(box: Rect, minimum: float, along: str = "x") -> Rect:
    """box stretched evenly along one axis until its area reaches minimum."""
    if area(box) >= minimum - 1e-9:
        return box
    across = height(box) if along == "x" else width(box)
    length = width(box) if along == "x" else height(box)
    extra  = rules.snap_up((minimum / across - length) / 2)
    return grow(box, extra, 0.0) if along == "x" else grow(box, 0.0, extra)


def layer_of(name: str) -> tuple[int, int]:
    if name not in LAYERS:
        raise ValueError(f"unknown layer {name}; the layers are {', '.join(LAYERS)}")
    return LAYERS[name]


def rectangle(cell: gdstk.Cell, layer: str, box: Rect) -> Rect:
    """Draw box on a named layer; every corner must already lie on the grid."""
    number, datatype = layer_of(layer)
    for value in box:
        rules.units(value)
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"empty rectangle {box} on {layer}")
    cell.add(gdstk.rectangle((box[0], box[1]), (box[2], box[3]), layer=number, datatype=datatype))
    return box


def wire(cell: gdstk.Cell, layer: str, start: tuple[float, float], end: tuple[float, float],
         wire_width: float) -> Rect:
    """A straight wire between two points on its centre line, ends flush with the points."""
    if layer in METAL_WIDTH and wire_width < METAL_WIDTH[layer] - 1e-9:
        raise ValueError(f"{layer} wire of {wire_width} um is under the {METAL_WIDTH[layer]} um minimum width")
    half = wire_width / 2
    if abs(start[1] - end[1]) < 1e-9:
        box = rect(start[0], start[1] - half, end[0], end[1] + half)
    elif abs(start[0] - end[0]) < 1e-9:
        box = rect(start[0] - half, start[1], end[0] + half, end[1])
    else:
        raise ValueError(f"{layer} wire from {start} to {end} is neither horizontal nor vertical")
    if layer in METAL_AREA:
        box = fit_area(box, METAL_AREA[layer], "x" if width(box) >= height(box) else "y")
    return rectangle(cell, layer, box)


def label(cell: gdstk.Cell, layer: str, text: str, x: float, y: float) -> None:
    """A port name on a metal's text purpose, at a point that lies on the metal."""
    if layer not in LABELS:
        raise ValueError(f"no label purpose for {layer}; labels go on {', '.join(LABELS)}")
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (rules.snap(x), rules.snap(y)), layer=number, texttype=texttype))


# ================================================================================================
# Contact rows
# ================================================================================================

def cut_row(count_span: float, size: float, space: float, margin: float) -> tuple[int, float]:
    """How many cuts fit in a span with margin at each end, and the offset that centres them."""
    pitch = size + space
    count = int((count_span - 2 * margin + space) // pitch + 1e-6)
    if count < 1:
        return 0, 0.0
    used = count * pitch - space
    return count, rules.snap_down((count_span - used) / 2)


def cuts_along(cell: gdstk.Cell, layer: str, box: Rect, size: float, space: float,
               margin: float) -> list[Rect]:
    """A row or column of square cuts centred in box, along its longer side."""
    along_x  = width(box) >= height(box)
    span     = width(box) if along_x else height(box)
    count, offset = cut_row(span, size, space, margin)
    low      = box[0] if along_x else box[1]
    return place_cuts(cell, layer, box, size, [low + offset + index * (size + space) for index in range(count)])


def spread_cuts(cell: gdstk.Cell, layer: str, box: Rect, size: float, pitch: float,
                margin: float) -> list[Rect]:
    """Single cuts centred in box along its longer side, at most pitch apart, the outer two margin from its ends."""
    along_x = width(box) >= height(box)
    span    = width(box) if along_x else height(box)
    free    = span - 2 * margin - size
    if free < -1e-9:
        return []
    count   = 1 if free < 1e-9 else math.ceil(free / pitch - 1e-9) + 1
    step    = free / (count - 1) if count > 1 else 0.0
    first   = margin if count > 1 else (span - size) / 2
    low     = box[0] if along_x else box[1]
    return place_cuts(cell, layer, box, size, [rules.snap(low + first + index * step) for index in range(count)])


def place_cuts(cell: gdstk.Cell, layer: str, box: Rect, size: float, starts: list) -> list[Rect]:
    """Square cuts on the middle line of box along its longer side, each from its start."""
    along_x = width(box) >= height(box)
    middle  = center(box)[1] if along_x else center(box)[0]
    placed  = []
    for start in starts:
        if along_x:
            cut = rect(start, middle - size / 2, start + size, middle + size / 2)
        else:
            cut = rect(middle - size / 2, start, middle + size / 2, start + size)
        placed.append(rectangle(cell, layer, cut))
    return placed


# ================================================================================================
# Via stacks
# ================================================================================================

@dataclass(frozen=True)
class ViaStack:
    pads: dict      # metal name to its landing rectangle
    bbox: Rect


def cut_between(lower: str, upper: str):
    order = list(METALS)
    if lower not in order or upper not in order:
        raise ValueError(f"a via stack joins two of {', '.join(METALS)}, not {lower} and {upper}")
    if order.index(upper) <= order.index(lower):
        raise ValueError(f"a via stack goes upward, and {upper} is not above {lower}")
    return CUTS[order.index(lower):order.index(upper)]


def via_stack(cell: gdstk.Cell, lower: str, upper: str, x: float, y: float, columns: int = 1,
              rows: int = 1, along: str = "x") -> ViaStack:
    """Cuts from lower to upper metal centred on (x, y), with every landing pad legal on its own.

    Each pad meets the all-round enclosure across along and the one-side enclosure on the
    two ends along it, and is stretched along it to the metal's minimum area.
    """
    if columns < 1 or rows < 1:
        raise ValueError(f"a via stack needs at least one cut a side, not {columns} by {rows}")
    if along not in ("x", "y"):
        raise ValueError(f"along is x or y, not {along}")
    levels = cut_between(lower, upper)

    needs = {}
    for cut in levels:
        array = rect(x - (columns * cut.pitch - cut.space) / 2, y - (rows * cut.pitch - cut.space) / 2,
                     x + (columns * cut.pitch - cut.space) / 2, y + (rows * cut.pitch - cut.space) / 2)
        for index in range(columns):
            for row in range(rows):
                x0 = array[0] + index * cut.pitch
                y0 = array[1] + row * cut.pitch
                rectangle(cell, cut.layer, rect(x0, y0, x0 + cut.size, y0 + cut.size))
        for metal, around, end in ((cut.below, cut.below_all, cut.below_end), (cut.above, cut.above_all, cut.above_end)):
            pad = grow(array, end, around) if along == "x" else grow(array, around, end)
            needs.setdefault(metal, []).append(pad)

    pads = {}
    for metal, boxes in needs.items():
        pad = bounds(boxes)
        pad = grow(pad, max(0.0, rules.snap_up((METAL_WIDTH[metal] - width(pad)) / 2)),
                   max(0.0, rules.snap_up((METAL_WIDTH[metal] - height(pad)) / 2)))
        pads[metal] = rectangle(cell, metal, fit_area(pad, METAL_AREA[metal], along))
    return ViaStack(pads, bounds(pads.values()))

