# ------------------------------------------------------------------------------------------------
# test_run_cpu.py  CPU time of the calling ngspice run
# ------------------------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from bench_deck import ROOT

SPEC = importlib.util.spec_from_file_location("run_cpu", ROOT / "benches" / "run_cpu.py")
run_cpu = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_cpu)


def process(proc: Path, pid: int, name: str, parent: int, utime: int = 0, stime: int = 0) -> None:
    (proc / str(pid)).mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 5
    (proc / str(pid) / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


def test_time_of_the_ngspice_above_the_shell(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    process(tmp_path, 300, "python3", 200)
    process(tmp_path, 200, "sh", 100, utime=7 * tick)
    process(tmp_path, 100, "ngspice", 1, utime=250 * tick, stime=10 * tick)
    assert run_cpu.ngspice_cpu_s(300, str(tmp_path)) == pytest.approx(260.0)


def test_no_ngspice_above_fails(tmp_path):
    process(tmp_path, 300, "python3", 200)
    process(tmp_path, 200, "sh (x)", 1)
    with pytest.raises(RuntimeError, match="no ngspice process"):
        run_cpu.ngspice_cpu_s(300, str(tmp_path))


def test_unreadable_process_fails(tmp_path):
    with pytest.raises(RuntimeError, match="process 300 cannot be read"):
        run_cpu.ngspice_cpu_s(300, str(tmp_path))


def test_run_outside_ngspice_exits_non_zero():
    result = subprocess.run(["python3", str(ROOT / "benches" / "run_cpu.py")], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0 and "no ngspice process" in result.stderr
