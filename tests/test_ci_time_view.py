# ------------------------------------------------------------------------------------------------
# test_ci_time_view.py  time of tests, checks and benches
# ------------------------------------------------------------------------------------------------
import json

import pytest

from sursig.views.ci_time import TimeError, bench_times, check_times, main, pytest_time, render, run_cpu

JUNIT = ('<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest" errors="0" '
         'failures="0" skipped="0" tests="{tests}" time="{time}"></testsuite></testsuites>')


def write_run(folder, benches: dict, checks: dict | None = None):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"verdict": "OPEN", "checks": checks or {"drc": {"status": "pass", "seconds": 12.5}}}
    (folder / "report.json").write_text(json.dumps(report))
    for (bench, corner), lines in benches.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("".join(f"run_cpu_s = {line}\n" for line in lines))


def test_pytest_count_and_time(tmp_path):
    path = tmp_path / "pytest.xml"
    path.write_text(JUNIT.format(tests=576, time="1096.25"))
    assert pytest_time(path) == (576, pytest.approx(1096.25))


@pytest.mark.parametrize("text, message", [
    ("<testsuites><testsuite", "not readable XML"),
    ("<testsuites></testsuites>", "no testsuite"),
    ('<testsuites><testsuite tests="3"></testsuite></testsuites>', "without its count or time"),
    ('<testsuites><testsuite tests="3" time="soon"></testsuite></testsuites>', "'soon' is not a number"),
    ('<testsuites><testsuite tests="3" time="-1"></testsuite></testsuites>', "is not a time"),
])
def test_garbled_pytest_report_fails(tmp_path, text, message):
    path = tmp_path / "pytest.xml"
    path.write_text(text)
    with pytest.raises(TimeError, match=message):
        pytest_time(path)


def test_missing_pytest_report_fails(tmp_path):
    with pytest.raises(TimeError, match="pytest's report not found"):
        pytest_time(tmp_path / "absent.xml")


def test_run_reads_its_cpu_line(tmp_path):
    write_run(tmp_path, {("ota_ac", "tt_27"): ["181.5"]})
    assert run_cpu(tmp_path / "spec" / "ota_ac" / "tt_27" / "run.log") == pytest.approx(181.5)


@pytest.mark.parametrize("lines, message", [([], "expected one run_cpu_s, found 0"),
                                            (["1", "2"], "expected one run_cpu_s, found 2"),
                                            (["1.2.3"], "'1.2.3' is not a number")])
def test_run_without_one_good_cpu_line_fails(tmp_path, lines, message):
    write_run(tmp_path, {("ota_ac", "tt_27"): lines})
    with pytest.raises(TimeError, match=message):
        run_cpu(tmp_path / "spec" / "ota_ac" / "tt_27" / "run.log")


def test_benches_by_corner_and_sample(tmp_path):
    write_run(tmp_path, {("ota_loop", "tt_27"): ["300"], ("ota_loop", "ss_85"): ["250"],
                         ("cm_loop", "tt_27/sample_3"): ["9.5"]})
    times = bench_times(tmp_path / "spec")
    assert times == {("ota_loop", "tt_27"): 300.0, ("ota_loop", "ss_85"): 250.0, ("cm_loop", "tt_27/sample_3"): 9.5}
    text = render((10, 20.0), check_times(tmp_path / "report.json"), times)
    assert "all benches" in text and "559.5 s" in text
    assert text.index("cm_loop") < text.index("ota_loop         ss_85") < text.index("ota_loop         tt_27")


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(TimeError, match="no bench run logs"):
        bench_times(tmp_path / "spec")


def test_check_without_seconds_fails(tmp_path):
    write_run(tmp_path, {("ota_ac", "tt_27"): ["1"]}, checks={"drc": {"status": "pass"}})
    with pytest.raises(TimeError, match="check drc has no time recorded"):
        check_times(tmp_path / "report.json")


def test_report_without_checks_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(TimeError, match="holds no checks"):
        check_times(tmp_path / "report.json")


def test_missing_run_fails_with_status_2(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 2
    assert "signoff's report not found" in capsys.readouterr().err
