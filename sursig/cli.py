# ------------------------------------------------------------------------------------------------
# cli.py  the sursig command line
# ------------------------------------------------------------------------------------------------
import argparse
import shlex
import sys
from pathlib import Path

from sursig import params
from sursig.cells import bias as bias_cell
from sursig.cells import cmfb as cmfb_cell
from sursig.cells import network as network_cell
from sursig.cells import ota as ota_cell

GENERATOR = "sursig netlist"


# A parameter file of another form writes its OTA alone, under its own cell name; the bias and
# the network belong to the chosen form in specs/ota.toml.
def netlist(args) -> int:
    ota, bias = params.load(args.params)
    network = params.load_network(args.params)
    texts = {f"{args.name}.spice": ota_cell.netlist(ota, GENERATOR, args.name)}
    if args.name == "ota":
        texts["bias.spice"] = bias_cell.netlist(bias, GENERATOR)
        texts["network.spice"] = network_cell.netlist(network, GENERATOR)
        cmfb = params.load_cmfb(args.params)
        if cmfb is not None:
            texts["cmfb.spice"] = cmfb_cell.netlist(cmfb, GENERATOR)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"wrote {out / name}")
    return 0


def layout(args) -> int:
    from sursig.layout import cells as layout_cells

    ota, bias = params.load(args.params)
    libraries = {args.name: layout_cells.ota_library(ota, args.name)}
    if args.name == "ota":
        libraries["bias"] = layout_cells.bias_library(bias)
        cmfb = params.load_cmfb(args.params)
        if cmfb is not None:
            libraries["cmfb"] = layout_cells.cmfb_library(cmfb)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, library in libraries.items():
        library.write_gds(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")
    return 0


def size(args) -> int:
    from sursig.sizing import ota as sizing, spec as stage_spec, write

    forms = sizing.size_forms(stage_spec.load(args.limits, args.choices))
    chosen = forms[0][1]
    chosen_path = Path(args.params_out)
    texts = {chosen_path: write.parameter_file(chosen, chosen_path.name, forms[0][0]),
             Path(args.doc): write.document(forms)}
    for form, design in forms[1:]:
        path = chosen_path.with_name(f"ota_{form}.toml")
        texts[path] = write.parameter_file(design, path.name, form)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


def tables(args) -> int:
    from sursig.gmid import sweep

    lengths = sweep.parse_list(args.lengths, "lengths") if args.lengths is not None else None
    sweep.build(sweep.parse_list(args.corners, "corners"), sweep.parse_list(args.devices, "devices"),
                lengths, Path(args.out), args.command_line)
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="sursig")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, default_out in (("netlist", netlist, "netlists"), ("layout", layout, "build/gds")):
        command = commands.add_parser(name)
        command.add_argument("--params", default="specs/ota.toml")
        command.add_argument("--out", default=default_out)
        command.add_argument("--name", default="ota")
        command.set_defaults(function=function)
    command = commands.add_parser("size")
    command.add_argument("--limits", default="signoff/mdac.limits.toml")
    command.add_argument("--choices", default="specs/stage.toml")
    command.add_argument("--params-out", default="specs/ota.toml")
    command.add_argument("--doc", default="doc/sizing.rst")
    command.set_defaults(function=size)
    command = commands.add_parser("tables")
    command.add_argument("--corners", default="tt,ss,ff")
    command.add_argument("--devices", default="nfet_01v8_lvt,pfet_01v8_lvt")
    command.add_argument("--lengths", default=None)
    command.add_argument("--out", default="data/gmid")
    command.set_defaults(function=tables)
    args = parser.parse_args(argv)
    args.command_line = shlex.join(["sursig", *argv])
    try:
        return args.function(args)
    except ValueError as error:
        print(f"sursig {args.command}: {error}", file=sys.stderr)
        print(f"sursig {args.command}: nothing written", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
