# ------------------------------------------------------------------------------------------------
# guard.py  guard-ring closure check in KLayout
# ------------------------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db


# ================================================================================================
# Layers
# ================================================================================================

LAYERS = {
    "tap":  (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "diff": (65, 20),
}


class CheckError(Exception):
    pass


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


def layer_region(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ================================================================================================
# Layout
# ================================================================================================

def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS file {path} not found")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS file {path} is unreadable ({str(error).strip()})") from error

    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"top cell {top_name} not in {path}")

    absent = [layer_text(name) for name in LAYERS if layer_region(layout, top, name).is_empty()]
    if absent:
        raise CheckError(f"no shapes under {top_name} on " + ", ".join(absent))

    return layout, top


def instance_transforms(top, cell):
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    return [item.trans() * item.inst_trans() for item in iterator.each()]


# ================================================================================================
# Geometry
# ================================================================================================

def strict(region):
    # Merge with minimum coherence so that a ring closed only at a corner point stays open.
    region.min_coherence = True
    return region


def ring_holes(layout, top):
    ring = strict(layer_region(layout, top, "tap") & layer_region(layout, top, "psdm"))

    holes = []
    for piece in ring.merged().each():
        holes.extend(db.Region(hole) for hole in strict(db.Region(piece)).holes().each())
    return holes


def gate_region(layout, cell):
    return (layer_region(layout, cell, "poly") & layer_region(layout, cell, "diff")).merged()


def point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# ================================================================================================
# Check
# ================================================================================================

def check_guarded(layout, top, name, holes):
    cell = layout.cell(name)
    if cell is None:
        return False, f"guard {name}: cell not in the layout"

    transforms = instance_transforms(top, cell)
    if not transforms:
        return False, f"guard {name}: not instantiated under {top.name}"

    gates = gate_region(layout, cell)
    if gates.is_empty():
        return False, (f"guard {name}: no gate "
                       f"({layer_text('poly')} and {layer_text('diff')}) in the cell")

    if not holes:
        return False, (f"guard {name}: open, no piece of p+ tap "
                       f"({layer_text('tap')} and {layer_text('psdm')}) has a hole")

    total   = 0
    outside = []
    split   = []
    for transform in transforms:
        placed  = gates.transformed(transform)
        total  += placed.count()

        if any(placed.inside(hole).count() == placed.count() for hole in holes):
            continue

        remaining = placed
        for hole in holes:
            remaining = remaining.not_inside(hole)
        if remaining.is_empty():
            split.append(transform.disp)
        outside.extend(remaining.each())

    dbu = layout.dbu
    if outside:
        places = ", ".join(point_text(gate.bbox().center(), dbu) for gate in outside)
        return False, (f"guard {name}: open, {len(outside)} of {total} gates outside every hole, "
                       f"at {places} um")
    if split:
        places = ", ".join(point_text(origin, dbu) for origin in split)
        return False, (f"guard {name}: open, {total} of {total} gates inside holes, but the "
                       f"gates of the instance at {places} um do not share one hole")
    return True, f"guard {name}: closed, {total} of {total} gates inside"


def run(path, top_name, guarded):
    try:
        layout, top = load(path, top_name)
    except CheckError as error:
        return False, [f"check-guard: {error}"]

    holes  = ring_holes(layout, top)
    passed = True
    lines  = []
    for name in dict.fromkeys(guarded):
        closed, line = check_guarded(layout, top, name, holes)
        passed = passed and closed
        lines.append(line)
    return passed, lines


# ================================================================================================
# Command line
# ================================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="check-guard",
                                     description="Prove that a p+ guard ring is closed around "
                                                 "every gate of each guarded subcell.")
    parser.add_argument("gds")
    parser.add_argument("--top",     required=True)
    parser.add_argument("--guarded", required=True, action="append")
    arguments = parser.parse_args(argv)

    passed, lines = run(arguments.gds, arguments.top, arguments.guarded)
    for line in lines:
        print(line)
    print("check-guard PASS" if passed else "check-guard FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
