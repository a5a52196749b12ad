# ------------------------------------------------------------------------------------------------
# test_corners_doc.py  the corner table generator
# ------------------------------------------------------------------------------------------------
import json

import pytest

from sursig.views.corners import CornerError, corner_row, extraction, main, read_figures, worst

PEX_RC = [{"name": "bias", "text": "43.3 fF and 58 resistors of wiring in bias.spice"},
          {"name": "ota", "text": "913.8 fF and 4401 resistors of wiring in ota.spice"}]

LIMITS = '[[corner]]\nname = "tt_27"\n[[corner]]\nname = "ff_85"\n'


def log_text(gains, extra=""):
    lines = [f"dc_gain_db = {gain}" for gain in gains]
    lines += ["ugf_mhz = 140", "pm_deg = 26", "crossover_beta_mhz = 78", "pm_beta_deg = 51",
              "second_pole_mhz = 93", "supply_ma = 0.78"]
    return "\n".join(lines) + "\n" + extra


LOOP_LOG    = ("supply_ma = 0.9\nloop_dc_db = 70\ncrossover_mhz = 60\npm_deg = 65\nstage_gain = 1.99\n"
               "ota_noise_uvrms = {noise}\nstep_error_mv = {step}\nstep_peak_mv = 0.8\nvbn_read_mv = 1.1\n"
               "second_p_ua = 120\nsecond_n_ua = 130\n"
               "output_cm_mv = -3\ncm_excursion_mv = 55\n")
CM_LOG      = "cm_offset_mv = -0.3\ncm_crossover_mhz = 14.1\ncm_pm_deg = {margin}\n"
STARTUP_LOG = ("startup_residue_v = -0.7987\nstartup_drift_mv = 0.004\nstartup_cm_mv = -2.1\n"
               "startup_supply_ma = 0.84\n")
REFRESH_LOG = "refresh_above_mv = 0.5\nrefresh_below_mv = 0.7\nrefresh_error_mv = 0.7\n"
SAMPLED_LOG = "network_pf = 4.8\nsampled_hand_uvrms = 47.0\nsampled_uvrms = 47.5\n"


def make_run(tmp_path, logs, network=None, margins=None):
    run = tmp_path / "run"
    for corner in ("ss_m40", "ff_85"):
        folder = tmp_path / "startup" / "spec" / "ota_startup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(STARTUP_LOG)
    for corner, text in logs.items():
        folder = run / "spec" / "ota_ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        noise, step = (network or {}).get(corner, (90.0, 0.5))
        margin = (margins or {}).get(corner, 65.0)
        for bench, content in (("ota_loop", LOOP_LOG.format(noise=noise, step=step)), ("sampled_noise", SAMPLED_LOG),
                               ("ota_refresh", REFRESH_LOG), ("cm_loop", CM_LOG.format(margin=margin))):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(content)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"pex": {"items": PEX_RC}}}))
    (tmp_path / "limits.toml").write_text(LIMITS)
    return run


def test_table_names_the_least_gain_in_either_order(tmp_path):
    for first, second in ((80.0, 79.0), (79.0, 80.0)):
        run = make_run(tmp_path / f"{first}", {"tt_27": log_text([87, first, second]),
                                               "ff_85": log_text([83, 81, 82])})
        out = tmp_path / f"{first}.rst"
        assert main([str(run), "--limits", str(tmp_path / f"{first}" / "limits.toml"), "--startup", str(tmp_path / f"{first}" / "startup"), "--out", str(out)]) == 0
        assert "The least gain is 79.0 dB, at tt_27" in out.read_text()


def test_worst_picks_the_least_in_both_orders():
    assert worst({"a": [1.0], "b": [2.0]}, 0) == ("a", 1.0)
    assert worst({"b": [2.0], "a": [1.0]}, 0) == ("a", 1.0)


def test_missing_corner_fails(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84])})
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path / "o.rst")]) == 1
    assert "run log not found" in capsys.readouterr().err
    assert not (tmp_path / "o.rst").exists()


def test_missing_report_fails(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    (run / "report.json").unlink()
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path / "o.rst")]) == 1
    assert "report is missing" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dc_gain_db = 8O.1\n")
    with pytest.raises(CornerError, match="has no number"):
        read_figures(log)


def test_wrong_count_of_gains_fails():
    with pytest.raises(CornerError, match="expected 3 dc_gain_db"):
        corner_row({"dc_gain_db": [87.0, 84.0]}, "tt_27")


def test_missing_figure_fails():
    figures = read_figures_from(log_text([87, 84, 84]).replace("pm_deg = 26\n", ""))
    with pytest.raises(CornerError, match="expected one pm_deg"):
        corner_row(figures, "tt_27")


def read_figures_from(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def test_run_names_rc_extraction(tmp_path):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    out = tmp_path / "o.rst"
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(out)]) == 0
    text = " ".join(out.read_text().split())
    assert 'parasitics = "rc", which gave the bias 58 wiring resistors and the ota 4401' in text


def test_extraction_kinds():
    where = "report.json"
    assert "capacitance only" in extraction({"checks": {"pex": {"items": [
        {"name": "ota", "text": "913.8 fF of wiring in ota.spice"}]}}}, where)
    with pytest.raises(CornerError, match="some cells"):
        extraction({"checks": {"pex": {"items": [PEX_RC[0], {"name": "ota", "text": "9 fF of wiring"}]}}}, where)
    with pytest.raises(CornerError, match="does not say"):
        extraction({"checks": {"pex": {"items": [{"name": "ota", "text": "extracted"}]}}}, where)
    with pytest.raises(CornerError, match="no pex items"):
        extraction({"checks": {}}, where)


def test_network_table_names_the_largest_noise_and_step_in_either_order(tmp_path):
    for first, second in (((96.0, 0.4), (91.0, 0.9)), ((91.0, 0.9), (96.0, 0.4))):
        folder = tmp_path / f"{first[0]}"
        run = make_run(folder, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])},
                       {"tt_27": first, "ff_85": second})
        out = folder / "o.rst"
        assert main([str(run), "--limits", str(folder / "limits.toml"), "--startup", str(folder / "startup"), "--out", str(out)]) == 0
        text = " ".join(out.read_text().split())
        noisy = "tt_27" if first[0] > second[0] else "ff_85"
        slow = "tt_27" if first[1] > second[1] else "ff_85"
        assert f"The largest OTA noise part is 96.0 uVrms, at {noisy}" in text
        assert f"the largest step error is 0.90 mV, at {slow}" in text


def test_network_figure_missing_fails(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    log = run / "spec" / "ota_loop" / "ff_85" / "run.log"
    log.write_text(log.read_text().replace("step_error_mv", "step_mv"))
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path / "o.rst")]) == 1
    assert "expected one step_error_mv from ota_loop, found 0" in capsys.readouterr().err


def test_common_mode_table_names_the_least_margin_in_either_order(tmp_path):
    for first, second in ((61.0, 66.0), (66.0, 61.0)):
        folder = tmp_path / f"{first}"
        run = make_run(folder, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])},
                       margins={"tt_27": first, "ff_85": second})
        out = folder / "o.rst"
        assert main([str(run), "--limits", str(folder / "limits.toml"), "--startup", str(folder / "startup"), "--out", str(out)]) == 0
        text = " ".join(out.read_text().split())
        least = "tt_27" if first < second else "ff_85"
        assert f"The least common-mode phase margin is 61 degrees, at {least}" in text


def test_startup_table_reads_both_corners(tmp_path):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    out = tmp_path / "o.rst"
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "4. Start-up" in text
    assert text.count("-0.7987") == 2


def test_startup_log_missing_fails(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    (tmp_path / "startup" / "spec" / "ota_startup" / "ss_m40" / "run.log").unlink()
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path / "o.rst")]) == 1
    assert "run log not found" in capsys.readouterr().err


def test_startup_figure_garbled_fails(tmp_path, capsys):
    run = make_run(tmp_path, {"tt_27": log_text([87, 84, 84]), "ff_85": log_text([83, 79, 79])})
    log = tmp_path / "startup" / "spec" / "ota_startup" / "ff_85" / "run.log"
    log.write_text(log.read_text().replace("startup_drift_mv = 0.004", "startup_drift_mv = O.004"))
    assert main([str(run), "--limits", str(tmp_path / "limits.toml"), "--startup", str(tmp_path / "startup"), "--out", str(tmp_path / "o.rst")]) == 1
    assert "has no number" in capsys.readouterr().err
