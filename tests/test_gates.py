# ==============================================================================
# test_gates.py  loop RTL against its XSPICE gate netlist
# ==============================================================================
import json
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "cosim"))
import gates  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "lane_loop.sv"]
PERIOD_NS = 6.4
CYCLES = 240
SKEW78_NS = 0.15
RELEASE_NS = 30.0
FINE_INIT = 64

# Words of data q[7:0] and edges q[15:8]: LATE votes late on every
# transition, EARLY votes early on every one.
LATE = 0x55AA
EARLY = 0xAAAA


# ------------------------------------------------------------------------------
# Stimulus shared by Icarus and ngspice
# ------------------------------------------------------------------------------
def stimulus(seed=3):
    """Input changes (time ns, field, value): late votes, then early, then random words."""
    rng = np.random.default_rng(seed)
    changes = [(RELEASE_NS, "rst", 1)]
    for cycle in range(CYCLES):
        rise = 1.0 + cycle * PERIOD_NS
        changes += [(rise, "ck156", 1), (rise + PERIOD_NS / 2, "ck156", 0)]
        if cycle % 2 == 0:
            changes += [(rise + SKEW78_NS, "ck78", 1), (rise + SKEW78_NS + PERIOD_NS, "ck78", 0)]
        if cycle < 100:
            word = LATE
        elif cycle < 180:
            word = EARLY
        else:
            word = int(rng.integers(0, 1 << 16))
        changes.append((rise + 3.0, "q", word))
    return sorted(changes)


def vectors(changes):
    """The 26-bit input vector after each change, MSB first."""
    state = {"ck156": 0, "ck78": 0, "rst": 0, "q": 0}

    def row():
        word = [state["ck156"], state["ck78"], state["rst"]]
        word += [(state["q"] >> index) & 1 for index in reversed(range(16))]
        word += [(FINE_INIT >> index) & 1 for index in reversed(range(7))]
        return word

    rows = [(0.0, row())]
    for when, name, value in changes:
        state[name] = value
        rows.append((when, row()))
    return rows


def sample_times_ns():
    return [1.0 + cycle * PERIOD_NS - 0.5 for cycle in range(1, CYCLES)]


def run_rtl(folder, rows):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"
    lines = ["`timescale 1ns / 1ps", "module tb;", "logic [25:0] in_vector;", "logic [12:0] out_vector;",
             "lane_loop #(.ACQ_CYCLES(25), .WINDOW_CYCLE(60)) dut (.in_vector(in_vector), .out_vector(out_vector));",
             "initial begin"]
    last = 0.0
    for when, word in rows:
        lines.append(f"  #{when - last:.4f} in_vector = 26'b{''.join(map(str, word))};")
        last = when
    lines += ["end", "initial begin"]
    last = 0.0
    for when in sample_times_ns():
        lines.append(f'  #{when - last:.4f} $display("%b", out_vector);')
        last = when
    lines += ["  $finish;", "end", "endmodule"]
    (folder / "tb.sv").write_text("\n".join(lines) + "\n")
    build = subprocess.run([iverilog, "-g2012", "-s", "tb", "-o", str(folder / "tb.vvp"), str(folder / "tb.sv"),
                            *map(str, SOURCES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run([vvp, "-n", str(folder / "tb.vvp")], capture_output=True, text=True)
    words = [line.strip() for line in done.stdout.splitlines() if line.strip() and set(line.strip()) <= set("01x")]
    assert len(words) == len(sample_times_ns()), done.stdout
    return words


def run_gates(folder, subckt, rows):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / "stimulus.txt").write_text("".join(
        f"{when * 1e-9:.6e} " + " ".join(f"{bit}s" for bit in word) + "\n" for when, word in rows))
    inputs = " ".join(f"i{index}" for index in reversed(range(26)))
    outputs = " ".join(f"o{index}" for index in reversed(range(13)))
    analog = " ".join(f"a{index}" for index in reversed(range(13)))
    stop_ns = sample_times_ns()[-1] + 1
    deck = "\n".join([
        "* loop gates against the RTL",
        f".include {subckt}",
        f"asource [{inputs}] source",
        '.model source d_source input_file="stimulus.txt"',
        f"xloop {inputs} {outputs} lane_loop",
        f"aout [{outputs}] [{analog}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {stop_ns}n",
        f"wrdata outputs.txt {analog}",
        "quit",
        ".endc",
        ".end",
    ])
    (folder / "gates.sp").write_text(deck + "\n")
    done = subprocess.run([ngspice, "-b", "gates.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(folder / "outputs.txt")
    time_s, levels = table[:, 0], table[:, 1::2]
    words = []
    for when in sample_times_ns():
        index = int(np.searchsorted(time_s, when * 1e-9))
        words.append("".join("1" if level > 0.5 else "0" for level in levels[index]))
    return words


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    subckt = gates.write_subckt(SOURCES, "lane_loop", folder, {"ACQ_CYCLES": 25, "WINDOW_CYCLE": 60})
    rows = vectors(stimulus())
    return folder, subckt, rows, run_rtl(folder, rows)


# ------------------------------------------------------------------------------
# Gates against RTL
# ------------------------------------------------------------------------------
def test_gates_follow_the_rtl(synthesised):
    folder, subckt, rows, expected = synthesised
    got = run_gates(folder, subckt, rows)
    mismatches = [index for index, (a, b) in enumerate(zip(expected, got)) if a != b]
    assert not mismatches, f"{len(mismatches)} cycles differ, first at {mismatches[0]}: " \
                           f"{expected[mismatches[0]]} against {got[mismatches[0]]}"


def test_stimulus_moves_fine_both_ways(synthesised):
    # fine is out_vector[8:2]; the late words must raise it and the early ones lower it
    _, _, _, expected = synthesised
    fine = [int(word[4:11], 2) for word in expected]
    assert max(fine) >= FINE_INIT + 3
    assert fine[175] < max(fine[:110])
    for bit in (-2, -1):
        assert "1" in {word[bit] for word in expected} and "0" in {word[bit] for word in expected}


def test_swapped_gate_is_caught(synthesised, tmp_path):
    folder, subckt, rows, expected = synthesised
    text = subckt.read_text()
    assert text.count("gate_xor\n") > 2
    broken = tmp_path / "broken.cir"
    broken.write_text(text.replace("gate_xor\n", "gate_or\n", 2))
    got = run_gates(tmp_path, broken, rows)
    assert got != expected


def test_dropped_reset_is_caught(synthesised, tmp_path):
    folder, subckt, rows, expected = synthesised
    lines = subckt.read_text().splitlines()
    flops = [number for number, line in enumerate(lines) if line.endswith("gate_flop")]
    for number in flops:
        fields = lines[number].split()
        fields[4] = "null"
        lines[number] = " ".join(fields)
    broken = tmp_path / "broken.cir"
    broken.write_text("\n".join(lines) + "\n")
    assert run_gates(tmp_path, broken, rows) != expected


# ------------------------------------------------------------------------------
# Mapping of small netlists
# ------------------------------------------------------------------------------
def netlist(tmp_path, cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2, 3]},
                      "y": {"direction": "output", "bits": [4, 5]}}
    path = tmp_path / "net.json"
    path.write_text(json.dumps({"modules": {"top": {"ports": ports, "cells": cells}}}))
    return path


def cell(kind, **connections):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in connections.items()}}


def test_pins_are_msb_first(tmp_path):
    text = gates.xspice_subckt(netlist(tmp_path, {"g": cell("$_AND_", A=2, B=3, Y=4),
                                                   "h": cell("$_XOR_", A=2, B=3, Y=5)}), "top")
    assert text.splitlines()[0] == ".subckt top a_1 a_0 y_1 y_0"
    assert "agate0 [a_0 a_1] y_0 gate_and" in text
    assert "agate1 [a_0 a_1] y_1 gate_xor" in text


def test_active_low_reset_goes_through_an_inverter(tmp_path):
    text = gates.xspice_subckt(netlist(tmp_path, {"f": cell("$_DFF_PN0_", C=2, D=3, R=2, Q=4),
                                                   "g": cell("$_NOT_", A=4, Y=5)}), "top")
    assert "agate_inv0 a_0 gate_inv0 gate_inverter" in text
    assert "agate0 a_1 a_0 null gate_inv0 y_0 null gate_flop" in text


def test_set_flop_and_falling_clock(tmp_path):
    text = gates.xspice_subckt(netlist(tmp_path, {"f": cell("$_DFF_NP1_", C=2, D=3, R=3, Q=4),
                                                   "g": cell("$_BUF_", A=4, Y=5)}), "top")
    # clock inverted, reset pin high-active as given, used as set since the value is 1
    assert "agate_inv0 a_0 gate_inv0 gate_inverter" in text
    assert "agate0 a_1 gate_inv0 a_1 null y_0 null gate_flop" in text


def test_constant_output_gets_a_driver(tmp_path):
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": ["1", 2]}}
    text = gates.xspice_subckt(netlist(tmp_path, {}, ports), "top")
    assert "ay_0_drive gate_one y_0 gate_buffer" in text
    assert "ay_1_drive a_0 y_1 gate_buffer" in text


def test_gate_delay_is_one_picosecond(tmp_path):
    text = gates.xspice_subckt(netlist(tmp_path, {"g": cell("$_OR_", A=2, B=3, Y=4),
                                                   "h": cell("$_OR_", A=2, B=3, Y=5)}), "top")
    assert ".model gate_or d_or rise_delay=1e-12 fall_delay=1e-12" in text


def test_longest_path_counts_gates(tmp_path):
    # a_0 -> not -> and -> xor -> flop D, against a_1 -> xor straight
    ports = {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [9]}}
    path = netlist(tmp_path, {"n": cell("$_NOT_", A=2, Y=5), "g": cell("$_AND_", A=5, B=3, Y=6),
                              "x": cell("$_XOR_", A=6, B=3, Y=7), "f": cell("$_DFF_P_", C=2, D=7, Q=8),
                              "o": cell("$_NOT_", A=8, Y=9)}, ports)
    assert gates.longest_path(path, "top") == 3


def test_longest_path_of_the_loop(synthesised):
    folder, _, _, _ = synthesised
    depth = gates.longest_path(folder / "lane_loop.json", "lane_loop")
    assert 5 < depth < 100


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_unmapped_cell_fails(tmp_path):
    with pytest.raises(gates.GateError, match="not mapped"):
        gates.xspice_subckt(netlist(tmp_path, {"m": cell("$_MUX_", A=2, B=3, S=2, Y=4)}), "top")


def test_latch_fails(tmp_path):
    with pytest.raises(gates.GateError, match="not mapped"):
        gates.xspice_subckt(netlist(tmp_path, {"l": cell("$_DLATCH_P_", E=2, D=3, Q=4)}), "top")


def test_unknown_bit_fails(tmp_path):
    with pytest.raises(gates.GateError, match="neither"):
        gates.xspice_subckt(netlist(tmp_path, {"g": cell("$_AND_", A=2, B="x", Y=4)}), "top")


def test_missing_module_fails(tmp_path):
    with pytest.raises(gates.GateError, match="no module"):
        gates.xspice_subckt(netlist(tmp_path, {}), "other")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "net.json"
    path.write_text('{"modules": {"top": ')
    with pytest.raises(gates.GateError, match="not a Yosys JSON"):
        gates.xspice_subckt(path, "top")


def test_missing_yosys_fails(tmp_path):
    with pytest.raises(gates.GateError, match="not on PATH"):
        gates.synthesise(SOURCES, "lane_loop", tmp_path, yosys="nokit-yosys")


def test_rtl_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module lane_loop(input logic a, output logic y); assign y = b; endmodule\n")
    with pytest.raises(gates.GateError, match="yosys failed"):
        gates.synthesise([source], "lane_loop", tmp_path)
