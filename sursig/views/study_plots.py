# ------------------------------------------------------------------------------------------------
# study_plots.py  device characterisation plots from the gm/ID tables
# ------------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FormatStrFormatter, NullFormatter

from sursig.gmid import table

COMMAND = "python -m sursig.views.study_plots"

LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
}
GAIN_LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.5, 1.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0),
}
GAIN_GM_ID    = (10.0, 15.0)
VDS           = 0.45
VBS           = 0.0
SWEEP_POINTS  = 301
FT_FLOOR_GHZ  = 1e-3
DOTS_PER_INCH = 90


def temperature(characterised: table.Table) -> float:
    if "temp_c" not in characterised.meta:
        raise table.TableError(f"{characterised.path}: meta has no temp_c")
    return characterised.meta["temp_c"]


def figure(characterised: table.Table, out: Path) -> Path:
    vgs = np.linspace(characterised.axes["vgs"][0], characterised.axes["vgs"][-1], SWEEP_POINTS)
    drawing = plt.figure(figsize=(11.0, 7.0))
    grid = drawing.add_gridspec(2, 6)
    panels = {
        "gm_id_vgs": drawing.add_subplot(grid[0, 0:2]),
        "gm_ro_vgs": drawing.add_subplot(grid[0, 2:4]),
        "ft_vgs":    drawing.add_subplot(grid[0, 4:6]),
        "gm_ro_gm_id": drawing.add_subplot(grid[1, 1:3]),
        "ft_gm_id":    drawing.add_subplot(grid[1, 3:5]),
    }

    for l_um in LENGTHS[characterised.device]:
        label = f"L = {l_um:g} um"
        panels["gm_id_vgs"].plot(vgs, characterised.at("gm_id", l_um, vgs, VDS, VBS), label=label)
        panels["gm_ro_vgs"].plot(vgs, characterised.at("gm_ro", l_um, vgs, VDS, VBS), label=label)
        panels["ft_vgs"].plot(vgs, characterised.at("ft_hz", l_um, vgs, VDS, VBS) / 1e9, label=label)

        # falling part only, where gm/ID names one bias
        part = characterised.falling_part(l_um, VDS, VBS)
        falling = np.linspace(part.vgs_low, part.vgs_high, SWEEP_POINTS)
        gm_id = characterised.at("gm_id", l_um, falling, VDS, VBS)
        panels["gm_ro_gm_id"].plot(gm_id, characterised.at("gm_ro", l_um, falling, VDS, VBS), label=label)
        panels["ft_gm_id"].plot(gm_id, characterised.at("ft_hz", l_um, falling, VDS, VBS) / 1e9, label=label)

    gate = "VSG (V)" if characterised.device.startswith("pfet") else "VGS (V)"
    axes_text = {
        "gm_id_vgs":   (gate,         "gm/ID (S/A)"),
        "gm_ro_vgs":   (gate,         "gm ro"),
        "ft_vgs":      (gate,         "fT (GHz)"),
        "gm_ro_gm_id": ("gm/ID (S/A)", "gm ro"),
        "ft_gm_id":    ("gm/ID (S/A)", "fT (GHz)"),
    }
    for name, panel in panels.items():
        panel.set_xlabel(axes_text[name][0])
        panel.set_ylabel(axes_text[name][1])
        panel.grid(True, which="both", linewidth=0.4, alpha=0.5)
        if name != "gm_id_vgs":
            panel.set_yscale("log")
            panel.yaxis.set_major_formatter(FormatStrFormatter("%g"))
            panel.yaxis.set_minor_formatter(NullFormatter())
        if name.startswith("ft"):
            panel.set_ylim(bottom=FT_FLOOR_GHZ)
    panels["gm_id_vgs"].legend(fontsize=8)

    voltage = "|VDS|" if characterised.device.startswith("pfet") else "VDS"
    drawing.suptitle(f"{characterised.device} at {characterised.corner}, {voltage} = {VDS} V, VBS = {VBS:g} V, "
                     f"{temperature(characterised):g} C")
    drawing.tight_layout()
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"gmid_{characterised.device}_{characterised.corner}.png"
    drawing.savefig(path, dpi=DOTS_PER_INCH)
    plt.close(drawing)
    return path


def gain_rows(tables: dict) -> list[tuple]:
    rows = []
    for device in table.DEVICES:
        characterised = tables[(device, "tt")]
        for l_um in GAIN_LENGTHS[device]:
            for gm_id in GAIN_GM_ID:
                vgs = characterised.vgs_for_gm_id(gm_id, l_um, VDS, VBS)
                rows.append((device, l_um, gm_id, vgs, characterised.at("gm_ro", l_um, vgs, VDS, VBS),
                             characterised.at("ft_hz", l_um, vgs, VDS, VBS)))
    return rows


def limit_rows(tables: dict) -> list[tuple]:
    """The greatest gm/ID on each table, and on its slice at VBS = 0."""
    rows = []
    for (device, corner), characterised in tables.items():
        gm_id = characterised.arrays["gm_w"] / characterised.arrays["id_w"]
        unbiased = int(np.flatnonzero(characterised.axes["vbs"] == 0.0)[0])
        for label, region in (("any VBS", slice(None)), ("VBS = 0", slice(unbiased, unbiased + 1))):
            part = gm_id[:, region]
            index = np.unravel_index(int(np.argmax(part)), part.shape)
            where = {axis: float(characterised.axes[axis][region][i] if axis == "vbs" else characterised.axes[axis][i])
                     for axis, i in zip(table.AXES, index)}
            rows.append((device, corner, label, float(part[index]), where))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="study_plots")
    parser.add_argument("--tables", default="data/gmid")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        tables = {(device, corner): table.load(device, corner, args.tables)
                  for device in table.DEVICES for corner in table.CORNERS}
        for characterised in tables.values():
            print(f"wrote {figure(characterised, Path(args.out))}")

        print(f"gm ro at VDS = {VDS} V, VBS = {VBS:g} V, tt")
        for device, l_um, gm_id, vgs, gm_ro, ft_hz in gain_rows(tables):
            print(f"  {device:14s}  L = {l_um:4.2f} um  gm/ID = {gm_id:4.1f} S/A  VGS = {vgs:.3f} V  "
                  f"gm ro = {gm_ro:6.1f}  fT = {ft_hz / 1e9:6.2f} GHz")

        print("greatest gm/ID on each table")
        for device, corner, label, gm_id, where in limit_rows(tables):
            at = "  ".join(f"{axis} = {value:g}" for axis, value in where.items())
            print(f"  {device:14s}  {corner}  {label:7s}  {gm_id:5.1f} S/A  at {at}")
    except table.TableError as error:
        print(f"study_plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
