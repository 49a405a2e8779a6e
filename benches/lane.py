#!/usr/bin/env python3
# ==============================================================================
# lane.py  receive lane bench: block table, then transistor lane
# ==============================================================================
import argparse
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakro import bits, energy, eye, prbs, pwl, raw, ring_table  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOOP_SOURCES = ["rtl/rx_sync.sv", "rtl/rx_bbpd.sv", "rtl/rx_loop_filter.sv", "rtl/rx_loop.sv", "benches/cosim/lane_loop.sv"]

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------
EN_S          = 1e-9            # ring enable edge
DATA_S        = 2e-9            # far end leaves its balanced start
CHECK_S       = (12e-9, 24e-9)  # ring frequency check, loop held in reset
RESET_S       = 24e-9           # loop reset release
ACQ_CYCLES    = 25              # ck156 cycles of acquisition (200 UI)
SKIP_BITS     = 32              # compare window opens this many bits after tracking
MIN_BITS      = 254
EXTRA_BITS    = 280             # bits simulated after the window opens
CALIBRATIONS  = 3               # short whole-receiver runs to scale the ring table
# Channel instances: -26 dB is the channel as built. The -20 dB variant takes a
# 50 mm package with stronger inductive lane coupling and thinner on-die loss,
# which keeps the victim at 3.95 dB and gives -19.99 dB of FEXT at 625 MHz.
CHANNELS = {
    26: {},
    20: {"pkg_mm": 50, "kl_lane": 0.52, "kc_lane": 0.0, "die_r": 4.4},
}


def corner():
    env = os.environ
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_TX"]
    missing = [name for name in need if not env.get(name)]
    if missing:
        raise SystemExit(f"lane: missing {', '.join(missing)}; run it through signoff")
    return {
        "header": pathlib.Path(env["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(env["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(env["SIGNOFF_DIR"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vdd_tx": float(env["SIGNOFF_VDD_TX"]),
        "name": env.get("SIGNOFF_CORNER", "unknown"),
    }


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Loop image
# ------------------------------------------------------------------------------
def build_loop(folder):
    image = folder / "lane_loop.vvp"
    command = ["iverilog", "-g2012", f"-Plane_loop.ACQ_CYCLES={ACQ_CYCLES}", "-s", "lane_loop", "-o", str(image)]
    subprocess.run(command + [str(ROOT / source) for source in LOOP_SOURCES], check=True)
    return image


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bus(name, width):
    return " ".join(f"{name}{index}" for index in reversed(range(width)))


def code_lines(name, value, width):
    """Static code bits through one kit inverter each on vdd_logic."""
    lines = []
    for index in range(width):
        level = "vss" if (value >> index) & 1 else "vdd_logic"
        lines.append(f"xcode_{name}{index} {level} vss vss vdd_logic vdd_logic {name}{index} sky130_fd_sc_hd__inv_1")
    return lines


def driver_lines(label, sequence, ui_s, start_s, out_p, out_n):
    points = pwl.nrz_points(sequence, ui_s, start_s=start_s)
    return [
        pwl.pwl_line(f"vctrl_{label}", f"ctrl_{label}", "0", points),
        f"xdrv_{label} {out_p} {out_n} ctrl_{label} vdd_tx txdrv",
    ]


def loop_lines(fine_init):
    digital_in = ["d_ck156", "d_ck78", "d_rst"] + [f"d_q{index}" for index in reversed(range(16))]
    ties = ["d_one" if (fine_init >> index) & 1 else "d_zero" for index in reversed(range(7))]
    outs = ["pup", "pdn", "kp1", "kp0"] + [f"fine{index}" for index in reversed(range(7))]
    lines = [
        "ain [ck156 ck78 rst " + bus("q", 16) + "] [" + " ".join(digital_in) + "] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "aone d_one tie_high",
        "azero d_zero tie_low",
        ".model tie_high d_pullup",
        ".model tie_low d_pulldown",
        "aloop [" + " ".join(digital_in + ties) + "]",
        "+ [" + " ".join(f"d_{name}" for name in outs) + " d_tracking] loop",
        '.model loop d_cosim simulation="ivlng" sim_args=["./lane_loop.vvp"] delay=10p',
        "aout [" + " ".join(f"d_{name}" for name in outs) + "] [" +
        " ".join(f"{name}_bar" for name in outs) + "] to_inverted",
        "atrack [d_tracking] [tracking] to_analog",
        ".model to_inverted dac_bridge out_low={vdd} out_high=0 t_rise=20p t_fall=20p",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ]
    # The bridge inverts, so one kit inverter on the logic supply restores each code.
    for name in outs:
        lines.append(f"x{name}_drive {name}_bar vss vss vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_1")
    return lines


def write_deck(where, folder, band, fine, rate, stop_s, channel, name="lane"):
    ui_s = 1.0 / rate
    count = int(np.ceil((stop_s - DATA_S) / ui_s)) + 2
    victim = prbs.bits("prbs7", count)
    first, second = prbs.aggressor_bits(count)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    probes = ["v(pad_p)", "v(pad_n)", "v(xrx.smp_p)", "v(xrx.smp_n)", "v(xrx.ck0)", "v(ck156)",
              "v(tracking)", "v(pup)", "v(pdn)", "i(vdd)", "i(vterm)"] + [f"v(q{index})" for index in range(16)]
    lines = [
        f"* HAKRO receive lane at corner {where['name']}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {ROOT}/cells/ring.sp",
        f".include {ROOT}/cells/hakro_rx.sp",
        f".include {ROOT}/benches/lib/channel.sp",
        f".include {ROOT}/benches/lib/driver.sp",
        f".include {pdk}/{KIT_CELLS}",
        f".param vdd={where['vdd']} vdd_tx={where['vdd_tx']}",
        "",
        "* supplies and reference",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vlogic vdd_logic 0 {vdd}",
        "vtx vdd_tx 0 {vdd_tx}",
        "vbref bref 0 {vdd}",
        "iref bref iref 50u",
        "",
        "* far end, channel and aggressor terminations",
        *driver_lines("a1", first, ui_s, DATA_S, "tx_a1p", "tx_a1n"),
        *driver_lines("v", victim, ui_s, DATA_S, "tx_vp", "tx_vn"),
        *driver_lines("a2", second, ui_s, DATA_S, "tx_a2p", "tx_a2n"),
        "xch tx_a1p tx_a1n tx_vp tx_vn tx_a2p tx_a2n far_a1p far_a1n pad_p pad_n far_a2p far_a2n channel " +
        " ".join(f"{key}={value}" for key, value in channel.items()),
        "rfar_a1 far_a1p far_a1n 100",
        "rfar_a2 far_a2p far_a2n 100",
        "",
        "* receiver",
        "xrx pad_p pad_n iref en " + bus("band", 5) + " " + bus("fine", 7) + " pup pdn kp1 kp0 " +
        bus("q", 16) + " ck312 ck156 ck78 vdd vss hakro_rx",
        "",
        "* termination check",
        "xtermchk term_top vss rx_term",
        "vterm term_top 0 0.1",
        "",
        "* band code and enable from kit inverters on the logic supply",
        *code_lines("band", band, 5),
        f"ven en_src 0 pwl(0 {where['vdd']} {EN_S} {where['vdd']} {EN_S + 50e-12} 0)",
        "xen en_src vss vss vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1",
        f"vrst rst_src 0 pwl(0 0 {RESET_S} 0 {RESET_S + 60e-12} {where['vdd']})",
        "rrst rst_src rst 200",
        "",
        "* loop RTL",
        *loop_lines(fine),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(probes),
        f"tran 5p {stop_s:.4g} 0 25p",
        f"write {name}.raw",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, victim


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def frequency(time_s, clock_v, threshold_v, window_s):
    edges = ring_table.rising_crossings(time_s, clock_v, threshold_v)
    edges = edges[(edges >= window_s[0]) & (edges <= window_s[1])]
    try:
        return 1.0 / ring_table.period_from_crossings(edges)
    except ring_table.RingTableError as error:
        raise SystemExit(f"lane: ring clock between {window_s[0]:g} and {window_s[1]:g} s: {error}") from None


def measure(where, folder, victim, rate, step_hz):
    ui_s = 1.0 / rate
    time_s, wave = raw.read_raw(folder / "lane.raw")
    vdd = where["vdd"]

    # ring at the starting codes against the data rate
    ring_hz = frequency(time_s, wave["v(xrx.ck0)"], vdd / 2, CHECK_S)
    emit("ring_check_mhz", ring_hz / 1e6)
    emit("start_error_steps", abs(ring_hz - rate / 2) / step_hz)

    # lock indication
    rises = bits.rising_crossings(time_s, wave["v(tracking)"], vdd / 2)
    if rises.size == 0:
        raise SystemExit("lane: the loop never switched to tracking")
    window_s = rises[0] + SKIP_BITS * ui_s
    emit("tracking_ns", rises[0] * 1e9)

    # bits
    q = np.array([wave[f"v(q{index})"] for index in range(16)])
    instants, words = bits.sample_words(time_s, wave["v(ck156)"], q, vdd / 2, 50e-12)
    received = bits.unpack_data(words)
    bit_times = np.repeat(instants, 8)
    start = int(np.searchsorted(bit_times, window_s))
    expected = int(round((instants[0] - DATA_S) / ui_s)) - 8
    result = bits.compare_bits(received, victim, (start, received.size), MIN_BITS,
                               latencies=(-expected - 40, -expected + 40))
    emit("errors", result.errors)
    emit("bits_compared", result.bits_compared)
    emit("lead_in_bits", start - result.latency)

    # eye at the sampler inputs
    diff = wave["v(xrx.smp_p)"] - wave["v(xrx.smp_n)"]
    span = (window_s, time_s[-1] - ui_s)
    opened = eye.measure_eye(time_s, diff, ui_s, span, victim, search_s=(DATA_S, DATA_S + 3e-9))
    emit("eye_height_mv", opened.height_v * 1e3)
    emit("eye_width_ui", opened.width_ui)

    # energy and termination
    emit("energy_pj_per_bit", energy.energy_per_bit_pj(time_s, wave["i(vdd)"], vdd, rate, span))
    emit("term_ohm", 0.1 / abs(float(np.mean(wave["i(vterm)"][:10]))))


def run_ngspice(deck, folder, log_name):
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower() and "no error" not in text.lower():
        bad = [line for line in text.splitlines() if "error" in line.lower()][:3]
        raise SystemExit(f"lane: ngspice failed ({done.returncode}): {' | '.join(bad)}")


def fine_step(where, ring_dir, band, fine):
    """Mean table step over the fine codes either side of the one chosen."""
    low, high = max(fine - 1, 0), min(fine + 1, 127)
    below, above = ring_table.measure([(band, low), (band, high)], where["header"], where["netlist"], ring_dir,
                                      vdd=where["vdd"])
    return abs(above - below) / (high - low)


def short_check(where, folder, band, fine, rate, channel, attempt):
    """Ring frequency of the whole receiver at one code, loop held in reset."""
    deck, _ = write_deck(where, folder, band, fine, rate, CHECK_S[1], channel, name=f"check{attempt}")
    run_ngspice(deck, folder, f"check{attempt}.log")
    time_s, wave = raw.read_raw(folder / f"check{attempt}.raw", ["v(xrx.ck0)"])
    return frequency(time_s, wave["v(xrx.ck0)"], where["vdd"] / 2, CHECK_S)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--rate", type=float, default=1.25e9)
    parser.add_argument("--crosstalk-db", type=int, choices=sorted(CHANNELS), default=26)
    args = parser.parse_args()
    where = corner()
    folder = where["dir"]
    if args.mode == "model":
        from hakro import model_bench
        model_bench.run(where, args.rate, CHANNELS[args.crosstalk_db], folder)
        return 0

    # block table
    vdd = where["vdd"]
    target = args.rate / 2
    ring_dir = folder / "ring"
    table = ring_table.endpoint_table(where["header"], where["netlist"], ring_dir, vdd=vdd)
    band, fine, table_hz = ring_table.find_code(target, where["header"], where["netlist"], ring_dir, vdd=vdd, table=table)
    step_hz = fine_step(where, ring_dir, band, fine)
    emit("start_band", band)
    emit("start_fine", fine)
    emit("table_mhz", table_hz / 1e6)
    emit("table_step_mhz", step_hz / 1e6)
    if args.mode == "model":
        return 0

    # lane scale: the table deck lacks the receiver's own wiring and loads
    build_loop(folder)
    scale = 1.0
    for attempt in range(CALIBRATIONS):
        lane_hz = short_check(where, folder, band, fine, args.rate, CHANNELS[args.crosstalk_db], attempt)
        scale = lane_hz / table_hz
        emit(f"calibration{attempt}_mhz", lane_hz / 1e6)
        if abs(lane_hz - target) <= step_hz:
            break
        band, fine, table_hz = ring_table.find_code(target / scale, where["header"], where["netlist"], ring_dir,
                                                    vdd=vdd, table=table)
        step_hz = fine_step(where, ring_dir, band, fine)
    expected_hz = scale * table_hz
    emit("lane_scale", scale)
    emit("lane_band", band)
    emit("lane_fine", fine)
    emit("expected_mhz", expected_hz / 1e6)

    # transistor lane
    stop_s = RESET_S + (ACQ_CYCLES + 3) * 8 / args.rate + (SKIP_BITS + EXTRA_BITS) / args.rate
    deck, victim = write_deck(where, folder, band, fine, args.rate, stop_s, CHANNELS[args.crosstalk_db])
    run_ngspice(deck, folder, "lane.log")
    measure(where, folder, victim, args.rate, scale * step_hz)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", used.ru_utime + used.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
