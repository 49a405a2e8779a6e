# ==============================================================================
# test_lane_window.py  compare window, balance and wander of the lane
# ==============================================================================
import csv
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lane_sweep  # noqa: E402
from hakro import model_bench  # noqa: E402

UI_S = 800e-12
PERIOD_S = 8 * UI_S
DATA_S = 2e-9


# ------------------------------------------------------------------------------
# Window-open cycle
# ------------------------------------------------------------------------------
def test_cycle_counts_after_the_synchroniser():
    rises = 1e-9 * np.arange(1, 40)
    # release at 0.5 ns: rises 1 and 2 fill the synchroniser, rise 3 ends cycle 1
    assert lane.wrapper_cycle(rises, 0.5e-9, 3.1e-9) == 1
    assert lane.wrapper_cycle(rises, 0.5e-9, 24.2e-9) == 22
    # a later release counts fewer cycles to the same rise
    assert lane.wrapper_cycle(rises, 10.5e-9, 24.2e-9) == 12


def test_cycle_before_the_synchroniser_fails():
    with pytest.raises(ValueError):
        lane.wrapper_cycle(1e-9 * np.arange(1, 40), 0.5e-9, 2.1e-9)
    with pytest.raises(ValueError):
        lane.wrapper_cycle([], 0.5e-9, 20e-9)


@pytest.mark.parametrize("window", [lane.WINDOW_CYCLE, 32])
def test_deck_holds_every_compared_word(window):
    # the window opens at the latest on rise SYNC + window after the release
    settings = lane.Settings(window_cycle=window)
    latest_s = lane.RESET_S + (lane.SYNC_CYCLES + window) * PERIOD_S
    last_word_s = latest_s + (lane.COMPARE_WORDS - 1) * PERIOD_S + 50e-12
    assert last_word_s < lane.stop_time(settings) < last_word_s + PERIOD_S / 2
    assert lane.COMPARE_WORDS * 8 >= lane.MIN_BITS
    # the 1.5 Gb/s lane's words are shorter, and so is its deck
    assert lane.stop_time(lane.Settings(rate=1.5e9, window_cycle=window)) < lane.stop_time(settings)


def test_acquisition_ends_a_cycle_before_the_window():
    assert lane.Settings().acq_cycles == lane.WINDOW_CYCLE - 1
    assert lane.Settings(window_cycle=32).acq_cycles == 31
    assert lane.loop_parameters(lane.Settings(window_cycle=32))["WINDOW_CYCLE"] == 32


def test_window_cycle_from_signoff_at(monkeypatch):
    monkeypatch.setenv("SIGNOFF_WINDOW_CYCLE", "32")
    assert lane.settings_from(arguments()).window_cycle == 32


@pytest.mark.parametrize("value", ["12.5", "1", "400", "late"])
def test_bad_window_cycle_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_WINDOW_CYCLE", value)
    with pytest.raises(SystemExit):
        lane.settings_from(arguments())


# ------------------------------------------------------------------------------
# Start code
# ------------------------------------------------------------------------------
ROW_HZ = 620e6 + 0.4e6 * np.arange(128)


@pytest.mark.parametrize("ring_hz, fine", [(624.72e6, 58), (624.55e6, 58), (624.85e6, 58)])
def test_correction_to_the_nearest_code(ring_hz, fine):
    # the ring at fine 58 is 0.7, 1.1 and 0.4 fine steps below 625 MHz
    expected = {624.72e6: 59, 624.55e6: 59, 624.85e6: 58}[ring_hz]
    assert lane.corrected_fine(ROW_HZ, fine, ring_hz, 625e6) == expected


def test_correction_follows_the_sign():
    assert lane.corrected_fine(ROW_HZ, 58, 625.9e6, 625e6) == 56
    assert lane.corrected_fine(ROW_HZ, 58, 624.1e6, 625e6) == 60
    # a table that falls with the code is followed the other way
    assert lane.corrected_fine(ROW_HZ[::-1], 69, 624.1e6, 625e6) == 67


def test_correction_stays_within_the_codes():
    assert lane.corrected_fine(ROW_HZ, 120, 600e6, 625e6) == 127
    assert lane.corrected_fine(ROW_HZ, 3, 650e6, 625e6) == 0


@pytest.mark.parametrize("row, ring_hz", [(ROW_HZ, float("nan")), (ROW_HZ, 0.0),
                                          (np.where(np.arange(128) == 5, np.nan, ROW_HZ), 625e6)])
def test_bad_correction_input_fails(row, ring_hz):
    with pytest.raises(ValueError):
        lane.corrected_fine(row, 58, ring_hz, 625e6)


# ------------------------------------------------------------------------------
# Votes and balance
# ------------------------------------------------------------------------------
def test_votes_from_pup_and_pdn():
    time_s = np.arange(6.0)
    pup = np.array([1.8, 0, 0, 1.8, 0, 0])
    pdn = np.array([0, 1.8, 0, 0, 0, 1.8])
    assert list(lane.cycle_votes(time_s, time_s, pup, pdn, 0.9)) == [1, -1, 0, 1, 0, -1]
    # swapped lines give the opposite votes
    assert list(lane.cycle_votes(time_s, time_s, pdn, pup, 0.9)) == [-1, 1, 0, -1, 0, 1]


def test_votes_with_both_lines_high_fail():
    time_s = np.arange(3.0)
    with pytest.raises(ValueError):
        lane.cycle_votes(time_s, time_s, np.full(3, 1.8), np.array([0, 1.8, 0]), 0.9)


LIMIT_CYCLE = [1, 1, 1, 1, -1, -1, -1, -1]


def test_limit_cycle_is_balanced():
    found = lane.balance(LIMIT_CYCLE * 4, [64] * 31, 3.0)
    assert found.balanced
    assert found.net_votes == 0
    assert found.allowed_votes == pytest.approx(32 / 3)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_sided_window_is_not_balanced(sign):
    # a fine code 1.7 steps off, as in the lanes that compared while unwinding
    votes = ([sign] * 3 + [-sign]) * 8
    found = lane.balance(votes, [64] * 31, 3.0)
    assert found.net_votes == 16 * sign
    assert not found.balanced


@pytest.mark.parametrize("extra, balanced", [(10, True), (-10, True), (11, False), (-11, False)])
def test_one_fine_step_is_the_limit(extra, balanced):
    # 32 cycles at 3 fine steps a vote allow 10.7 votes either way
    sign = 1 if extra > 0 else -1
    window = [sign] * abs(extra) + [1, -1] * ((32 - abs(extra)) // 2) + [0] * (abs(extra) % 2)
    assert len(window) == 32 and sum(window) == extra
    assert lane.balance(window, [64] * 31, 3.0).balanced == balanced
    # a vote of 1.5 fine steps allows twice as many
    assert lane.balance(window, [64] * 31, 1.5).balanced


@pytest.mark.parametrize("fine, balanced", [([64] * 10 + [65] * 21, True), ([65, 64] * 15, True),
                                            ([63] * 10 + [65] * 21, False), ([64] * 30 + [62], False)])
def test_fine_must_hold_within_one_code(fine, balanced):
    assert lane.balance(LIMIT_CYCLE * 4, fine, 3.0).balanced == balanced


@pytest.mark.parametrize("votes, fine, prop", [([], [64], 3.0), (LIMIT_CYCLE, [], 3.0), ([2, -1], [64], 3.0),
                                               (LIMIT_CYCLE, [64], 0.0), (LIMIT_CYCLE, [64], float("nan"))])
def test_bad_balance_input_fails(votes, fine, prop):
    with pytest.raises(ValueError):
        lane.balance(votes, fine, prop)


# ------------------------------------------------------------------------------
# Wander
# ------------------------------------------------------------------------------
def grid_rises(count, offset_ui, wander_ui=0.0, ui_s=UI_S, period=40):
    k = np.arange(count)
    return DATA_S + (2 * k + offset_ui + wander_ui * np.sin(2 * np.pi * k / period)) * ui_s


def test_wander_known_answer():
    rises = grid_rises(200, 0.37, 0.04)
    wander, edges = lane.clock_wander(rises, DATA_S, UI_S, (0, 1))
    assert wander == pytest.approx(0.08, abs=1e-3)
    assert edges == 200


def test_constant_delay_drops_out():
    early, _ = lane.clock_wander(grid_rises(200, 0.1, 0.03), DATA_S, UI_S, (0, 1))
    late, _ = lane.clock_wander(grid_rises(200, 0.8, 0.03), DATA_S, UI_S, (0, 1))
    assert early == pytest.approx(0.06, abs=1e-3)
    assert late == pytest.approx(early, abs=1e-9)


def test_wander_across_the_bit_boundary():
    # offsets near 0 and 1 UI are one phase, not a whole UI apart
    wander, _ = lane.clock_wander(grid_rises(200, 0.99, 0.02), DATA_S, UI_S, (0, 1))
    assert wander == pytest.approx(0.04, abs=1e-3)


def test_slipped_bit_shows_as_a_whole_ui():
    # the clock drifts a whole UI late over 20 rises
    rises = grid_rises(100, 0.5) + np.clip(np.arange(100) - 40, 0, 20) / 20 * UI_S
    wander, _ = lane.clock_wander(rises, DATA_S, UI_S, (0, 1))
    assert wander == pytest.approx(1.0, abs=1e-6)


def test_wander_against_the_far_end_grid():
    far_ui_s = UI_S / 1.0003
    rises = grid_rises(200, 0.5, ui_s=far_ui_s)
    assert lane.clock_wander(rises, DATA_S, far_ui_s, (0, 1))[0] == pytest.approx(0, abs=1e-9)
    # the receiver's own bit time leaves 300 ppm over 398 UI
    assert lane.clock_wander(rises, DATA_S, UI_S, (0, 1))[0] == pytest.approx(398 * 3e-4, rel=2e-3)


def test_wander_only_in_the_window():
    rises = grid_rises(200, 0.5)
    rises[:20] += 0.3 * UI_S
    span = (rises[20], rises[-1])
    assert lane.clock_wander(rises, DATA_S, UI_S, span)[0] == pytest.approx(0, abs=1e-9)
    assert lane.clock_wander(rises, DATA_S, UI_S, (0, 1))[0] == pytest.approx(0.3, abs=1e-9)


def clock_wave(rises_s, falls_s, step_s=2e-12):
    time_s = np.arange(0, rises_s[-1] + 2 * UI_S, step_s)
    level = np.zeros_like(time_s)
    for rise, fall in zip(rises_s, falls_s):
        level[(time_s >= rise) & (time_s < fall)] = 1.8
    return time_s, level


def test_wander_takes_rising_edges():
    rises = grid_rises(60, 0.5)
    falls = rises + UI_S + 0.1 * UI_S * np.sin(np.arange(60))
    time_s, wave = clock_wave(rises, falls)
    found = lane.bits.rising_crossings(time_s, wave, 0.9)
    assert lane.clock_wander(found, DATA_S, UI_S, (0, 1))[0] < 0.01
    # the falls carry the wander, so an inverted clock shows it
    falling = lane.bits.rising_crossings(time_s, 1.8 - wave, 0.9)
    assert lane.clock_wander(falling, DATA_S, UI_S, (0, 1))[0] > 0.15


@pytest.mark.parametrize("rises, ui_s", [([], UI_S), (DATA_S + np.arange(2) * 2 * UI_S, UI_S),
                                         (grid_rises(20, 0.5), 0.0), (grid_rises(20, 0.5), float("nan"))])
def test_bad_wander_input_fails(rises, ui_s):
    with pytest.raises(ValueError):
        lane.clock_wander(rises, DATA_S, ui_s, (0, 1))


# ------------------------------------------------------------------------------
# Agreement with the model
# ------------------------------------------------------------------------------
def test_agreement_known_answer():
    assert lane.wander_agreement(0.12, 0.10) == pytest.approx(0.8)
    assert lane.wander_agreement(0.15, 0.10) == pytest.approx(2.0)
    # the lane's wander is the reference, so the order matters
    assert lane.wander_agreement(0.10, 0.15) == pytest.approx(0.05 / 0.0375)
    assert lane.wander_agreement(0.10, 0.12) == pytest.approx(0.02 / 0.03)


def test_agreement_floor_of_two_hundredths():
    assert lane.wander_agreement(0.03, 0.01) == pytest.approx(1.0)
    assert lane.wander_agreement(0.0, 0.01) == pytest.approx(0.5)
    assert lane.wander_agreement(0.0, 0.0) == 0.0


@pytest.mark.parametrize("model, measured", [(float("nan"), 0.1), (0.1, float("inf")), (-0.01, 0.1),
                                             (0.1, -0.1)])
def test_bad_agreement_input_fails(model, measured):
    with pytest.raises(ValueError):
        lane.wander_agreement(model, measured)


# ------------------------------------------------------------------------------
# Model wander call
# ------------------------------------------------------------------------------
def lane_wander_stub(calls, answer):
    """Stand-in for hakro.model_bench.lane_wander with its agreed signature."""
    def lane_wander(params_folder, log_folder, band, fine, timeline):
        calls.append((params_folder, log_folder, band, fine, timeline))
        return answer
    return lane_wander


def test_model_wander_gets_the_lane_schedule(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model_bench, "lane_wander", lane_wander_stub(calls, {"wander_uipp": 0.11, "edges": 128}),
                        raising=False)
    codes = lane.StartCodes(14, 70, 625e6, 0.39e6)
    settings = lane.Settings(data_ppm=300, data_delay_ui=0.25)
    found = lane.model_wander(tmp_path / "params", tmp_path / "wander", codes, settings, (180e-9, 385e-9))
    assert found == (0.11, 128)
    params, folder, band, fine, timeline = calls[0]
    assert (params, folder, band, fine) == (tmp_path / "params", tmp_path / "wander", 14, 70)
    assert folder.is_dir()
    assert set(timeline) == {"rate_bps", "enable_s", "reset_s", "data_s", "acq_cycles", "switch_cycle", "kp_acq",
                             "kp_track", "threshold_acq", "threshold_track", "window_s"}
    assert timeline["rate_bps"] == 1.25e9
    assert timeline["data_s"] == pytest.approx(lane.DATA_S + 200e-12)
    assert (timeline["acq_cycles"], timeline["switch_cycle"]) == (lane.WINDOW_CYCLE - 1, None)
    assert (timeline["kp_acq"], timeline["kp_track"]) == (3, 1)
    assert (timeline["threshold_acq"], timeline["threshold_track"]) == (32, 32)
    assert timeline["reset_s"] == lane.RESET_S
    assert timeline["window_s"] == (180e-9, 385e-9)


def test_model_wander_missing_fails(monkeypatch, tmp_path):
    monkeypatch.delattr(model_bench, "lane_wander", raising=False)
    with pytest.raises(SystemExit, match="no lane_wander"):
        lane.model_wander(tmp_path, tmp_path / "wander", lane.StartCodes(1, 2, 6e8, 4e5), lane.Settings(), (0, 1))


@pytest.mark.parametrize("answer", [{"edges": 10}, {"wander_uipp": "wide", "edges": 10}, None])
def test_model_wander_garbled_answer_fails(monkeypatch, tmp_path, answer):
    monkeypatch.setattr(model_bench, "lane_wander", lane_wander_stub([], answer), raising=False)
    with pytest.raises(SystemExit):
        lane.model_wander(tmp_path, tmp_path / "wander", lane.StartCodes(1, 2, 6e8, 4e5), lane.Settings(), (0, 1))


# ------------------------------------------------------------------------------
# Starting fine code
# ------------------------------------------------------------------------------
def ring_table():
    fine = np.arange(128)
    return np.array([600e6 + band * 2e6 + fine * 0.4e6 + (fine > 64) * fine * 0.01e6 for band in range(32)])


@pytest.mark.parametrize("offset", [-1, 1])
def test_offset_codes_take_the_table_at_the_new_code(offset):
    table = ring_table()
    codes = lane.offset_codes(lane.StartCodes(3, 64, 1.0, 1.0, 2.4, 0.4), offset, table)
    assert codes.fine == 64 + offset
    assert codes.table_hz == table[3, 64 + offset]
    assert codes.step_hz == pytest.approx((table[3, 65 + offset] - table[3, 63 + offset]) / 2)
    assert (codes.band, codes.eye_v, codes.amp_eye_v) == (3, 2.4, 0.4)


def test_offset_past_the_end_fails():
    with pytest.raises(SystemExit):
        lane.offset_codes(lane.StartCodes(3, 127, 1.0, 1.0), 1, ring_table())


def arguments(**values):
    defaults = dict(rate=1.25e9, crosstalk_db=26, aggressor_phase=None, victim_tail_ma=None, data_delay=None,
                    data_ppm=None, fine_offset=None, window_cycle=None)
    return type("Arguments", (), defaults | values)


def test_fine_offset_from_signoff_at(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FINE_OFFSET", "-1")
    assert lane.settings_from(arguments()).fine_offset == -1
    assert lane.settings_from(arguments(fine_offset=1)).fine_offset == 1


@pytest.mark.parametrize("value", ["0.5", "9", "up"])
def test_bad_fine_offset_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_FINE_OFFSET", value)
    with pytest.raises(SystemExit):
        lane.settings_from(arguments())


def test_fine_table_keeps_failed_runs(tmp_path):
    runs = tmp_path / "runs" / "spec" / "lane"
    logs = {"tt_fine_offset_-1": "fine_offset = -1\nerrors = 0\nbits_compared = 256\nwindow_cycle = 22\n"
                                 "time_points = 48100\nwall_s = 1900\n",
            "tt_fine_offset_1": "fine_offset = 1\nerrors = 0\nwall_s = 1800\n"
                                "lane: the loop had not balanced when the window opened\n"}
    for name, text in logs.items():
        (runs / name).mkdir(parents=True)
        (runs / name / "command.log").write_text(text)
    with pytest.raises(SystemExit, match="did not finish"):
        lane_sweep.finish(tmp_path / "runs", tmp_path, "fine", lane_sweep.FINE_COLUMNS, 2)
    rows = list(csv.reader((tmp_path / "fine.csv").open()))
    assert rows[0][:2] == ["run", "fine_offset"]
    assert rows[1][rows[0].index("window_cycle")] == "22"
    assert rows[1][-2] == "clean"
    # the second lane printed every figure, then stopped on its balance check
    assert rows[2][rows[0].index("errors")] == "0"
    assert rows[2][-2:] == ["failed", "lane: the loop had not balanced when the window opened"]


# ------------------------------------------------------------------------------
# Wrapper in Icarus
# ------------------------------------------------------------------------------
LOOP = ["rtl/rx_sync.sv", "rtl/rx_bbpd.sv", "rtl/rx_loop_filter.sv", "rtl/rx_loop.sv",
        "benches/cosim/lane_loop.sv"]


def test_wrapper_opens_the_window_and_ties_the_registers(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"
    # every word votes late, so fine climbs at the integral threshold's pace
    bench = """`timescale 1ns / 1ps
module tb;
  logic ck156 = 0, ck78 = 0, rst_n = 0;
  logic [12:0] out_vector;
  lane_loop #(.ACQ_CYCLES(8'd40), .WINDOW_CYCLE(8'd45), .KP_ACQ(2'd2), .KP_TRACK(2'd1),
              .THRESHOLD_ACQ(8'd8), .THRESHOLD_TRACK(8'd32)) dut (
      .in_vector({ck156, ck78, rst_n, 16'h55AA, 7'd64}), .out_vector(out_vector));
  always #3.2 ck156 = ~ck156;
  always @(posedge ck156) #0.15 ck78 = ~ck78;
  initial begin
    #10 rst_n = 1;
    repeat (120) @(negedge ck156)
      $display("%0d %0d %0d %0d", out_vector[8:2], out_vector[10:9], out_vector[1], out_vector[0]);
    $finish;
  end
endmodule
"""
    (tmp_path / "tb.sv").write_text(bench)
    build = subprocess.run([iverilog, "-g2012", "-s", "tb", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.sv"),
                            *[str(ROOT / name) for name in LOOP]], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    rows = np.array([[int(word) for word in line.split()] for line in done.stdout.splitlines()
                     if line and line[0].isdigit()])
    assert rows.shape == (120, 4), done.stdout
    fine, kp, tracking, window = rows.T

    # the window rises five cycles after tracking, as the two counts differ
    started = int(np.argmax(tracking))
    assert int(np.argmax(window)) - started == 5
    assert (kp[started - 1], kp[started + 1]) == (2, 1)
    # eight votes a step in acquisition, 32 in tracking
    assert fine[started] - fine[started - 32] == 4
    assert fine[started + 72] - fine[started + 8] == 2
