# ==============================================================================
# test_model_wander.py  clock wander against the far end's bit grid
# ==============================================================================
import shutil
import subprocess
import stat
import sys

import numpy as np
import pytest

from hakro import model_bench
from conftest import CASES

UI = 800e-12
START = 2e-9
TIMELINE = {"rate_bps": 1.25e9, "enable_s": 1e-9, "reset_s": 24e-9, "data_s": START, "acq_cycles": 25,
            "switch_cycle": None, "kp_acq": 3, "kp_track": 1, "threshold_acq": 8, "threshold_track": 32,
            "window_s": (200e-9, 456e-9)}


def clock(offset_ui, count=400):
    """ck0 rises every 2 UI from the grid's start, each moved by its offset in UI."""
    k = np.arange(count) * 2
    return START + (k + offset_ui(k)) * UI


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_sinusoidal_offset_gives_its_peak_to_peak():
    edges = clock(lambda k: 0.3 + 0.05 * np.sin(2 * np.pi * k / 97))
    found = model_bench.grid_wander(edges, START, UI, (20e-9, 500e-9))
    assert found["wander_uipp"] == pytest.approx(0.10, abs=2e-4)
    assert found["offset_ui"] == pytest.approx(0.30, abs=0.01)
    assert found["edges"] == np.count_nonzero((edges >= 20e-9) & (edges <= 500e-9))


def test_triangular_offset_across_the_half_ui_wrap():
    edges = clock(lambda k: -0.45 + 0.08 * (2 * np.abs((k / 60) % 1 - 0.5) * 2 - 1))
    found = model_bench.grid_wander(edges, START, UI, (20e-9, 600e-9))
    assert found["wander_uipp"] == pytest.approx(0.16, abs=2e-3)


def test_early_clock_gives_a_negative_offset():
    found = model_bench.grid_wander(clock(lambda k: -0.2 + 0.0 * k), START, UI, (20e-9, 500e-9))
    assert found["offset_ui"] == pytest.approx(-0.2, abs=1e-6)
    assert found["wander_uipp"] == pytest.approx(0.0, abs=1e-9)


def test_a_doubled_ui_or_a_shifted_grid_does_not_pass():
    edges = clock(lambda k: 0.3 + 0.05 * np.sin(2 * np.pi * k / 97))
    doubled = model_bench.grid_wander(edges, START, 2 * UI, (20e-9, 500e-9))
    assert doubled["wander_uipp"] == pytest.approx(0.05, abs=2e-4)
    shifted = model_bench.grid_wander(edges, START + 0.1 * UI, UI, (20e-9, 500e-9))
    assert shifted["offset_ui"] == pytest.approx(0.20, abs=0.01)


def test_a_slip_counts_as_a_whole_ui():
    edges = clock(lambda k: 0.1 + np.clip((k - 300) / 200, 0.0, 1.0))
    assert model_bench.grid_wander(edges, START, UI, (20e-9, 600e-9))["wander_uipp"] == pytest.approx(1.0)


def test_the_window_picks_the_edges():
    edges = clock(lambda k: np.where(k < 200, 0.4, 0.1))
    found = model_bench.grid_wander(edges, START, UI, (200e-9, 500e-9))
    assert found["wander_uipp"] == pytest.approx(0.0, abs=1e-9)
    assert found["offset_ui"] == pytest.approx(0.1, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("edges, window", [
    (np.array([]), (20e-9, 500e-9)),
    (clock(lambda k: 0.0 * k)[::-1], (20e-9, 500e-9)),
    (np.append(clock(lambda k: 0.0 * k), np.nan), (20e-9, 500e-9)),
    (clock(lambda k: 0.0 * k), (500e-9, 20e-9)),
    (clock(lambda k: 0.0 * k, count=100), (20e-9, 500e-9)),
])
def test_bad_edges_or_window_fail(edges, window):
    with pytest.raises(model_bench.BenchError):
        model_bench.grid_wander(edges, START, UI, window)


def test_bad_ui_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.grid_wander(clock(lambda k: 0.0 * k), START, 0.0, (20e-9, 500e-9))


def test_read_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# ck0 rises\n1.5e-08\n1.66e-08\n\n")
    assert model_bench.read_edges(path) == pytest.approx([1.5e-8, 1.66e-8])
    path.write_text("1.5e-08\n1.6e-08 s\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_edges(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_edges(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Replica plumbing, with a stand-in for the harness
# ------------------------------------------------------------------------------
def stand_in(tmp_path, offset_ui):
    """A harness that writes ck0 rises with a known offset and echoes its options."""
    edges = clock(offset_ui)
    script = tmp_path / "fake_model"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        "args = sys.argv[3:]\n"
        "options = dict(zip(args[0::2], args[1::2]))\n"
        "with open(options['--edges'], 'w') as out:\n"
        f"    out.write('# ck0\\n' + ''.join(f'{{t:.15e}}\\n' for t in {edges.tolist()!r}))\n"
        "open('options.txt', 'w').write(repr(options))\n"
        "print('ck0_rises = 400')\n"
        "print('tracking_ns = 190')\n"
        "print('fine_end = 64')\n"
        "print('model_faults = 0')\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def test_lane_wander_runs_the_replica_and_reads_its_edges(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "model_binary", lambda: stand_in(tmp_path, lambda k: 0.25 + 0.04 * np.sin(k / 9)))
    folder = tmp_path / "params"
    shutil.copytree(CASES / "model_typical", folder)
    found = model_bench.lane_wander(folder, tmp_path / "log", 15, 64, {**TIMELINE, "switch_cycle": 40})
    assert found["wander_uipp"] == pytest.approx(0.08, abs=2e-3)
    assert found["offset_ui"] == pytest.approx(0.25, abs=0.01)
    assert found["tracking_ns"] == 190
    options = eval((tmp_path / "log" / "options.txt").read_text())
    assert options["--band"] == "15" and options["--fine"] == "64" and options["--switch-cycle"] == "40"
    assert float(options["--reset-ns"]) == pytest.approx(24) and float(options["--data-ns"]) == pytest.approx(2)
    assert options["--kp-track"] == "1" and options["--threshold-track"] == "32"


def test_lane_wander_refuses_a_bad_timeline(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "model_binary", lambda: stand_in(tmp_path, lambda k: 0.0 * k))
    folder = tmp_path / "params"
    shutil.copytree(CASES / "model_typical", folder)
    with pytest.raises(model_bench.BenchError):
        model_bench.lane_wander(folder, tmp_path / "log", 15, 64, {**TIMELINE, "rate_bps": 1.5e9})
    with pytest.raises(model_bench.BenchError):
        model_bench.lane_wander(folder, tmp_path / "log", 15, 64,
                                {key: value for key, value in TIMELINE.items() if key != "reset_s"})
    with pytest.raises(model_bench.BenchError):
        model_bench.lane_wander(folder, tmp_path / "log", 15, 64, {**TIMELINE, "switch_cycle": 0})
    with pytest.raises(model_bench.BenchError):
        model_bench.lane_wander(tmp_path / "none", tmp_path / "log", 15, 64, TIMELINE)


# ------------------------------------------------------------------------------
# The harness's lane command itself
# ------------------------------------------------------------------------------
# The lane's stop time is no whole number of the model's time steps. The last
# rest then rounded to no step, and the command ran for ever at 306.6 ns.
@pytest.mark.parametrize("stop_ns", [306.6, 306.513279140325, 120])
def test_lane_command_ends_at_a_stop_between_time_steps(tmp_path, stop_ns):
    folder = tmp_path / "params"
    shutil.copytree(CASES / "model_typical", folder)
    arguments = [str(model_bench.model_binary()), str(folder), "lane", "--band", "14", "--fine", "69",
                 "--enable-ns", "1", "--reset-ns", "4", "--data-ns", "1.85", "--acq-cycles", "12",
                 "--stop-ns", str(stop_ns), "--edges", str(tmp_path / "edges.txt")]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["sim_us"]) == pytest.approx(stop_ns * 1e-3, abs=1e-6)
    # one ck0 rise every 1.6 ns from the first, 10.5 ns in at these codes
    assert float(figures["ck0_rises"]) == pytest.approx((stop_ns - 10.5) / 1.6 + 1, rel=0.02)
