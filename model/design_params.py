#!/usr/bin/env python3
# ==============================================================================
# design_params.py  model parameter folder from the design figures
# ==============================================================================
import argparse
import pathlib
import sys

import numpy as np

UI_S = 800e-12
DT_S = 5e-12
PULSE_UI = 32
DELAY_S = 600e-12

# ------------------------------------------------------------------------------
# Design figures
# ------------------------------------------------------------------------------
BAND_TOP_HZ = 740e6             # band 0 at fine 127
BAND_BOTTOM_HZ = 520e6          # band 31 at fine 0
FINE_STEP_HZ = 0.35e6           # at 625 MHz
DRIVE_V = 0.150                 # far-end differential at DC, one side of the NRZ swing
EDGE_S = 60e-12                 # far-end 10-90% edge
LOSS_DB = 4.0                   # victim loss at 625 MHz, pads included
SKIN_DB = 3.0                   # of which skin loss
FEXT_DB = -26.0                 # each aggressor at 625 MHz
NYQUIST_HZ = 625e6

# (name, value, comment) in the order written
SCALARS = [
    ("corner", "tt", "design values, not a simulated corner"),
    ("temp_c", 25, "temperature the ring table holds"),
    ("vdd", 1.8, "receiver supply"),
    ("ui_s", UI_S, "1.25 Gb/s"),
    ("ring_table", "ring_table.txt", "bands 520 to 740 MHz, fine step 0.35 MHz at 625 MHz"),
    ("prop_units", "1 3 5 7", "pup adds 1 + 2 kp fine units, fixed by ring_dac"),
    ("prop_down_units", "1 3 5 7", "pdn takes 1 + 2 kp fine units, fixed by ring_dac"),
    ("ring_jitter_s", 0.5e-12, "ring period jitter budget, Architecture 3.2"),
    ("ring_tc_per_c", -8.6e-4, "band 0 at fine 0 from -40 to 125 C, Ring Oscillator 5"),
    ("ring_start_s", 9.43e-9, "worst start from a supply ramp, Ring Oscillator 5"),
    ("ring_settle_s", 2.4e-9, "proportional settling of 5.51 ns to 10%, Ring Oscillator 5"),
    ("ring_jump", "0 0 0 0", "a plain lag at every kp, no share of a step taken at once, design value"),
    ("clk_tree_s", 100e-12, "two clk_buf inverters, design estimate"),
    ("quad_error_s", "0 3.5e-12 0 3.5e-12", "alternating quarter error, Ring Oscillator 5"),
    ("div_delay_s", "150e-12 300e-12 450e-12", "ripple divider, design estimate"),
    ("sampler_offset_v", "10e-3 -10e-3 10e-3 -10e-3", "offset sigma budget of 10 mV, Architecture 2"),
    ("sampler_noise_v", 1e-3, "StrongARM decision noise, design estimate"),
    ("sampler_aperture_s", 40e-12, "0.05 UI aperture and setup, Architecture 3.2"),
    ("deser_delay_s", 0.33e-9, "q change after ck0 rise n+2, Samplers 4"),
    ("amp_gain", 2.93, "rx_amp gain at 625 MHz, Front End 3"),
    ("amp_pole_hz", 1.5e9, "design estimate"),
    ("amp_zero_hz", 79.2e3, "coupling corner, Front End 3"),
    ("amp_load_zero_hz", 1.5e9, "no load shelf (zero on the pole), design estimate"),
    ("amp_load_pole_hz", 1.5e9, "no load shelf (zero on the pole), design estimate"),
    ("amp_node_pole_hz", 3.0e9, "two poles at twice the amplifier pole, design estimate"),
    ("amp_limit_v", 0.45, "design estimate"),
    ("buf_gain", 4.71, "rx_buf gain at 625 MHz, Front End 3"),
    ("buf_pole_hz", 2.0e9, "design estimate"),
    ("buf_limit_v", 1.52, "sampler input after a 150 mV pad step, Front End 3"),
    ("front_noise_v", 2e-3, "amplifier and buffer noise at the sampler input, design estimate"),
    ("pulse_dt_s", DT_S, "pulse file step"),
    ("pulse_victim", "pulse_victim.txt", "4 dB at 625 MHz, 3 dB of it skin loss"),
    ("pulse_fext1", "pulse_fext1.txt", "-26 dB at 625 MHz"),
    ("pulse_fext2", "pulse_fext2.txt", "-26 dB at 625 MHz"),
]


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------
def ring_table():
    """Period linear in band, frequency linear in fine, 560 ppm a step."""
    ratio = FINE_STEP_HZ / NYQUIST_HZ
    top = BAND_TOP_HZ / (1 + ratio * 63)
    bottom = BAND_BOTTOM_HZ / (1 - ratio * 64)
    period = np.linspace(1 / top, 1 / bottom, 32)
    fine = np.arange(128)
    return (1 / period)[:, None] * (1 + ratio * (fine - 64))[None, :]


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------
def driver_pulse(time_s):
    """One +1 bit in a -1 stream, less the all -1 stream, halved: a 1 UI pulse of DRIVE_V with erf edges."""
    from math import erf, sqrt
    sigma = EDGE_S / 2.563
    rise = np.array([0.5 * (1 + erf(t / (sigma * sqrt(2)))) for t in time_s])
    fall = np.array([0.5 * (1 + erf((t - UI_S) / (sigma * sqrt(2)))) for t in time_s])
    return DRIVE_V * (rise - fall)


def channels(freq_hz):
    """Victim and FEXT responses: causal skin loss, a two-pole rest and a derivative coupling."""
    skin = SKIN_DB / 8.686 * np.sqrt(freq_hz / NYQUIST_HZ)
    skin_response = np.exp(-(1 + 1j) * skin)
    rest_db = LOSS_DB - SKIN_DB
    pole_hz = NYQUIST_HZ / np.sqrt(10 ** (rest_db / 20) - 1)
    poles = 1 / (1 + 1j * freq_hz / pole_hz) ** 2
    poles_at_nyquist = abs(1 / (1 + 1j * NYQUIST_HZ / pole_hz) ** 2)
    victim = skin_response * poles * np.exp(-2j * np.pi * freq_hz * DELAY_S)
    victim_at_nyquist = np.exp(-SKIN_DB / 8.686) * poles_at_nyquist
    coupling = -1j * freq_hz / NYQUIST_HZ * 10 ** (FEXT_DB / 20) / victim_at_nyquist
    return victim, coupling * victim


def pulses():
    points = 1 << 15
    time_s = (np.arange(points) - 64) * DT_S
    spectrum = np.fft.rfft(driver_pulse(time_s))
    freq_hz = np.fft.rfftfreq(points, DT_S)
    victim, fext = channels(freq_hz)
    keep = int(round(PULSE_UI * UI_S / DT_S))

    # Undo the 64-sample lead of the driver pulse, so sample 0 is the bit start.
    out_victim = np.fft.irfft(spectrum * victim, points)[64:64 + keep]
    out_fext = np.fft.irfft(spectrum * fext, points)[64:64 + keep]
    return out_victim, out_fext


# ------------------------------------------------------------------------------
# Folder
# ------------------------------------------------------------------------------
def header(name):
    return (f"# {name}: generated by model/design_params.py from the design figures of the receive lane\n"
            "# architecture; design values, not measured at a corner\n")


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [header("params.txt")]
    for name, value, comment in SCALARS:
        text = value if isinstance(value, str) else f"{value:.6g}"
        lines.append(f"{name:<18} {text:<28} # {comment}\n")
    (folder / "params.txt").write_text("".join(lines))

    table = ring_table()
    rows = [" ".join(f"{value:.6e}" for value in row) for row in table]
    (folder / "ring_table.txt").write_text(header("ring_table.txt") + "\n".join(rows) + "\n")

    victim, fext = pulses()
    for name, values in (("pulse_victim.txt", victim), ("pulse_fext1.txt", fext), ("pulse_fext2.txt", fext)):
        (folder / name).write_text(header(name) + "\n".join(f"{value:.6e}" for value in values) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    write(parser.parse_args().folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
