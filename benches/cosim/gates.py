#!/usr/bin/env python3
# ==============================================================================
# gates.py  loop RTL as XSPICE gates and flops
# ==============================================================================
import argparse
import json
import pathlib
import shutil
import subprocess
import sys

GATE_DELAY_S = 1e-12     # XSPICE refuses delays below 1 ps

GATES = {
    "$_NOT_": ("d_inverter", ["A"]),
    "$_BUF_": ("d_buffer", ["A"]),
    "$_AND_": ("d_and", ["A", "B"]),
    "$_OR_": ("d_or", ["A", "B"]),
    "$_XOR_": ("d_xor", ["A", "B"]),
    "$_NAND_": ("d_nand", ["A", "B"]),
    "$_NOR_": ("d_nor", ["A", "B"]),
    "$_XNOR_": ("d_xnor", ["A", "B"]),
}

MODELS = [
    ".model gate_inverter d_inverter rise_delay={d} fall_delay={d}",
    ".model gate_buffer d_buffer rise_delay={d} fall_delay={d}",
    ".model gate_and d_and rise_delay={d} fall_delay={d}",
    ".model gate_or d_or rise_delay={d} fall_delay={d}",
    ".model gate_xor d_xor rise_delay={d} fall_delay={d}",
    ".model gate_nand d_nand rise_delay={d} fall_delay={d}",
    ".model gate_nor d_nor rise_delay={d} fall_delay={d}",
    ".model gate_xnor d_xnor rise_delay={d} fall_delay={d}",
    ".model gate_flop d_dff clk_delay={d} set_delay={d} reset_delay={d} rise_delay={d} fall_delay={d}",
    ".model gate_high d_pullup",
    ".model gate_low d_pulldown",
]


class GateError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
def synthesise(sources, top, folder, parameters=None, yosys="yosys"):
    """Synthesise the RTL to Yosys' simple gates and flops, return the JSON netlist."""
    if shutil.which(yosys) is None:
        raise GateError(f"{yosys} is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.json"
    overrides = " ".join(f"-G {name}={value}" for name, value in (parameters or {}).items())
    files = " ".join(str(pathlib.Path(source).resolve()) for source in sources)
    script = "\n".join([
        f"read_slang {overrides} --top {top} {files}",
        f"hierarchy -check -top {top}",
        f"synth -flatten -top {top}",
        "dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01 -cell $_DFFSR_PNN_ 01",
        "abc -g AND,OR,XOR",
        "opt_clean -purge",
        "check -assert",
        f"write_json {netlist.name}",
    ])
    (folder / f"{top}.ys").write_text(script + "\n")
    done = subprocess.run([yosys, "-q", "-l", f"{top}.yosys.log", f"{top}.ys"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not netlist.exists():
        raise GateError(f"yosys failed on {top}: {(done.stdout + done.stderr).strip()[-600:]}")
    return netlist


# ------------------------------------------------------------------------------
# XSPICE netlist
# ------------------------------------------------------------------------------
class _Nets:
    def __init__(self, ports):
        self.names = {}
        self.lines = []
        self.inverted = {}
        for name, nodes in ports.items():
            for bit, node in nodes:
                if isinstance(bit, int):
                    self.names.setdefault(bit, node)

    def __call__(self, bit):
        if bit == "0":
            return "gate_zero"
        if bit == "1":
            return "gate_one"
        if not isinstance(bit, int):
            raise GateError(f"net bit {bit!r} is neither a net nor a constant 0 or 1")
        return self.names.setdefault(bit, f"gate_n{bit}")

    def low_active(self, bit):
        """An active-high copy of an active-low net, one inverter a net."""
        if bit not in self.inverted:
            name = f"gate_inv{len(self.inverted)}"
            self.lines.append(f"a{name} {self(bit)} {name} gate_inverter")
            self.inverted[bit] = name
        return self.inverted[bit]


def _flop_pins(kind, connections, nets):
    """Clock, set and reset nets of a Yosys flop for an XSPICE d_dff."""
    if kind in ("$_DFF_P_", "$_DFF_N_"):
        clock_polarity, set_pin, reset_pin = kind[6], None, None
    elif len(kind) == 10 and kind.startswith("$_DFF_") and kind[8] in "01":
        clock_polarity, reset_polarity, value = kind[6], kind[7], kind[8]
        pin = (connections["R"][0], reset_polarity)
        set_pin, reset_pin = (pin, None) if value == "1" else (None, pin)
    elif len(kind) == 12 and kind.startswith("$_DFFSR_"):
        clock_polarity = kind[8]
        set_pin = (connections["S"][0], kind[9])
        reset_pin = (connections["R"][0], kind[10])
    else:
        raise GateError(f"flop type {kind} is not mapped")
    if clock_polarity not in "PN":
        raise GateError(f"flop type {kind} is not mapped")

    clock_bit = connections["C"][0]
    clock = nets(clock_bit) if clock_polarity == "P" else nets.low_active(clock_bit)
    pins = []
    for pin in (set_pin, reset_pin):
        if pin is None:
            pins.append("null")
        else:
            pins.append(nets(pin[0]) if pin[1] == "P" else nets.low_active(pin[0]))
    return clock, pins[0], pins[1]


def xspice_subckt(netlist, top, name=None, delay_s=GATE_DELAY_S):
    """Text of a subcircuit of XSPICE gates and flops from a Yosys JSON netlist.

    The pins are the top's port bits, each port MSB first, in the order the
    ports are declared, named PORT_INDEX.
    """
    try:
        design = json.loads(pathlib.Path(netlist).read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{netlist} is not a Yosys JSON netlist ({error})") from None
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict) or "ports" not in module or "cells" not in module:
        raise GateError(f"{netlist} holds no module {top} with ports and cells")

    # ports
    ports = {}
    outputs = []
    for port, entry in module["ports"].items():
        if entry["direction"] not in ("input", "output"):
            raise GateError(f"port {port} is {entry['direction']}, only inputs and outputs are mapped")
        bits = entry["bits"]
        nodes = [(bit, f"{port}_{index}") for index, bit in enumerate(bits)]
        if entry["direction"] == "output":
            outputs.extend(nodes)
            nodes = [(bit, node) for bit, node in nodes if isinstance(bit, int)]
        ports[port] = nodes
    nets = _Nets(ports)
    pins = [f"{port}_{index}" for port, entry in module["ports"].items()
            for index in reversed(range(len(entry["bits"])))]

    # cells
    body = []
    for number, (cell, entry) in enumerate(sorted(module["cells"].items())):
        kind = entry["type"]
        connections = entry["connections"]
        label = f"agate{number}"
        if kind in GATES:
            model, inputs = GATES[kind]
            sources = [nets(connections[pin][0]) for pin in inputs]
            source = sources[0] if len(sources) == 1 else "[" + " ".join(sources) + "]"
            body.append(f"{label} {source} {nets(connections['Y'][0])} gate_{model[2:]}")
        elif kind.startswith(("$_DFF_", "$_DFFSR_")):
            clock, set_net, reset_net = _flop_pins(kind, connections, nets)
            data = nets(connections["D"][0])
            body.append(f"{label} {data} {clock} {set_net} {reset_net} {nets(connections['Q'][0])} null gate_flop")
        else:
            raise GateError(f"cell {cell} of type {kind} is not mapped")

    # An output bit that is a constant or another port's net needs its own driver.
    for bit, node in outputs:
        if not isinstance(bit, int) or nets(bit) != node:
            body.append(f"a{node}_drive {nets(bit)} {node} gate_buffer")

    name = name or top
    delay = f"{delay_s:.3g}"
    text = [f".subckt {name} " + " ".join(pins),
            "agate_one gate_one gate_high",
            "agate_zero gate_zero gate_low",
            *nets.lines, *body,
            *(line.format(d=delay) for line in MODELS),
            f".ends {name}"]
    return "\n".join(text) + "\n"


def longest_path(netlist, top):
    """Gates on the longest combinational path into a flop or an output port."""
    module = json.loads(pathlib.Path(netlist).read_text())["modules"][top]
    drivers = {}
    ends = [bit for entry in module["ports"].values() if entry["direction"] == "output" for bit in entry["bits"]]
    for entry in module["cells"].values():
        connections = entry["connections"]
        if entry["type"] in GATES:
            drivers[connections["Y"][0]] = [connections[pin][0] for pin in GATES[entry["type"]][1]]
        else:
            ends += [bits[0] for pin, bits in connections.items() if pin != "Q"]

    depths = {}

    def depth(bit):
        # iterative, since the chains of a wide adder outrun Python's recursion
        stack = [bit]
        while stack:
            top_bit = stack[-1]
            if top_bit in depths:
                stack.pop()
                continue
            inputs = drivers.get(top_bit, [])
            pending = [source for source in inputs if source not in depths]
            if pending:
                if len(stack) > 10 * len(drivers) + 10:
                    raise GateError("combinational loop in the gate netlist")
                stack.extend(pending)
                continue
            depths[top_bit] = 1 + max((depths[source] for source in inputs), default=-1) if inputs else 0
            stack.pop()
        return depths[bit]

    return max((depth(bit) for bit in ends), default=0)


def write_subckt(sources, top, folder, parameters=None, name=None):
    """Synthesise the RTL in folder and write NAME.cir beside its netlist."""
    netlist = synthesise(sources, top, folder, parameters)
    name = name or top
    target = pathlib.Path(folder) / f"{name}.cir"
    banner = f"* {name}.cir  written by benches/cosim/gates.py from " + \
             " ".join(pathlib.Path(source).name for source in sources)
    target.write_text(banner + "\n" + xspice_subckt(netlist, top, name))
    return target


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("top")
    parser.add_argument("folder")
    parser.add_argument("sources", nargs="+")
    parser.add_argument("-G", dest="parameters", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()
    parameters = dict(item.split("=", 1) for item in args.parameters)
    print(write_subckt(args.sources, args.top, args.folder, parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
