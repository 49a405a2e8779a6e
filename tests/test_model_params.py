# ==============================================================================
# test_model_params.py  parameter folder, written and read back
# ==============================================================================
import stat
import sys

import numpy as np
import pytest

from hakro import model_bench, model_params

FIRST = "# Written by a test"


def sample():
    values = {
        "corner": "tt", "temp_c": 25.0, "vdd": 1.8, "ui_s": 800e-12, "prop_units": [1, 3, 5, 7],
        "prop_down_units": [1.02, 3.05, 5.06, 7.04], "ring_jump": [8.0, 3.5, 2.6, 2.2],
        "ring_jitter_s": 2e-12, "ring_tc_per_c": -4.4e-4, "ring_start_s": 0.2e-9, "ring_settle_s": 2e-9,
        "clk_tree_s": 165e-12, "quad_error_s": [0.0, -1.9e-12, 0.5e-12, -1.8e-12],
        "div_delay_s": [99e-12, 253e-12, 363e-12], "sampler_offset_v": [0.035, 0.035, -0.035, -0.035],
        "sampler_noise_v": 0.4e-3, "sampler_aperture_s": 117e-12, "deser_delay_s": 3.07e-9,
        "amp_gain": 2.75, "amp_pole_hz": 8.6e9, "amp_zero_hz": 79e3, "amp_limit_v": 1.28,
        "amp_load_zero_hz": 0.9e9, "amp_load_pole_hz": 4.4e9, "amp_node_pole_hz": 4.4e9,
        "buf_gain": 5.0, "buf_pole_hz": 3.4e9, "buf_limit_v": 1.61, "front_noise_v": 2.3e-3,
        "pulse_dt_s": 25e-12,
    }
    sources = {name: f"source of {name}" for name in model_params.ITEMS}
    table = 600e6 + 1e6 * np.arange(32)[:, None] + 0.4e6 * np.arange(128)[None, :]
    time = np.arange(384) * 25e-12
    pulses = {"pulse_victim": 0.1 * np.exp(-((time - 0.9e-9) / 0.4e-9) ** 2),
              "pulse_fext1": 0.018 * np.sin(time * 4e9), "pulse_fext2": -0.018 * np.sin(time * 4e9)}
    return values, sources, table, pulses


@pytest.fixture
def folder(tmp_path):
    values, sources, table, pulses = sample()
    model_params.write(tmp_path, values, sources, table, pulses, FIRST)
    return tmp_path


def replace_line(folder, name, text):
    path = folder / "params.txt"
    lines = [text if line.split()[:1] == [name] else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------
def test_round_trip(folder):
    values, _, table, pulses = sample()
    found = model_params.read(folder)
    assert (folder / "params.txt").read_text().splitlines()[0] == FIRST
    assert found["corner"] == "tt"
    assert found["vdd"] == pytest.approx(1.8)
    assert found["quad_error_s"] == pytest.approx(values["quad_error_s"], rel=1e-5, abs=1e-18)
    assert found["sampler_offset_v"] == pytest.approx(values["sampler_offset_v"])
    assert found["ring_table"] == pytest.approx(table, rel=1e-6)
    for name, pulse in pulses.items():
        assert found[name] == pytest.approx(pulse, rel=1e-5, abs=1e-9)


def test_every_line_carries_a_source(folder):
    lines = (folder / "params.txt").read_text().splitlines()[1:]
    assert len(lines) == len(model_params.ITEMS)
    assert all("# source of " in line for line in lines)


# ------------------------------------------------------------------------------
# Writing refuses
# ------------------------------------------------------------------------------
def test_write_needs_every_source(tmp_path):
    values, sources, table, pulses = sample()
    del sources["ring_jitter_s"]
    with pytest.raises(model_params.ParamsError):
        model_params.write(tmp_path, values, sources, table, pulses, FIRST)


@pytest.mark.parametrize("name, value", [
    ("quad_error_s", [0.0, 1e-12, 2e-12]),
    ("ring_jitter_s", float("nan")),
    ("amp_gain", -2.75),
    ("no_such_item", 1.0),
])
def test_write_refuses_bad_values(tmp_path, name, value):
    values, sources, table, pulses = sample()
    values[name] = value
    with pytest.raises(model_params.ParamsError):
        model_params.write(tmp_path, values, sources, table, pulses, FIRST)


def test_write_refuses_a_short_table_or_uneven_pulses(tmp_path):
    values, sources, table, pulses = sample()
    with pytest.raises(model_params.ParamsError):
        model_params.write(tmp_path, values, sources, table[:31], pulses, FIRST)
    pulses["pulse_fext2"] = pulses["pulse_fext2"][:-1]
    with pytest.raises(model_params.ParamsError):
        model_params.write(tmp_path, values, sources, table, pulses, FIRST)


# ------------------------------------------------------------------------------
# Reading refuses
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, text", [
    ("amp_gain", "amp_gain 2.7S"),
    ("amp_gain", "amp_gian 2.75"),
    ("div_delay_s", "div_delay_s 1e-10 2e-10"),
    ("corner", "corner tt ss"),
    ("ring_table", "ring_table ../ring_table.txt"),
])
def test_read_refuses_garbled_lines(folder, name, text):
    replace_line(folder, name, text)
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)


def test_read_refuses_a_missing_or_repeated_item(folder):
    path = folder / "params.txt"
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("buf_limit_v")) + "\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)
    path.write_text(text + "vdd 1.8\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)


def test_read_refuses_bad_files(folder):
    table = folder / "ring_table.txt"
    rows = table.read_text().splitlines()
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)
    table.write_text("\n".join(rows[:-1] + [rows[-1].replace(rows[-1].split()[5], "abc")]) + "\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)
    table.write_text("\n".join(rows) + "\n")
    (folder / "pulse_fext1.txt").write_text("0.1 0.2\n" * 384)
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)
    (folder / "pulse_fext1.txt").unlink()
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)


def test_read_refuses_a_bit_that_is_no_whole_number_of_steps(folder):
    replace_line(folder, "pulse_dt_s", "pulse_dt_s 3e-11")
    with pytest.raises(model_params.ParamsError):
        model_params.read(folder)


# ------------------------------------------------------------------------------
# Codes and model output
# ------------------------------------------------------------------------------
def test_step_at_codes():
    _, _, table, _ = sample()
    table[3, 64:] += 0.2e6 * np.arange(64)
    assert model_bench.step_at(table, 3, 0) == pytest.approx(0.4e6)
    assert model_bench.step_at(table, 3, 10) == pytest.approx(0.4e6)
    assert model_bench.step_at(table, 3, 100) == pytest.approx(0.6e6)
    assert model_bench.step_at(table, 3, 127) == pytest.approx(0.6e6)


def fake_model(tmp_path, text, code=0):
    script = tmp_path / "fake_model"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({text!r})\nsys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def test_model_figures_are_read(tmp_path):
    binary = fake_model(tmp_path, "lock = 1\nlock_time_us = 41.5\nmodel_faults = 0\n")
    found = model_bench.run_model(binary, tmp_path, "train", {"ppm": 300}, tmp_path)
    assert found == {"lock": 1.0, "lock_time_us": 41.5, "model_faults": 0.0}


@pytest.mark.parametrize("text, code", [
    ("lock = 1\nlock_time_us = 41.5\nmodel_faults = 0\n", 1),
    ("lock = 1\nlock time 41.5\n", 0),
    ("lock = yes\n", 0),
    ("lock = 1\nmodel_faults = 2\n", 0),
])
def test_model_failures_fail(tmp_path, text, code):
    binary = fake_model(tmp_path, text, code)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(binary, tmp_path, "train", {}, tmp_path)


def test_load_zero_above_its_pole_is_refused(tmp_path):
    values, sources, table, pulses = sample()
    values["amp_load_zero_hz"], values["amp_load_pole_hz"] = 4.4e9, 0.9e9
    with pytest.raises(model_params.ParamsError):
        model_params.write(tmp_path, values, sources, table, pulses, FIRST)


def test_a_rate_whose_bit_is_no_round_number_reads_back(tmp_path):
    # at 1.5 Gb/s the bit and its 32nd have endless decimals, and both must
    # be written closely enough that the bit stays a whole number of steps
    values, sources, table, pulses = sample()
    values["ui_s"] = 1 / 1.5e9
    values["pulse_dt_s"] = values["ui_s"] / 32
    model_params.write(tmp_path, values, sources, table, pulses, FIRST)
    found = model_params.read(tmp_path)
    assert found["ui_s"] / found["pulse_dt_s"] == pytest.approx(32, rel=1e-9)
