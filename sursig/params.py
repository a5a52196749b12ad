# ------------------------------------------------------------------------------------------------
# params.py  reading cell parameter files
# ------------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

from sursig.cells.bias import BiasParams
from sursig.cells.cmfb import CmfbParams
from sursig.cells.devices import SizeError
from sursig.cells.network import NetworkParams
from sursig.cells.ota import OtaParams


class ParameterFileError(ValueError):
    pass


def read_table(path: Path) -> dict:
    if not path.is_file():
        raise ParameterFileError(f"{path}: parameter file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterFileError(f"{path}: not readable as TOML ({error})") from None


def load(path: str | Path) -> tuple[OtaParams, BiasParams]:
    path = Path(path)
    table = read_table(path)
    for section in ("ota", "bias"):
        if not isinstance(table.get(section), dict):
            raise ParameterFileError(f"{path}: section [{section}] is missing")
    try:
        ota = OtaParams.from_dict(table["ota"])
        bias = BiasParams.from_dict(table["bias"])
        from sursig.cells import bias as bias_cell, ota as ota_cell
        ota_cell.devices(ota)
        bias_cell.devices(bias)
    except SizeError as error:
        raise ParameterFileError(f"{path}: {error}") from None
    return ota, bias


def load_network(path: str | Path) -> NetworkParams:
    path = Path(path)
    table = read_table(path)
    if not isinstance(table.get("network"), dict):
        raise ParameterFileError(f"{path}: section [network] is missing")
    try:
        return NetworkParams.from_dict(table["network"])
    except SizeError as error:
        raise ParameterFileError(f"{path}: {error}") from None


def load_cmfb(path: str | Path) -> CmfbParams | None:
    """The CMFB's sizes, or None where the parameter file's form has none."""
    path = Path(path)
    table = read_table(path)
    if "cmfb" not in table:
        return None
    if not isinstance(table["cmfb"], dict):
        raise ParameterFileError(f"{path}: [cmfb] must be a table")
    try:
        cmfb = CmfbParams.from_dict(table["cmfb"])
        from sursig.cells import cmfb as cmfb_cell
        cmfb_cell.devices(cmfb)
    except SizeError as error:
        raise ParameterFileError(f"{path}: {error}") from None
    return cmfb
