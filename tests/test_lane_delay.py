# ==============================================================================
# test_lane_delay.py  far-end delay and rate offset
# ==============================================================================
import csv
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lane_sweep  # noqa: E402
from hakro import pwl  # noqa: E402


# ------------------------------------------------------------------------------
# Far-end timing
# ------------------------------------------------------------------------------
def test_far_end_bit_time_follows_the_sign_of_the_offset():
    fast = lane.Settings(data_ppm=300)
    slow = lane.Settings(data_ppm=-300)
    assert fast.far_ui_s == pytest.approx(800e-12 / 1.0003, rel=1e-12)
    assert slow.far_ui_s == pytest.approx(800e-12 / 0.9997, rel=1e-12)
    assert fast.far_ui_s < lane.Settings().ui_s < slow.far_ui_s


def test_data_delay_is_a_fraction_of_the_receiver_ui():
    assert lane.Settings(data_delay_ui=0.25).data_s == pytest.approx(lane.DATA_S + 200e-12)
    assert lane.Settings(data_delay_ui=0.75, data_ppm=-300).data_s == pytest.approx(lane.DATA_S + 600e-12)


def victim_points(tmp_path, settings):
    where = {"name": "tt", "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.8, "vdd_tx": 1.8}
    codes = lane.StartCodes(14, 71, 625e6, 0.35e6)
    deck, victim = lane.write_deck(where, tmp_path, codes, settings, lane.stop_time(settings))
    text = deck.read_text().split("vctrl_v ctrl_v 0 pwl(")[1].split(")")[0]
    numbers = [float(word) for word in text.replace("+", " ").split()]
    return list(zip(numbers[0::2], numbers[1::2])), victim


def test_deck_drives_the_delayed_offset_victim(tmp_path):
    settings = lane.Settings(data_delay_ui=0.5, data_ppm=300)
    points, victim = victim_points(tmp_path, settings)
    expected = pwl.nrz_points(victim, settings.far_ui_s, start_s=settings.data_s)
    assert len(points) == len(expected)
    ramp_s = pwl.RAMP_PER_EDGE * pwl.EDGE_S
    assert points[1][0] == pytest.approx(lane.DATA_S + 400e-12 - ramp_s / 2, abs=1e-15)
    assert points[-1][0] == pytest.approx(settings.data_s + len(victim) * 800e-12 / 1.0003, rel=1e-9)


def test_settings_refuse_out_of_range_timing(monkeypatch):
    for name in ("SIGNOFF_DATA_DELAY", "SIGNOFF_DATA_PPM", "SIGNOFF_AGGRESSOR_PHASE", "SIGNOFF_VICTIM_TAIL"):
        monkeypatch.delenv(name, raising=False)
    base = dict(rate=1.25e9, crosstalk_db=26, aggressor_phase=None, victim_tail_ma=None, fine_offset=None,
                window_cycle=None)
    args = type("Args", (), base | {"data_delay": 0.25, "data_ppm": -300})
    settings = lane.settings_from(args)
    assert (settings.data_delay_ui, settings.data_ppm) == (0.25, -300)
    for delay, ppm in ((1.0, 0), (-0.1, 0), (0, 6000)):
        with pytest.raises(SystemExit):
            lane.settings_from(type("Args", (), base | {"data_delay": delay, "data_ppm": ppm}))


def test_settings_take_the_sweep_values_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DATA_DELAY", "0.75")
    monkeypatch.setenv("SIGNOFF_DATA_PPM", "-300")
    args = type("Args", (), dict(rate=1.25e9, crosstalk_db=26, aggressor_phase=None, victim_tail_ma=None,
                                 data_delay=None, data_ppm=None, fine_offset=None, window_cycle=None))
    settings = lane.settings_from(args)
    assert (settings.data_delay_ui, settings.data_ppm) == (0.75, -300)
    monkeypatch.setenv("SIGNOFF_DATA_PPM", "fast")
    with pytest.raises(SystemExit):
        lane.settings_from(args)


# ------------------------------------------------------------------------------
# Delay sweep table
# ------------------------------------------------------------------------------
CLEAN = "data_delay_ui = 0.25\ndata_ppm = 300\nerrors = 0\nbits_compared = 256\nlead_in_bits = 182\n" \
        "window_cycle = 22\npad_eye_height_mv = 61.5\nwall_s = 2100\n"
LATE = "data_delay_ui = 0.5\ndata_ppm = -300\nstart_band = 14\nTraceback (most recent call last):\n" \
       "ValueError: only 120 bits available to compare, 254 required\n"


def sweep_runs(tmp_path, logs):
    runs = tmp_path / "lane"
    for name, text in logs.items():
        (runs / name).mkdir(parents=True)
        if text is not None:
            (runs / name / "command.log").write_text(text)
    return runs


def test_delay_table_keeps_failed_runs(tmp_path):
    runs = sweep_runs(tmp_path, {"tt_data_delay_0.25_data_ppm_300": CLEAN,
                                 "tt_data_delay_0.5_data_ppm_-300": LATE,
                                 "tt_data_delay_0.75_data_ppm_300": None})
    results = lane_sweep.delay_results(runs)
    assert [result["complete"] for result in results] == [True, False, False]
    assert "only 120 bits" in results[1]["reason"]
    assert results[2]["reason"] == "no command.log"

    lane_sweep.write_delay_table(results, tmp_path / "delay.csv")
    rows = list(csv.reader((tmp_path / "delay.csv").open()))
    assert rows[0][:4] == ["run", "data_delay_ui", "data_ppm", "errors"]
    assert rows[1][-2:] == ["clean", ""]
    assert rows[2][-2:] == ["failed", "ValueError: only 120 bits available to compare, 254 required"]
    assert rows[3][-2:] == ["failed", "no command.log"]


def test_delay_table_marks_errors(tmp_path):
    runs = sweep_runs(tmp_path, {"tt_a": CLEAN.replace("errors = 0", "errors = 7")})
    results = lane_sweep.delay_results(runs)
    lane_sweep.write_delay_table(results, tmp_path / "delay.csv")
    assert list(csv.reader((tmp_path / "delay.csv").open()))[1][-2] == "errors"


def test_delay_table_fails_on_a_garbled_figure(tmp_path):
    runs = sweep_runs(tmp_path, {"tt_a": CLEAN.replace("errors = 0", "errors = some")})
    with pytest.raises(SystemExit):
        lane_sweep.delay_results(runs)
