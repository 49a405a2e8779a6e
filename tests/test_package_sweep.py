# ==============================================================================
# test_package_sweep.py  package length setting and sweep helpers
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import channel_bench  # noqa: E402
import lane  # noqa: E402
import package_sweep  # noqa: E402
from hakro import blocks, sparam  # noqa: E402
from test_lane import arguments, deck_text  # noqa: E402


def clear(monkeypatch):
    for name in ("AGGRESSOR_PHASE", "VICTIM_TAIL", "DATA_DELAY", "DATA_PPM", "PKG_MM"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)


def channel_line(text):
    lines = [line for line in text.splitlines() if line.startswith("xch ")]
    assert len(lines) == 1
    return lines[0]


# ------------------------------------------------------------------------------
# Length in the lane deck
# ------------------------------------------------------------------------------
def test_default_deck_is_unchanged(tmp_path, monkeypatch):
    clear(monkeypatch)
    settings = lane.settings_from(arguments())
    assert settings.pkg_mm is None
    assert deck_text(tmp_path, settings)[0] == deck_text(tmp_path, lane.Settings())[0]
    assert channel_line(deck_text(tmp_path, settings)[0]).endswith(" channel ")


def test_deck_carries_the_given_length(tmp_path, monkeypatch):
    clear(monkeypatch)
    monkeypatch.setenv("SIGNOFF_PKG_MM", "60")
    settings = lane.settings_from(arguments())
    assert settings.pkg_mm == pytest.approx(60)
    assert channel_line(deck_text(tmp_path, settings)[0]).endswith(" channel pkg_mm=60")
    monkeypatch.setenv("SIGNOFF_PKG_MM", "42.5")
    assert channel_line(deck_text(tmp_path, lane.settings_from(arguments()))[0]).endswith(" pkg_mm=42.5")


@pytest.mark.parametrize("value", ["sixty", "0", "-30", "250", "nan"])
def test_bad_length_fails(monkeypatch, value):
    clear(monkeypatch)
    monkeypatch.setenv("SIGNOFF_PKG_MM", value)
    with pytest.raises(SystemExit):
        lane.settings_from(arguments())


def test_length_refused_on_the_channel_that_sets_its_own(monkeypatch):
    clear(monkeypatch)
    monkeypatch.setenv("SIGNOFF_PKG_MM", "60")
    with pytest.raises(SystemExit):
        lane.settings_from(arguments(crosstalk_db=20))


# ------------------------------------------------------------------------------
# Length in the model's pulses and the loss deck
# ------------------------------------------------------------------------------
class Stop(Exception):
    pass


def pulses_deck(monkeypatch, tmp_path, channel):
    seen = {}

    def capture(text, folder, name):
        seen["text"] = text
        raise Stop

    monkeypatch.setattr(blocks, "run_deck", capture)
    corner = blocks.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 1.8, 25.0)
    with pytest.raises(Stop):
        blocks.measure_pulses(corner, tmp_path, 1.25e9, channel)
    return seen["text"]


def test_pulses_deck_carries_the_length(monkeypatch, tmp_path):
    default = pulses_deck(monkeypatch, tmp_path, {})
    longer = pulses_deck(monkeypatch, tmp_path, {"pkg_mm": "60"})
    assert "pkg_mm" not in default
    instances = [line for line in longer.splitlines() if line.strip().startswith("x") and "channel" in line]
    assert instances and all(line.rstrip().endswith("pkg_mm=60") for line in instances)


def test_loss_grows_with_the_length(tmp_path):
    def loss(params, name):
        table = tmp_path / f"{name}.txt"
        sparam.run_ngspice(sparam.ac_deck(table, 1, channel_bench.F_NYQUIST, channel_params=params),
                           tmp_path / name, "ac.sp")
        return channel_bench.figures(sparam.read_table(table))[0]

    default = loss({}, "default")
    assert default == pytest.approx(4.0, abs=0.1)
    assert loss({"pkg_mm": "30"}, "present") == pytest.approx(default, abs=1e-6)
    assert loss({"pkg_mm": "60"}, "double") > default + 1.0


def test_present_length_of_the_channel():
    assert package_sweep.present_length() == 30


@pytest.mark.parametrize("header, message", [
    ("+ len=1\n", "0 times"),
    ("+ pkg_mm=thirty\n", "not a number"),
    ("+ pkg_mm=0\n", "not a length"),
])
def test_present_length_needs_one_value(tmp_path, header, message):
    path = tmp_path / "channel.sp"
    path.write_text(".subckt channel a b\n" + header + "r1 a b 1\n.ends channel\n")
    with pytest.raises(package_sweep.SweepError, match=message):
        package_sweep.present_length(path)


def test_lengths_stop_at_the_maximum():
    assert package_sweep.lengths(30, 10, 100) == [30, 40, 50, 60, 70, 80, 90, 100]
    assert package_sweep.lengths(30, 20, 95) == [30, 50, 70, 90]
    with pytest.raises(package_sweep.SweepError):
        package_sweep.lengths(30, 0, 100)


# ------------------------------------------------------------------------------
# Bathtub width and verdicts
# ------------------------------------------------------------------------------
def v_bathtub(centre_ui, half_ui):
    """log10 error rate falling linearly to -20 at centre_ui and crossing -12 half_ui either side."""
    offsets = np.linspace(-0.5, 0.5, 201)
    return offsets, -20 + 8 * np.abs(offsets - centre_ui) / half_ui


@pytest.mark.parametrize("centre, half", [(0.0, 0.2), (0.05, 0.1), (-0.1, 0.15)])
def test_bathtub_width_known_answer(centre, half):
    assert package_sweep.bathtub_width(*v_bathtub(centre, half)) == pytest.approx(2 * half, abs=1e-9)


def test_bathtub_width_of_a_closed_eye_is_zero():
    offsets, rates = v_bathtub(0.0, 0.2)
    assert package_sweep.bathtub_width(offsets, rates + 10) == 0.0


def test_bathtub_width_keeps_to_the_opening_at_the_sampling_point():
    offsets, rates = v_bathtub(0.0, 0.2)
    rates[offsets > 0.4] = -30
    assert package_sweep.bathtub_width(offsets, rates) == pytest.approx(0.4, abs=1e-9)
    rates[offsets > 0.4] = 0
    rates[offsets < -0.4] = -30
    assert package_sweep.bathtub_width(offsets, rates) == pytest.approx(0.4, abs=1e-9)


def test_bathtub_width_bad_input_fails():
    offsets, rates = v_bathtub(0.0, 0.2)
    with pytest.raises(package_sweep.SweepError):
        package_sweep.bathtub_width(offsets[::-1], rates)
    rates[3] = np.nan
    with pytest.raises(package_sweep.SweepError):
        package_sweep.bathtub_width(offsets, rates)


def test_read_bathtub(tmp_path):
    path = tmp_path / "bathtub.txt"
    path.write_text("# offset_ui log10_ber\n-0.5 -0.3\n0 -14\n0.5 -0.3\n")
    offsets, rates = package_sweep.read_bathtub(path)
    assert offsets.tolist() == [-0.5, 0, 0.5]
    assert rates.tolist() == [-0.3, -14, -0.3]


@pytest.mark.parametrize("text", ["# header only\n", "-0.5 -0.3\n0 x\n0.5 -0.3\n", "-0.5\n0 -14\n0.5 -0.3\n"])
def test_garbled_bathtub_fails(tmp_path, text):
    path = tmp_path / "bathtub.txt"
    path.write_text(text)
    with pytest.raises(package_sweep.SweepError):
        package_sweep.read_bathtub(path)
    with pytest.raises(package_sweep.SweepError):
        package_sweep.read_bathtub(tmp_path / "missing.txt")


@pytest.mark.parametrize("eye_mv, ber, passes, count", [
    (200, 1e-20, True, 0), (140, 1e-20, False, 1), (200, 1e-11, False, 1), (100, 1e-3, False, 2),
    (150, 1e-20, True, 0), (200, 1e-12, False, 1), (float("nan"), 1e-20, False, 1),
])
def test_verdict(eye_mv, ber, passes, count):
    verdict, missed = package_sweep.verdict(eye_mv, ber)
    assert verdict is passes
    assert len(missed) == count


@pytest.mark.parametrize("flags, longest", [
    ([True, True, False], 40), ([True, False, True], 30), ([False, True], None), ([True, True], 40),
])
def test_longest_passing_in_either_order(flags, longest):
    results = [{"pkg_mm": 30.0 + 10 * index, "passes": flag} for index, flag in enumerate(flags)]
    assert package_sweep.longest_passing(results) == longest
    assert package_sweep.longest_passing(results[::-1]) == longest


def test_corner_of_a_run_folder(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text("* tt\n.temp 25\n.param vdd=1.8\n.param vdd_tx=1.75\n")
    corner = package_sweep.corner_of(folder)
    assert (corner.name, corner.vdd, corner.vdd_tx, corner.temp_c) == ("tt", 1.8, 1.75, 25.0)
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n.param vdd_tx=1.75\n")
    with pytest.raises(package_sweep.SweepError):
        package_sweep.corner_of(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(package_sweep.SweepError):
        package_sweep.corner_of(folder)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def sweep_state():
    def result(pkg_mm, eye_mv, ber):
        passes, missed = package_sweep.verdict(eye_mv, ber)
        return {"pkg_mm": pkg_mm, "loss_db": 4.0, "fext_db": -26.0, "eye_height_mv": eye_mv,
                "eye_height_worst_mv": eye_mv, "eye_width_ui": 0.6, "ber": ber, "ber_bits": 10003.0,
                "decision_errors": 0.0, "decisions": 160002.0,
                "pad_eye_mv": 200.0, "passes": passes, "missed": missed}

    return {"present_mm": 30.0, "step_mm": 10.0, "max_mm": 200.0, "out": "build/package", "revision": "abc1234",
            "model_run": "build/package/model_run/spec/model/tt",
            "model_run_figures": {"eye_height_mv": 250.0, "ber": 1e-40},
            "params": {"rj_ps": 6.4, "ring_jitter_ps": 1.0, "sampler_noise_mv": 1.1, "front_noise_mv": 0.4, "offset_mv": 35.0},
            "results": [result(40.0, 180.0, 1e-30), result(30.0, 250.0, 1e-40), result(50.0, 120.0, 1e-9)],
            "lanes": {"30": {"complete": True, "errors": 0.0, "bits_compared": 254.0, "eye_height_mv": 300.0,
                             "eye_width_ui": 0.7, "pad_eye_height_mv": 200.0, "run": "build/package/lane_30mm"},
                      "40": {"complete": False, "reason": "the lane stopped before printing errors"}}}


def test_document_names_its_generator_and_the_margin(tmp_path):
    path = package_sweep.write_doc(sweep_state(), tmp_path / "sweep.rst")
    text = path.read_text()
    assert text.startswith(".. Generated by benches/package_sweep.py")
    assert "abc1234" in text.splitlines()[0]
    assert "runs out between 40 and 50 mm" in text
    assert "0 in 254" in text and "not finished" in text and "0 in 160002" in text
    assert "250.0 mV and 1e-40 from the model run" in text
    rows = [line for line in text.splitlines() if line.startswith("   * - ") and line[7].isdigit()]
    assert [row.split()[-1] for row in rows[:3]] == ["30", "40", "50"]
