# ------------------------------------------------------------------------------------------------
# kit.py  the kit's model library, with only the lvt fets
# ------------------------------------------------------------------------------------------------
import os
import re
from pathlib import Path

COMBINED   = "sky130A/libs.tech/combined"
LIBRARY    = "sky130.lib.spice"
ALL_FETS   = "continuous/models_fet.spice"
LVT_FETS   = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
INCLUDE    = re.compile(r"^\.include\s+(\S+)\s*$")


class KitError(ValueError):
    pass


def combined_folder() -> Path:
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(kit) / COMBINED
    if not (folder / LIBRARY).is_file():
        raise KitError(f"no model library {COMBINED}/{LIBRARY} under PDK_ROOT")
    return folder


def section(library: str, corner: str) -> str:
    found = re.search(rf"^\.lib {re.escape(corner)}\s*\n(.*?)^\.endl {re.escape(corner)}\b", library, re.S | re.M)
    if not found:
        raise KitError(f"the model library has no section {corner!r}")
    return found[1]


def subcircuit(models: str, name: str) -> str:
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b[^\n]*", models, re.S | re.M)
    if not found:
        raise KitError(f"the kit's fet models have no subcircuit {name}")
    return found[0]


def lvt_library(corner: str, folder: Path) -> Path:
    """A copy of the library's corner section whose fet models are the two lvt devices only.

    ngspice reads the whole library in about 10 s, nearly all of it in the 2 MB of fet models,
    and the lvt pair alone in well under a second. Every other include stays the kit's own file.
    """
    combined = combined_folder()
    lines = []
    for line in section((combined / LIBRARY).read_text(), corner).splitlines():
        include = INCLUDE.match(line.strip())
        if include is None:
            lines.append(line)
        elif include[1] == ALL_FETS:
            lines.append(f".include {folder / 'lvt_fets.spice'}")
        else:
            lines.append(f".include {combined / include[1]}")
    if not any(line.endswith("lvt_fets.spice") for line in lines):
        raise KitError(f"section {corner!r} of the model library does not include {ALL_FETS}")

    folder.mkdir(parents=True, exist_ok=True)
    models = (combined / ALL_FETS).read_text()
    (folder / "lvt_fets.spice").write_text("\n".join(subcircuit(models, name) for name in LVT_FETS) + "\n")
    path = folder / f"lvt_{corner}.spice"
    path.write_text(f"* the kit's {corner} models with the lvt fets only\n" + "\n".join(lines) + "\n")
    return path
