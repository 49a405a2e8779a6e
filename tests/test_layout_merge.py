# ==============================================================================
# test_layout_merge.py  parallel finger merge of the extracted ring
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_devices.py"
SPEC = importlib.util.spec_from_file_location("merge_devices", SCRIPT)
merge_devices = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_devices)

NFET = "sky130_fd_pr__nfet_01v8"


def netlist(*body):
    return ["* test", ".subckt ring a b vss", *body, ".ends ring"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def test_swapped_fingers_join_with_areas_on_their_nets():
    # the second finger is drawn the other way round, with its larger side on a
    lines = merge_devices.merge(netlist(
        f"X0 a g b vss {NFET} ad=0.1 pd=1.0 as=0.3 ps=3.0 w=1 l=0.15",
        f"X1 b g a vss {NFET} ad=0.2 pd=2.0 as=0.5 ps=5.0 w=1 l=0.15",
    ))
    (device,) = devices(lines)
    assert device[1:5] == ["a", "g", "b", "vss"]
    values = params(device)
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx((0.1 + 0.5) / 2)
    assert float(values["as"]) == pytest.approx((0.3 + 0.2) / 2)
    assert float(values["pd"]) == pytest.approx((1.0 + 5.0) / 2)
    assert float(values["ps"]) == pytest.approx((3.0 + 2.0) / 2)


def test_other_gate_or_size_stays_apart():
    lines = merge_devices.merge(netlist(
        f"X0 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15",
        f"X1 a h b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15",
        f"X2 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15",
    ))
    assert len(devices(lines)) == 3
    assert all(params(device)["m"] == "1" for device in devices(lines))


def test_existing_multiplier_counts():
    lines = merge_devices.merge(netlist(
        f"X0 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 m=3",
        f"X1 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15",
    ))
    (device,) = devices(lines)
    assert params(device)["m"] == "4"


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def test_mim_units_join_and_keep_their_plate_order():
    lines = merge_devices.merge(netlist(
        "X0 a vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
        "X1 a vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
        "X2 vss a sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
    ))
    joined = sorted((device[1], device[2], params(device)["m"]) for device in devices(lines))
    assert joined == [("a", "vss", "2"), ("vss", "a", "1")]


def test_wire_capacitors_sum_in_either_order():
    lines = merge_devices.merge(netlist(
        f"X0 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15",
        "C0 a vss 1.5f",
        "C1 vss a 2.5e-15",
        "C2 a b 0.3f",
    ))
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert caps[("a", "vss")] == pytest.approx(4e-15)
    assert caps[("a", "b")] == pytest.approx(0.3e-15)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("body", [
    ["garbage here"],
    ["C0 a vss"],
    [f"X0 a g b {NFET} w=1"],
    ["+ w=1"],
])
def test_unparsed_lines_fail(body):
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge(netlist(f"X9 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15", *body))


def test_missing_ends_fails():
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge(netlist(f"X0 a g b vss {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15")[:-1])


def test_empty_subcircuit_fails():
    with pytest.raises(merge_devices.MergeError):
        merge_devices.merge(netlist())


def test_command_line_fails_on_missing_file(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()
