# ------------------------------------------------------------------------------------------------
# test_noise_shares_view.py  per-device noise shares from ngspice's listing
# ------------------------------------------------------------------------------------------------
import pytest

from sursig.views.noise_shares import GROUPS, SharesError, shares_of, simulated


def listing(values: dict) -> str:
    lines = []
    for name, volts in values.items():
        kind = "pfet" if name.startswith(("pair", "srcp", "casp", "tail", "load", "refp")) else "nfet"
        lines.append(f"onoise_total.m.xota.x{name}.msky130_fd_pr__{kind}_01v8_lvt = {volts}")
    return "\n".join(lines) + "\n"


def every_device(volts: float = 1e-6) -> dict:
    return {name: volts for names in GROUPS.values() for name in names}


def test_equal_devices_share_by_count():
    shares = shares_of(listing(every_device()))
    count = sum(len(names) for names in GROUPS.values())
    assert shares["sink"] == pytest.approx(2 / count)
    assert shares["refresh"] == pytest.approx(4 / count)
    assert shares["other"] == pytest.approx(0.0, abs=1e-12)


def test_a_louder_group_takes_its_power_share_in_either_order():
    for loud, quiet in (("sink", "pair"), ("pair", "sink")):
        values = every_device()
        for name in GROUPS[loud]:
            values[name] = 3e-6
        shares = shares_of(listing(values))
        assert shares[loud] == pytest.approx(9 * shares[quiet])


def test_class_a_listing_without_refresh_switches_passes():
    values = {name: volts for name, volts in every_device().items() if not name.startswith("ref")}
    assert "refresh" not in shares_of(listing(values))


def test_missing_device_fails():
    values = every_device()
    del values["null_n"]
    with pytest.raises(SharesError, match="no integrated noise for null_n"):
        shares_of(listing(values))


def test_garbled_number_fails():
    text = listing(every_device()).replace("= 1e-06", "= one", 1)
    with pytest.raises(SharesError, match="has no number"):
        shares_of(text)


def test_empty_listing_fails():
    with pytest.raises(SharesError, match="listed no OTA device"):
        shares_of("no noise here\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SharesError, match="run is missing"):
        simulated(tmp_path / "run.sp", tmp_path / "work")


def test_deck_without_noise_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SharesError, match="no noise analysis"):
        simulated(tmp_path / "run.sp", tmp_path / "work")
