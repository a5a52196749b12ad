# ------------------------------------------------------------------------------------------------
# test_trade_view.py  simulated points of the noise-current trade
# ------------------------------------------------------------------------------------------------
import pytest

from sursig.views.trade import TradeError, simulated


def write_log(run, corner, text):
    folder = run / "spec" / "ota_loop" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_points_follow_the_corners(tmp_path):
    write_log(tmp_path, "tt_27", "ota_noise_uvrms = 84.0\nsupply_ma = 0.804\n")
    write_log(tmp_path, "ff_85", "ota_noise_uvrms = 94.5\nsupply_ma = 0.838\n")
    points = simulated(tmp_path, ["tt_27", "ff_85"])
    assert [(p["corner"], p["noise_uvrms"], p["supply_ma"]) for p in points] == \
        [("tt_27", 84.0, 0.804), ("ff_85", 94.5, 0.838)]


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path, "tt_27", "ota_noise_uvrms = 84.0\n")
    with pytest.raises(TradeError, match="printed supply_ma 0 times"):
        simulated(tmp_path, ["tt_27"])


def test_twice_printed_figure_fails(tmp_path):
    write_log(tmp_path, "tt_27", "ota_noise_uvrms = 84.0\nota_noise_uvrms = 85.0\nsupply_ma = 0.8\n")
    with pytest.raises(TradeError, match="printed ota_noise_uvrms 2 times"):
        simulated(tmp_path, ["tt_27"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        simulated(tmp_path, ["tt_27"])
