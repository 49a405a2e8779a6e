# ==============================================================================
# test_blocks.py  block measurements for the lane model
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from hakro import blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQ = np.geomspace(1e3, 20e9, 161)


def one_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def high_pass(freq, zero):
    return (1j * freq / zero) / (1 + 1j * freq / zero)


# ------------------------------------------------------------------------------
# Small-signal fits
# ------------------------------------------------------------------------------
def test_high_pass_corner_known_answer():
    response = one_pole(FREQ, 2.75, 8e9) * high_pass(FREQ, 80e3)
    assert blocks.highpass_corner(FREQ, response, 2.75, 22e3) == pytest.approx(80e3, rel=0.01)


def test_low_pass_pole_known_answer_and_cascade():
    first = one_pole(FREQ, 1.0, 8e9)
    second = one_pole(FREQ, 5.0, 3e9)
    assert blocks.lowpass_pole(FREQ, second, 5.0, (1e6, 2.5e9)) == pytest.approx(3e9, rel=0.01)
    # with the first pole divided out, the second is found, not the product
    found = blocks.lowpass_pole(FREQ, first * second, 5.0, (1e6, 2.5e9), (8e9,))
    assert found == pytest.approx(3e9, rel=0.01)
    assert blocks.lowpass_pole(FREQ, first * second, 5.0, (1e6, 2.5e9)) < 2.9e9


def test_low_pass_pole_rejects_a_rising_response():
    rising = 2.0 * (1 + 1j * FREQ / 1e9)
    with pytest.raises(blocks.BlockError):
        blocks.lowpass_pole(FREQ, rising, 2.0, (1e6, 2.5e9))


def test_falling_corner_of_a_peaking_response():
    # a zero at 1 GHz and two poles at 3 GHz: peaks, then falls through the mid gain
    response = 2.0 * (1 + 1j * FREQ / 1e9) / (1 + 1j * FREQ / 3e9) ** 2
    found = blocks.falling_corner(FREQ, response, 2.0, 1e7)
    exact = FREQ[np.argmin(np.abs(np.abs(response[FREQ > 1e7]) - 2 / math.sqrt(2))) + np.count_nonzero(FREQ <= 1e7)]
    assert found == pytest.approx(exact, rel=0.05)
    with pytest.raises(blocks.BlockError):
        blocks.falling_corner(FREQ, one_pole(FREQ, 2.0, 1e12), 2.0, 1e7)


def test_front_response_recovers_each_block():
    nyquist = 625e6
    amp = one_pole(FREQ, 2.75, 8e9) * high_pass(FREQ, 80e3)
    buf = one_pole(FREQ, 5.0, 3e9)
    pad = np.full(FREQ.size, 0.5 + 0j)
    found = blocks.front_response(FREQ, pad, pad * amp, pad * amp * buf, 2 * nyquist)
    assert found["amp_gain"] == pytest.approx(2.75, rel=0.01)
    assert found["amp_zero_hz"] == pytest.approx(80e3, rel=0.02)
    assert found["amp_pole_hz"] == pytest.approx(8e9, rel=0.05)
    assert found["buf_gain"] == pytest.approx(5.0, rel=0.01)
    assert found["buf_pole_hz"] == pytest.approx(3e9, rel=0.05)


def shelf_node(freq, gain, zero, pole, roll):
    return gain * (1 + 1j * freq / zero) / (1 + 1j * freq / pole) / (1 + 1j * freq / roll) ** 2


def node_fit_miss(gain, zero, pole, roll, band=(3e7, 2.5e9)):
    """Fitted figures of a known node and the fit's largest magnitude error over the band."""
    response = shelf_node(FREQ, gain, zero, pole, roll)
    found = blocks.node_response_fit(FREQ, response, gain, band)
    use = (FREQ >= band[0]) & (FREQ <= band[1])
    fitted = np.abs(shelf_node(FREQ[use], gain, *found))
    return found, float(np.max(np.abs(fitted / np.abs(response[use]) - 1)))


def test_node_fit_follows_a_peaking_node():
    # the fitted magnitude must follow a known shelf and double roll-off
    # within 4% from mid band to 2.5 GHz, where the shelf lifts it by up to 3.3 times
    (zero, pole, roll), miss = node_fit_miss(2.5, 0.6e9, 3e9, 4e9)
    assert miss < 0.04
    assert zero <= pole
    assert abs(shelf_node(np.array([625e6]), 2.5, zero, pole, roll)[0]) == pytest.approx(
        abs(shelf_node(np.array([625e6]), 2.5, 0.6e9, 3e9, 4e9)[0]), rel=0.04)


def test_node_fit_of_a_flat_node_adds_no_peak():
    # a node with no shelf must come out without one: the fit stays within
    # 2% of the flat response and never rises above it by more than that
    _, miss = node_fit_miss(2.75, 1e9, 1e9, 8e9)
    assert miss < 0.02


def test_node_fit_with_bad_input_fails():
    response = shelf_node(FREQ, 2.5, 0.6e9, 3e9, 4e9)
    garbled = response.copy()
    garbled[100] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.node_response_fit(FREQ, garbled, 2.5, (3e7, 2.5e9))
    with pytest.raises(blocks.BlockError):
        blocks.node_response_fit(FREQ, response, 2.5, (1e9, 1.1e9))


def test_front_response_swapped_blocks_are_told_apart():
    pad = np.ones(FREQ.size, dtype=complex)
    amp = one_pole(FREQ, 5.0, 8e9) * high_pass(FREQ, 80e3)
    buf = one_pole(FREQ, 2.75, 3e9)
    found = blocks.front_response(FREQ, pad, amp, amp * buf, 1.25e9)
    assert found["amp_gain"] == pytest.approx(5.0, rel=0.01)
    assert found["buf_gain"] == pytest.approx(2.75, rel=0.01)


def test_responses_with_bad_input_fail():
    response = one_pole(FREQ, 2.0, 1e9)
    with pytest.raises(blocks.BlockError):
        blocks.gain_at(FREQ, response, 50e9)
    spoiled = response.copy()
    spoiled[5] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.gain_at(FREQ, spoiled, 1e6)
    with pytest.raises(blocks.BlockError):
        blocks.gain_at(FREQ[::-1], response, 1e6)


# ------------------------------------------------------------------------------
# Large-signal limit
# ------------------------------------------------------------------------------
def test_tanh_limit_known_answer():
    x = np.concatenate([np.linspace(0, 0.6, 50), np.linspace(0.6, -0.6, 100)])
    y = 1.6 * np.tanh(5.0 * x / 1.6)
    gain, limit = blocks.tanh_limit(x, y)
    assert limit == pytest.approx(1.6, rel=0.01)
    assert gain == pytest.approx(5.0, rel=0.01)
    gain, halved = blocks.tanh_limit(x, 0.5 * y)
    assert (gain, halved) == (pytest.approx(2.5, rel=0.01), pytest.approx(0.8, rel=0.01))


def test_tanh_limit_fails_on_a_straight_line_or_one_side():
    x = np.linspace(-0.6, 0.6, 100)
    with pytest.raises(blocks.BlockError):
        blocks.tanh_limit(x, 3 * x)
    with pytest.raises(blocks.BlockError):
        blocks.tanh_limit(np.abs(x), np.tanh(np.abs(x)))


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
def test_aperture_and_its_order():
    assert blocks.aperture(2.40e-9, 2.48e-9) == pytest.approx(100e-12)
    with pytest.raises(blocks.BlockError):
        blocks.aperture(2.48e-9, 2.40e-9)


def test_sampler_noise_known_answer():
    # 4 k T / (1e-13 / 0.8) at 25 C
    expected = math.sqrt(4 * 1.380649e-23 * 298.15 * 0.8 / 1e-13)
    assert blocks.sampler_noise(1e-13, 25.0) == pytest.approx(expected, rel=1e-6)
    assert blocks.sampler_noise(4e-13, 25.0) == pytest.approx(expected / 2, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.sampler_noise(-1e-13, 25.0)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_edge_delays_pair_with_the_latest_reference():
    reference = np.array([1.0, 2.6, 4.2]) * 1e-9
    later = np.array([0.5, 1.1, 2.9, 4.4]) * 1e-9
    assert blocks.edge_delays(reference, later, 1e-9) == pytest.approx(np.array([0.1, 0.3, 0.2]) * 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(reference, later, 0.25e-9)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays([], later, 1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(reference[1:], np.array([1.0]) * 1e-9, 1.6e-9)


def test_quarter_positions_keep_sign_and_order():
    period = 1.6e-9
    starts = np.arange(6) * period
    errors = [0.0, 3e-12, -2e-12, 1e-12]
    edges = [starts + k * period / 4 + errors[k] for k in range(4)]
    assert blocks.quarter_positions(edges) == pytest.approx(errors, abs=1e-15)
    swapped = [edges[0], edges[2], edges[1], edges[3]]
    with pytest.raises(blocks.BlockError):
        blocks.quarter_positions(swapped)
    with pytest.raises(blocks.BlockError):
        blocks.quarter_positions(edges[:3])


def test_crossings_both_of_a_sine():
    time = np.arange(0, 4e-9, 1e-12)
    found = blocks.crossings_both(time, np.sin(2 * np.pi * 625e6 * time + 0.1))
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 0.8e-9), abs=1e-14)


# ------------------------------------------------------------------------------
# Ring jitter estimate
# ------------------------------------------------------------------------------
def test_jitter_from_current_noise_known_answer():
    # 1e-10 A/rtHz at 4e11 Hz/A is 40 Hz/rtHz, so sigma^2 = 1600 / (2 * 625e6^3)
    expected = math.sqrt(1600 / (2 * 625e6 ** 3))
    assert blocks.jitter_from_current_noise(1e-10, 4e11, 625e6) == pytest.approx(expected, rel=1e-9)
    assert blocks.jitter_from_current_noise(2e-10, 4e11, 625e6) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.jitter_from_current_noise(0.0, 4e11, 625e6)


def test_jitter_of_stages_known_answer():
    expected = math.sqrt(7.33 * 1.380649e-23 * 298.15 / (1e-3 * 625e6))
    assert blocks.jitter_of_stages(1e-3, 625e6, 25.0) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.jitter_of_stages(-1e-3, 625e6, 25.0)


# ------------------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------------------
def test_pulse_from_halves_the_difference():
    time = np.linspace(0, 10e-9, 10001)
    pulse = 0.1 * np.exp(-((time - 3e-9) / 0.4e-9) ** 2)
    quiet = -0.15 + 0.01 * np.sin(time * 1e9)
    found = blocks.pulse_from(time, quiet + 2 * pulse, quiet, 2e-9, 0.8e-9, 25e-12, 160)
    expected = np.interp(2e-9 + 25e-12 * np.arange(160), time, pulse)
    assert found == pytest.approx(expected, abs=1e-9)


def test_pulse_from_fails_on_an_early_difference_or_a_short_run():
    time = np.linspace(0, 10e-9, 10001)
    pulse = 0.1 * np.exp(-((time - 3e-9) / 0.4e-9) ** 2)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_from(time, 2 * pulse + 0.01, np.zeros(time.size), 2e-9, 0.8e-9, 25e-12, 160)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_from(time, 2 * pulse, np.zeros(time.size), 2e-9, 0.8e-9, 25e-12, 800)


# ------------------------------------------------------------------------------
# Logs, tables and decks
# ------------------------------------------------------------------------------
def test_figures_are_read_once_each():
    log = "smp_cm_v = 8.42e-01\nfront_noise_v = 2.30e-03\nsampler_clock_s     =  2.526040e-09 at= 1e-9\n"
    found = blocks.figures(log, ["smp_cm_v", "front_noise_v", "sampler_clock_s"])
    assert found == {"smp_cm_v": 0.842, "front_noise_v": 2.3e-3, "sampler_clock_s": 2.52604e-9}
    with pytest.raises(blocks.BlockError):
        blocks.figures(log, ["smp_cm_v", "missing_v"])
    with pytest.raises(blocks.BlockError):
        blocks.figures(log + "smp_cm_v = 1\n", ["smp_cm_v"])
    with pytest.raises(blocks.BlockError):
        blocks.figures("smp_cm_v = nan\n", ["smp_cm_v"])


def test_failures_in_a_log():
    log = "Doing analysis\nError: no such vector onoise_spectrum\nmeas tran tq failed!\n"
    assert len(blocks.failures(log)) == 2
    assert blocks.failures("Doing analysis at TEMP = 25\nsmp_cm_v = 1\n") == []


def test_read_table_of_complex_vectors():
    table = blocks.read_table(CASES / "blocks_ac_good.txt")
    assert table["frequency"] == pytest.approx([1e3, 1e6, 1e9])
    assert table["pad_diff"][1] == pytest.approx(0.5 - 0.01j)
    assert table["amp_diff"][2] == pytest.approx(1.5 + 0.2j)


@pytest.mark.parametrize("name", ["blocks_ac_short_row.txt", "blocks_ac_text.txt", "blocks_ac_missing.txt"])
def test_read_table_garbled_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(CASES / name)


def test_render_needs_every_token_and_no_other():
    tokens = {"HEADER": "h.spice", "NETLIST": "c.spice", "WIRE": "cw_smp_p smp_p 0 25f"}
    text = blocks.render("front.sp", tokens)
    assert ".include h.spice" in text and "cw_smp_p" in text and "@" not in text
    with pytest.raises(blocks.BlockError):
        blocks.render("front.sp", {"HEADER": "h.spice", "NETLIST": "c.spice"})
    with pytest.raises(blocks.BlockError):
        blocks.render("front.sp", {**tokens, "SWING": "0.6"})


def test_wire_load_from_the_receiver():
    assert blocks.wire_load("smp_p") == "25f"
    with pytest.raises(blocks.BlockError):
        blocks.wire_load("no_such_net")


def test_corner_from_the_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "1.71", "SIGNOFF_VDD_TX": "1.89", "SIGNOFF_TEMP": "125", "SIGNOFF_CORNER": "ss"}
    corner = blocks.corner_from(environ=environ)
    assert (corner.name, corner.vdd, corner.vdd_tx, corner.temp_c) == ("ss", 1.71, 1.89, 125.0)
    with pytest.raises(blocks.BlockError):
        blocks.corner_from(environ={key: value for key, value in environ.items() if key != "SIGNOFF_TEMP"})
    with pytest.raises(blocks.BlockError):
        blocks.corner_from(environ={**environ, "SIGNOFF_VDD": "1.8V"})


# ------------------------------------------------------------------------------
# Proportional steps from synthetic waveforms
# ------------------------------------------------------------------------------
UP_PPM = [610, 1830, 3050, 4270]
DOWN_PPM = [590, 1770, 2950, 4130]


def prop_wave(up_ppm, down_ppm, tau, jump=(0, 0, 0, 0), kick_ppm=0.0, frequency=620e6, step=2e-12,
              stop_at=None):
    """Ring difference voltage under the proportional deck's edges.

    Each edge jumps by jump[kp] times its step and settles with tau, and each
    kp change kicks the ring by kick_ppm, which settles too.
    """
    _, edges, stop = blocks.prop_schedule()
    time = np.arange(0, stop + 1e-9, step)
    rate = np.full(time.size, frequency)
    for edge, kp, kind in edges:
        since = np.clip(time - edge, 0, None)
        decay = np.where(time > edge, np.exp(-since / tau), 0.0)
        if kind == "kp":
            rate += kick_ppm * 1e-6 * frequency * decay
            continue
        change = {"up": up_ppm[kp], "across": -up_ppm[kp] - down_ppm[kp], "release": down_ppm[kp]}[kind]
        rate += change * 1e-6 * frequency * (np.where(time > edge, 1.0, 0.0) + (jump[kp] - 1) * decay)
    difference = 0.5 * np.sin(2 * np.pi * np.cumsum(rate) * step)
    if stop_at is not None:
        difference[time > stop_at] = 0.1
    return time, difference


def test_prop_figures_known_answer():
    time, difference = prop_wave(UP_PPM, DOWN_PPM, 2e-9, jump=(8, 3.5, 2.5, 2), kick_ppm=-16000)
    found = blocks.prop_figures(time, difference)
    assert found["prop_up_ppm"] == pytest.approx(UP_PPM, rel=0.005)
    assert found["prop_down_ppm"] == pytest.approx(DOWN_PPM, rel=0.005)
    assert found["prop_tau_s"] == pytest.approx(2e-9, rel=0.05)
    assert found["prop_jump"] == pytest.approx([8, 3.5, 2.5, 2], rel=0.03)
    assert found["prop_lag_s"] == pytest.approx([-14e-9, -5e-9, -3e-9, -2e-9], rel=0.05)
    assert np.max(np.abs(found["prop_closure_ppm"])) < 10
    assert found["prop_hz"] == pytest.approx(620e6, rel=1e-4)
    # an overshoot of 2.5 steps decays to 10% of the step after tau ln 25, read to a period
    assert found["prop_settle10_s"] == pytest.approx(2e-9 * math.log(25), abs=1.7e-9)


def test_prop_figures_of_a_plain_lag():
    time, difference = prop_wave(UP_PPM, DOWN_PPM, 3e-9)
    found = blocks.prop_figures(time, difference)
    assert found["prop_jump"] == pytest.approx([0, 0, 0, 0], abs=0.03)
    assert found["prop_lag_s"] == pytest.approx([3e-9] * 4, rel=0.03)
    assert found["prop_tau_s"] == pytest.approx(3e-9, rel=0.05)


def test_prop_figures_keep_the_sign_and_tell_up_from_down():
    time, difference = prop_wave([-value for value in UP_PPM], DOWN_PPM[::-1], 2e-9, jump=(2, 2, 2, 2))
    found = blocks.prop_figures(time, difference)
    assert found["prop_up_ppm"] == pytest.approx([-value for value in UP_PPM], rel=0.005)
    assert found["prop_down_ppm"] == pytest.approx(DOWN_PPM[::-1], rel=0.005)


def test_prop_figures_fail_on_a_stopped_ring():
    time, difference = prop_wave(UP_PPM, DOWN_PPM, 2e-9, stop_at=150e-9)
    with pytest.raises(blocks.BlockError):
        blocks.prop_figures(time, difference)


def test_prop_figures_fail_where_an_edge_moves_nothing():
    time, difference = prop_wave([600, 0, 3000, 4200], DOWN_PPM, 2e-9)
    with pytest.raises(blocks.BlockError):
        blocks.prop_figures(time, difference)


def test_settling_fit_known_answer_and_bad_crossings():
    frequency, tau = 625e6, 1.5e-9
    step = 1e-12
    time = np.arange(0, 40e-9, step)
    rate = frequency + np.where(time > 10e-9, 2e6 * (1 + 3 * np.exp(-(time - 10e-9) / tau)), 0.0)
    halves = blocks.crossings_both(time, np.sin(2 * np.pi * np.cumsum(rate) * step))
    found = blocks.settling_fit(halves, 10e-9, (14e-9, 40e-9))
    assert found["hz"] == pytest.approx(627e6, rel=1e-6)
    assert found["tau_s"] == pytest.approx(tau, rel=0.05)
    assert found["tail_hz"] == pytest.approx(6e6, rel=0.05)
    with pytest.raises(blocks.BlockError):
        blocks.settling_fit(halves[::-1], 10e-9, (14e-9, 40e-9))
    with pytest.raises(blocks.BlockError):
        blocks.settling_fit(halves, 10e-9, (39e-9, 40e-9))
    with pytest.raises(blocks.BlockError):
        blocks.settling_fit(halves, 10e-9, (8e-9, 40e-9))


def test_prop_schedule_runs_every_kp_up_across_and_release():
    events, edges, stop = blocks.prop_schedule()
    assert [(kp, kind) for _, kp, kind in edges] == [(kp, kind) for kp in range(4)
                                                    for kind in (("kp",) if kp else ()) + ("up", "across", "release")]
    assert all(later[0] - earlier[0] >= min(blocks.PROP_HOLD_S, blocks.PROP_LEAD_S) - 1e-15
               for earlier, later in zip(edges, edges[1:]))
    assert stop >= edges[-1][0] + blocks.PROP_HOLD_S
    # kp only changes while pup and pdn are low
    for earlier, later in zip(events, events[1:]):
        if later[3] != earlier[3]:
            assert earlier[1:3] == (0, 0) and later[1:3] == (0, 0)


def test_ring_level_lines_follow_the_top_level(tmp_path, monkeypatch):
    lines = blocks.ring_level_lines()
    assert len(lines) == 9
    ring = [line for line in lines if line.split()[-1] == "ring"][0]
    assert " pup pdn kp1 kp0 nbias " in ring
    (tmp_path / "cells").mkdir()
    text = (blocks.ROOT / "cells" / "hakro_rx.sp").read_text()
    (tmp_path / "cells" / "hakro_rx.sp").write_text(text.replace("+      pup pdn", "+      pdn pup"))
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    ring = [line for line in blocks.ring_level_lines() if line.split()[-1] == "ring"][0]
    assert " pdn pup kp1 kp0 nbias " in ring
    (tmp_path / "cells" / "hakro_rx.sp").write_text(text.replace("xcb90", "* xcb90"))
    with pytest.raises(blocks.BlockError):
        blocks.ring_level_lines()


RC_DECK = """* RC step for the deck runner
v1  in   0  pwl(0 0 1n 1)
r1  in   out  1k
c1  out  0    1p
.control
set num_threads=1
tran 1p 5n 0 10p
rusage traniter tranpoints
quit
.endc
.end
"""


def test_run_deck_timed_gives_the_log_and_its_own_cpu(tmp_path):
    log, cpu_s = blocks.run_deck_timed(RC_DECK, tmp_path, "rc")
    assert blocks.run_counts(log)["points"] > 100
    assert 0 <= cpu_s < 30
    assert (tmp_path / "rc.log").read_text() == log
    with pytest.raises(blocks.BlockError):
        blocks.run_deck_timed(RC_DECK.replace("r1  in   out  1k", "r1  in   out  xyz"), tmp_path, "bad")


def test_run_counts_read_once_each():
    log = "Transient timepoints = 20314\nTransient iterations = 51102\n"
    assert blocks.run_counts(log) == {"points": 20314, "iterations": 51102}
    with pytest.raises(blocks.BlockError):
        blocks.run_counts("Transient iterations = 51102\n")
    with pytest.raises(blocks.BlockError):
        blocks.run_counts(log + log)


# ------------------------------------------------------------------------------
# Receiver timing from synthetic waveforms
# ------------------------------------------------------------------------------
def square(phase):
    """Rail-to-rail clock of 1.8 V rising where phase passes a whole number."""
    return 0.9 + 0.9 * np.tanh(40 * np.sin(2 * np.pi * phase))


def receiver_waves(quarters, tree=165e-12, divider=(100e-12, 250e-12, 360e-12), deser=3.07e-9):
    step = 1e-12
    time = np.arange(0, blocks.TIMING_STOP_S, step)
    phase = 625e6 * time

    def delayed(delay):
        return np.interp(time - delay, time, phase)

    envelope = np.clip((time - 1e-9) / 0.1e-9, 0, 1)
    ring = envelope * np.sin(2 * np.pi * phase)
    wave = {"v(xrx.p0)": 0.55 + 0.5 * ring, "v(xrx.p180)": 0.55 - 0.5 * ring,
            "v(xrx.xring.vtop)": np.full(time.size, 1.1)}
    for k, error in enumerate(quarters):
        wave[f"v(xrx.ck{90 * k})"] = square(delayed(tree + error) - k / 4)
    for name, delay, ratio in zip(("v(ck312)", "v(ck156)", "v(ck78)"), divider, (2, 4, 8)):
        wave[name] = square(delayed(tree + delay) / ratio)
    words = np.floor(delayed(tree + divider[1] + deser) / 4)
    for index in range(16):
        wave[f"v(q{index})"] = 1.8 * ((words * (index + 3) // 2) % 2)
    return time, wave


def test_timing_figures_known_answer():
    quarters = [0.0, 3e-12, -2e-12, 1e-12]
    time, wave = receiver_waves(quarters)
    found = blocks.timing_figures(time, wave, 1.8)
    assert found["clk_tree_s"] == pytest.approx(165e-12, abs=2e-12)
    assert found["quad_error_s"] == pytest.approx(quarters, abs=0.5e-12)
    assert found["div_delay_s"] == pytest.approx([100e-12, 250e-12, 360e-12], abs=2e-12)
    assert found["deser_delay_s"] == pytest.approx(3.07e-9, abs=5e-12)
    assert found["deser_ck0_delay_s"] == pytest.approx(0.12e-9, abs=5e-12)
    assert found["ring_hz"] == pytest.approx(625e6, rel=1e-3)
    assert found["ring_start_s"] < 0.2e-9


def test_timing_figures_fail_on_a_missing_clock():
    time, wave = receiver_waves([0.0, 0.0, 0.0, 0.0])
    wave["v(xrx.ck90)"] = np.zeros(time.size)
    with pytest.raises(blocks.BlockError):
        blocks.timing_figures(time, wave, 1.8)
