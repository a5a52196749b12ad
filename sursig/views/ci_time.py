# ------------------------------------------------------------------------------------------------
# ci_time.py  time of tests, checks and benches in CI
# ------------------------------------------------------------------------------------------------
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RUN_CPU = re.compile(r"^run_cpu_s = (\S+)\s*$", re.M)


class TimeError(ValueError):
    pass


def seconds_of(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise TimeError(f"{where}: time {text!r} is not a number") from None
    if not value >= 0:
        raise TimeError(f"{where}: time {text!r} is not a time")
    return value


# ---- pytest ----
def pytest_time(path: Path) -> tuple[int, float]:
    """Tests run and wall seconds from pytest's JUnit XML."""
    if not path.is_file():
        raise TimeError(f"{path}: pytest's report not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TimeError(f"{path}: not readable XML ({error})") from None
    suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
    if not suites:
        raise TimeError(f"{path}: no testsuite")
    tests, wall = 0, 0.0
    for suite in suites:
        if "tests" not in suite.attrib or "time" not in suite.attrib:
            raise TimeError(f"{path}: a testsuite without its count or time")
        try:
            tests += int(suite.attrib["tests"])
        except ValueError:
            raise TimeError(f"{path}: test count {suite.attrib['tests']!r} is not a number") from None
        wall += seconds_of(suite.attrib["time"], str(path))
    return tests, wall


# ---- signoff checks ----
def check_times(report: Path) -> list[tuple[str, str, float]]:
    """Each check's name, status and seconds from signoff's report.json."""
    if not report.is_file():
        raise TimeError(f"{report}: signoff's report not found")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise TimeError(f"{report}: not readable JSON ({error})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise TimeError(f"{report}: the report holds no checks")
    rows = []
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
            raise TimeError(f"{report}: check {name} has no time recorded")
        rows.append((name, str(check.get("status", "?")), float(check["seconds"])))
    return rows


# ---- benches ----
def run_cpu(log: Path) -> float:
    """The CPU seconds that the run printed, user and system, from benches/run_cpu.py."""
    if not log.is_file():
        raise TimeError(f"{log}: run log not found")
    found = RUN_CPU.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise TimeError(f"{log}: expected one run_cpu_s, found {len(found)}")
    return seconds_of(found[0], str(log))


def bench_times(spec: Path) -> dict:
    """CPU seconds of each bench at each corner, or sample, below a run's spec folder."""
    if not spec.is_dir():
        raise TimeError(f"{spec}: signoff's spec folder not found")
    logs = sorted(spec.glob("*/**/run.log"))
    if not logs:
        raise TimeError(f"{spec}: no bench run logs")
    times = {}
    for log in logs:
        parts = log.relative_to(spec).parts[:-1]
        times[(parts[0], "/".join(parts[1:]))] = run_cpu(log)
    return times


# ---- report ----
def render(tests: tuple[int, float] | None, checks: list, benches: dict) -> str:
    lines = []
    if tests is not None:
        lines += [f"pytest     {tests[0]:5d} tests {tests[1]:8.1f} s wall", ""]
    lines.append(f"{'check':<12} {'status':<8} {'wall':>10}")
    for name, status, wall in checks:
        lines.append(f"{name:<12} {status:<8} {wall:8.1f} s")
    lines += ["", f"{'bench':<16} {'corner':<16} {'cpu':>10}"]
    total = 0.0
    for (bench, corner), cpu in sorted(benches.items()):
        lines.append(f"{bench:<16} {corner:<16} {cpu:8.1f} s")
        total += cpu
    lines.append(f"{'all benches':<16} {'':<16} {total:8.1f} s")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sursig.views.ci_time")
    parser.add_argument("run", type=Path, help="signoff's run folder, such as build/signoff/mdac")
    parser.add_argument("--pytest", type=Path, help="pytest's JUnit XML report")
    args = parser.parse_args(argv)
    try:
        tests = pytest_time(args.pytest) if args.pytest else None
        text = render(tests, check_times(args.run / "report.json"), bench_times(args.run / "spec"))
    except TimeError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
