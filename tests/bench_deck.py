# ------------------------------------------------------------------------------------------------
# bench_deck.py  a bench deck runnable by plain ngspice in tests
# ------------------------------------------------------------------------------------------------
import atexit
import functools
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from sursig import kit

ROOT = Path(__file__).resolve().parent.parent


# One trimmed library a corner and a worker process, read by every deck of that process.
MODELS = Path(tempfile.mkdtemp(prefix="sursig_models_"))
atexit.register(shutil.rmtree, MODELS, ignore_errors=True)


@functools.cache
def models(corner: str) -> str:
    return f".include {kit.lvt_library(corner, MODELS)}"


def schematic_deck(bench: str, control: str | None, corner: str = "tt", temp: float = 27.0,
                   vdd: float = 1.5, replace: dict | None = None) -> str:
    """The bench's circuit on the schematic netlists, with its control block replaced."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise RuntimeError(f"{bench} has no line {old!r} to replace")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    body = body.replace("{vdd}", f"{vdd}")
    if control is not None:
        body = re.sub(r"\.control.*?\.endc", control.strip(), body, flags=re.S)
    cells = "".join((ROOT / "netlists" / f"{cell}.spice").read_text() for cell in ("ota", "bias", "cmfb"))
    return f"{title}\n{models(corner)}\n.temp {temp}\n{cells}\n{body}"


def run(deck: str, folder: Path, expect_success: bool | None = True) -> str:
    """ngspice's output; expect_success None takes either exit status."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1", "ROOT": str(ROOT)})
    if expect_success is not None and (result.returncode == 0) != expect_success:
        raise RuntimeError(f"ngspice exited with {result.returncode}, expected {'0' if expect_success else 'a failure'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def values(output: str, name: str) -> list[float]:
    found = [float(v) for v in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)]
    if not found:
        raise RuntimeError(f"ngspice printed no {name}")
    return found
