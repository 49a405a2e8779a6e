# ==============================================================================
# test_crossings_summary.py  crossed-corner runs and their table
# ==============================================================================
import csv
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import crossings_summary as crossings  # noqa: E402

MET = """term ss_cold temp=-40.0: term_ohm=111.35
row term_resistance, met on the schematic: 111.3461 ohm (at least 83, at most 121) at ss_cold temp=-40.0
Not a sign-off. Schematic of rx_term; runs in build/crossings/runs/term@ss_cold/spec
"""
MISSED = """amp ss_cold temp=-40.0: amp_gain_625=6.3197, buf_gain_625=1.2238
row amp_gain, met on the schematic: 6.31969 (at least 2) at ss_cold temp=-40.0
row buf_gain, missed on the schematic: 1.22379 (at least 2) at ss_cold temp=-40.0
"""
CRASHED = """ring_start ss_cold temp=-40.0: the post of bench ring_start exited with 1: RingTableError: no edges
row ring_start_time, not measured: 1 of 1 runs gave no value: at ss_cold, the post of bench ring_start exited with 1
"""
RUN_LOG = """Circuit: * HAKRO termination
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
term_ohm            =  1.1134611387e+02
term_ohm = 1.12e+02
note = none
"""


def test_corners_of_the_crossings_configuration():
    found = crossings.corners()
    assert found == {"ss_cold": -40, "ff_hot_low": 125, "ff_rc_high": -40, "ss_rc_low": 125,
                     "ss_rc_low_cold": -40}


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'x'\n", "[[corner]\n", ""])
def test_corners_of_a_bad_configuration_fail(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(crossings.SummaryError):
        crossings.corners(path)


def test_log_figures_keep_every_number():
    assert crossings.log_figures(RUN_LOG) == {"term_ohm": [111.34611387, 112.0]}


def test_figures_shown_as_one_value_or_a_span():
    assert crossings.shown([111.34611387]) == "111.35"
    assert crossings.shown([3.2, -0.5, 1.0]) == "-0.5..3.2"
    assert crossings.shown([-0.5, 3.2]) == "-0.5..3.2"


def test_output_of_a_met_run():
    summaries, rows, faults = crossings.read_output(MET, "term")
    assert summaries == ["term_ohm=111.35"]
    assert rows == [("term_resistance", "met", "on the schematic: 111.3461 ohm (at least 83, at most 121) at "
                                               "ss_cold temp=-40.0")]
    assert faults == []


def test_output_of_a_missed_run():
    _, rows, faults = crossings.read_output(MISSED, "amp")
    assert [(name, status) for name, status, _ in rows] == [("amp_gain", "met"), ("buf_gain", "missed")]
    assert faults == []


@pytest.mark.parametrize("text", [CRASHED, "", "SIGNOFF ERROR: no bench ring\n",
                                  MET.replace("row term_resistance, met", "row term_resistance met"),
                                  "row term_resistance, met on the schematic: 111 ohm\n"])
def test_output_of_a_bad_run_is_a_fault(text):
    _, _, faults = crossings.read_output(text, "term" if "term" in text else "ring_start")
    assert faults


def write_run(out, bench, corner, text, code, log=RUN_LOG):
    name = crossings.label(bench, corner)
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "logs" / f"{name}.out").write_text(text)
    (out / "logs" / f"{name}.rc").write_text(code)
    run = out / "runs" / name / "spec" / bench / corner
    run.mkdir(parents=True)
    if log is not None:
        (run / "run.log").write_text(log)


def test_results_in_every_state(tmp_path):
    write_run(tmp_path, "term", "ss_cold", MET, "0\n")
    write_run(tmp_path, "amp", "ss_cold", MISSED, "1\n")
    write_run(tmp_path, "ring_start", "ss_cold", CRASHED, "1\n", log=None)
    write_run(tmp_path, "div", "ss_cold", MET.replace("term", "div"), "garbled\n")
    entries = [crossings.result(bench, "ss_cold", tmp_path) for bench in ("term", "amp", "ring_start", "div",
                                                                          "deser")]
    assert [crossings.verdict(entry) for entry in entries] == ["met", "missed", "failed", "failed", "failed"]
    assert entries[0]["figures"] == {"term_ohm": "111.35..112"}
    assert entries[4]["faults"] == ["not run, or stopped before it finished"]

    crossings.write_tables(entries, tmp_path)
    rows = list(csv.reader((tmp_path / "summary.csv").open()))
    assert rows[0] == ["bench", "corner", "kind", "name", "value", "status"]
    assert ["amp", "ss_cold", "row", "buf_gain"] == rows[[row[3] for row in rows].index("buf_gain")][:4]
    assert any(row[0] == "deser" and row[5].startswith("failed") for row in rows)
    table = (tmp_path / "summary.md").read_text().splitlines()
    assert len(table) == 2 + len(entries)
    assert table[2].startswith("| term | ss_cold | met |")
    assert "| ring_start | ss_cold | failed |" in table[4]


def test_a_zero_exit_without_rows_or_figures_fails(tmp_path):
    write_run(tmp_path, "term", "ss_cold", "term ss_cold temp=-40.0: no line 'name = number' was printed\n",
              "0\n", log="")
    assert crossings.verdict(crossings.result("term", "ss_cold", tmp_path)) == "failed"


def test_a_non_zero_exit_with_every_row_met_fails(tmp_path):
    write_run(tmp_path, "term", "ss_cold", MET, "1\n")
    assert crossings.verdict(crossings.result("term", "ss_cold", tmp_path)) == "failed"
