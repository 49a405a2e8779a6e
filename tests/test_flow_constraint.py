# ==============================================================================
# test_flow_constraint.py  q's input delays against the lane's word rows
# ==============================================================================
import re
import tomllib

import pytest

from conftest import ROOT

SDC = ROOT / "flow" / "constraint.sdc"
CONFIG = ROOT / "signoff" / "hakro_rx.toml"
DELAY = re.compile(r"^set_input_delay\s+-clock\s+ck156\s+-clock_fall\s+-(min|max)\s+(\S+)\s+\$q_ports\s*$", re.M)


def input_delays(text):
    """The least and largest input delay on q after the ck156 fall, in ns."""
    found = {kind: float(value) for kind, value in DELAY.findall(text)}
    if set(found) != {"min", "max"}:
        raise ValueError("the constraints give q no min and max input delay after the ck156 fall")
    return found["min"], found["max"]


def rows(text):
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_input_delays_read_min_and_max_apart():
    text = "set_input_delay -clock ck156 -clock_fall -max 0.40 $q_ports\n" \
           "set_input_delay -clock ck156 -clock_fall -min 0.05 $q_ports\n"
    assert input_delays(text) == (0.05, 0.40)


def test_input_delays_fail_when_one_is_missing():
    with pytest.raises(ValueError):
        input_delays("set_input_delay -clock ck156 -clock_fall -min 0.05 $q_ports\n")
    with pytest.raises(ValueError):
        input_delays("")


# ------------------------------------------------------------------------------
# Project files
# ------------------------------------------------------------------------------
def test_lane_rows_hold_q_to_the_flow_input_delays():
    least, largest = input_delays(SDC.read_text())
    found = rows(CONFIG.read_text())
    assert found["lane_q_fall_earliest"]["min"] == pytest.approx(least)
    assert found["lane_q_fall_latest"]["max"] == pytest.approx(largest)
