# ==============================================================================
# test_datasheet.py  datasheet rows from sign-off tables
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_small"
RUN = CASE / "runs" / "signoff" / "demo"


@pytest.fixture
def copy(tmp_path):
    """The small case copied, so that a test can garble one file."""
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def rows_of(case=CASE, pending=None):
    config = datasheet.read_config(case / "signoff" / "demo.toml")
    spec = case / "runs" / "signoff" / "demo" / "spec"
    table = datasheet.read_table(spec / "table.md")
    values = datasheet.read_values(spec / "values.csv")
    pending = datasheet.read_pending(case / "pending") if pending is None else pending
    return datasheet.build_rows(config, table, values, "abc1234", pending), config


def entry(body, title):
    """Lines of one row of a rendered list-table, from its title on."""
    start = body.index(f"   * - {title}")
    end = start + 1
    while end < len(body) and not body[end].startswith("   * - ") and body[end]:
        end += 1
    return body[start:end]


# ------------------------------------------------------------------------------
# Known table
# ------------------------------------------------------------------------------
def test_known_rows():
    rows, config = rows_of()
    body = datasheet.rows_table(rows, config)
    assert body[:4] == [".. list-table::", "   :header-rows: 1", "   :widths: 24 9 10 10 10 6 10 10 8", ""]
    assert body[6:9] == ["     - tt (1.80 V, 25 °C)", "     - ss (1.71 V, 125 °C)", "     - ff (1.89 V, -40 °C)"]
    assert entry(body, "| eye height at the sampler inputs") == [
        "   * - | eye height at the sampler inputs",
        "       | (eye_height)",
        "     - at least 150",
        "     - not run",
        "     - 212.5",
        "     - not run",
        "     - mV",
        "     - demo lane, abc1234",
        "     - extracted ring and schematic",
        "     - met",
    ]
    assert entry(body, "| amplifier gain at 625 MHz") == [
        "   * - | amplifier gain at 625 MHz",
        "       | (amp_gain)",
        "     - at least 2",
        "     - | 4.5 at -40 °C",
        "       | 3 at 125 °C",
        "     - | 4 at -40 °C",
        "       | 2.5 at 125 °C",
        "     - | 3.5 at -40 °C",
        "       | 2.25 at 125 °C",
        "     - \\–",
        "     - demo amp, abc1234",
        "     - schematic",
        "     - met",
    ]
    assert entry(body, "flow_route_violations") == [
        "   * - flow_route_violations",
        "     - at most 0",
        "     - not measured",
        "     - not run",
        "     - not run",
        "     - \\–",
        "     - no flow bench in demo, abc1234",
        "     - routed logic",
        "     - not measured",
    ]


def test_sources_and_groups():
    rows, _ = rows_of()
    by_name = {row["name"]: row for row in rows}
    assert by_name["prbs7_errors"]["source"] == "extracted ring and schematic"
    assert by_name["model_wander"]["source"] == "model"
    assert by_name["amp_gain"]["source"] == "schematic"
    assert by_name["prbs7_errors_1g5"]["stretch"]
    assert [row["name"] for row in rows if row["specification"]] == [
        "prbs7_errors", "eye_height", "sampler_offset", "flow_route_violations", "prbs7_errors_1g5"]


def test_extracted_alone_is_the_layout():
    config = {"path": "demo.toml", "benches": {"ring": {"name": "ring", "cell": ["ring"]}},
              "cells": {"ring": {"extracted": "ring.spice"}}, "spice": {}}
    assert datasheet.bench_source(config, "ring") == ("extracted layout", ["ring"], [])
    config["spice"] = {"include": ["cells/clk_buf.sp"]}
    assert datasheet.bench_source(config, "ring") == ("extracted ring and schematic", ["ring"], ["clk_buf"])


def test_bench_without_cells_or_source_fails():
    config = {"path": "demo.toml", "benches": {"odd": {"name": "odd", "deck": "odd.sp"}}, "cells": {},
              "spice": {}}
    with pytest.raises(DatasheetError, match="lists no cells"):
        datasheet.bench_source(config, "odd")
    with pytest.raises(DatasheetError, match="no \\[\\[bench\\]\\] gone"):
        datasheet.bench_source(config, "gone")


def test_run_netlists_agree_with_the_configuration():
    rows, config = rows_of()
    datasheet.check_netlists(config, RUN, rows)


@pytest.mark.parametrize("bench, old, new", [
    ("lane/tt", "* ring, extracted by the project\n", ""),
    ("amp/tt_temp_-40", "* rx_amp\n", "* rx_amp, extracted by the project\n"),
])
def test_run_netlist_against_the_configuration_fails(copy, bench, old, new):
    path = copy / "runs" / "signoff" / "demo" / "spec" / bench / "cells.spice"
    path.write_text(path.read_text().replace(old, new))
    rows, config = rows_of(copy)
    with pytest.raises(DatasheetError, match="extracted cells"):
        datasheet.check_netlists(config, copy / "runs" / "signoff" / "demo", rows)


def test_bench_without_run_folders_fails(copy):
    shutil.rmtree(copy / "runs" / "signoff" / "demo" / "spec" / "sampler")
    rows, config = rows_of(copy)
    with pytest.raises(DatasheetError, match="no run folders of bench sampler"):
        datasheet.check_netlists(config, copy / "runs" / "signoff" / "demo", rows)


def test_unmet_rows_give_their_reasons():
    rows, _ = rows_of()
    body = datasheet.unmet_table(rows)
    assert entry(body, "flow_route_violations") == [
        "   * - flow_route_violations", "     - not measured", "     - the flow script is not built"]
    assert entry(body, "| sampling-phase wander in tracking") == [
        "   * - | sampling-phase wander in tracking", "       | (model_wander)", "     - missed",
        "     - no entry in the pending list"]


# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------
def test_corner_and_temperature_order_follow_the_configuration(copy):
    values = copy / "runs" / "signoff" / "demo" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    reversed_rows, config = rows_of(copy)
    rows, _ = rows_of()
    assert datasheet.rows_table(reversed_rows, config) == datasheet.rows_table(rows, config)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_either_order(order):
    samples = [{"value": 3.0, "sample": 1}, {"value": 12.5, "sample": 2}, {"value": 7.0, "sample": 3}][::order]
    assert datasheet.worst(samples, {"max": 35})["sample"] == 2
    assert datasheet.worst(samples, {"min": 0})["sample"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_between_two_limits_either_order(order):
    values = [{"value": -120.0}, {"value": 10.0}, {"value": 100.0}][::order]
    assert datasheet.worst(values, {"min": -140, "max": 140})["value"] == -120.0
    values = [{"value": -100.0}, {"value": 130.0}][::order]
    assert datasheet.worst(values, {"min": -140, "max": 140})["value"] == 130.0


def test_worst_of_equals_is_the_first():
    values = [{"value": 1.0, "sample": 4}, {"value": 1.0, "sample": 9}]
    assert datasheet.worst(values, {"max": 2})["sample"] == 4


# ------------------------------------------------------------------------------
# Garbled and missing inputs
# ------------------------------------------------------------------------------
def garble(copy, name, old, new):
    path = copy / "runs" / "signoff" / "demo" / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, message", [
    ("table.md", "| Status |", "| State |", "columns"),
    ("table.md", "| PRBS7 at 1.5 Gb/s | at most 0 | 0 |", "| PRBS7 at 1.5 Gb/s | at most 0 |", "cells against"),
    ("table.md", "met on the schematic (stretch)", "passed", "unknown status"),
    ("table.md", "| eye height at the sampler inputs", "eye height at the sampler inputs", "not a table line"),
    ("table.md", "eye height at the sampler inputs", "eye height somewhere", "in no \\[\\[spec\\]\\]"),
    ("table.md", "| at least 150 |", "| at least 100 |", "not the configuration's"),
    ("table.md", "| at least 150 |", "| above 150 |", "unparsed limit"),
    ("table.md", "| 212.5 | 212.5 | met", "| 212.5 | 250 | met", "values span"),
    ("table.md", "| mV | ss | 212.5", "| V | ss | 212.5", "unit"),
    ("values.csv", "row,where,value,unit,netlist", "row,where,value,unit,netlist,extra", "columns"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,ss,high,mV,schematic", "not a number"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,ss,nan,mV,schematic", "not finite"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,ss,212.5,mV,drawing", "unknown netlist"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,ss,212.5,mV", "fields against"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,sf,212.5,mV,schematic", "unknown corner"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_height,ss at 3,212.5,mV,schematic", "unparsed place"),
    ("values.csv", "eye_height,ss,212.5,mV,schematic", "eye_size,ss,212.5,mV,schematic", "unknown row"),
    ("values.csv", "prbs7_errors,ss,0.0,bits,schematic\n", "", "no value at corner ss"),
])
def test_garbled_input_fails(copy, name, old, new, message):
    garble(copy, name, old, new)
    with pytest.raises(DatasheetError, match=message):
        rows, config = rows_of(copy)
        datasheet.rows_table(rows, config)


def test_row_missing_from_the_table_fails(copy):
    garble(copy, "table.md", "| PRBS7 at 1.5 Gb/s | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic "
                             "(stretch) |\n", "")
    with pytest.raises(DatasheetError, match="missing from the table: prbs7_errors_1g5"):
        rows_of(copy)


def test_empty_table_fails(copy):
    path = copy / "runs" / "signoff" / "demo" / "spec" / "table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(DatasheetError, match="no rows"):
        rows_of(copy)


def test_pending_entry_without_reason_fails(copy):
    (copy / "pending").write_text("demo:spec:model_wander\n")
    with pytest.raises(DatasheetError, match="has no reason"):
        datasheet.read_pending(copy / "pending")


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails_the_command(copy, capsys, name):
    (copy / "runs" / "signoff" / "demo" / "spec" / name).unlink()
    code = datasheet.main([str(copy / "runs" / "signoff" / "demo"), "--revision", "abc1234",
                           "--output", str(copy / "datasheet.rst"), "--pending", str(copy / "pending")])
    assert code == 1
    assert name in capsys.readouterr().err
    assert not (copy / "datasheet.rst").exists()


def test_missing_configuration_fails_the_command(copy, capsys):
    (copy / "signoff" / "demo.limits.toml").unlink()
    code = datasheet.main([str(copy / "runs" / "signoff" / "demo"), "--revision", "abc1234",
                           "--output", str(copy / "datasheet.rst"), "--pending", str(copy / "pending")])
    assert code == 1
    assert "demo.limits.toml" in capsys.readouterr().err


def test_command_log_with_a_stray_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("errors = 0\nsimulation done\n")
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.read_figures(log)
    log.write_text("errors = 0\nmodel_dac_ma = 4.8\n")
    assert datasheet.read_figures(log) == {"errors": 0.0, "model_dac_ma": 4.8}


def test_command_log_comment_lines_are_passed_over(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# band  0 fine   0    708.770 MHz  measured at 15 ps\nerrors = 0\n  # note = 3\n")
    assert datasheet.read_figures(log) == {"errors": 0.0}


# ------------------------------------------------------------------------------
# reST text
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, escaped", [
    ("ring_dac output", "ring_dac output"),
    ("name_", "name\\_"),
    ("%", "\\%"),
    ("- 3 dB", "\\- 3 dB"),
    ("-40 °C", "-40 °C"),
    ("1. first", "\\1. first"),
    ("a|b*c", "a\\|b\\*c"),
    ("(a) first", "\\(a) first"),
    ("(ii) second", "\\(ii) second"),
    ("(eye_height)", "(eye_height)"),
])
def test_escape(text, escaped):
    assert datasheet.escape(text) == escaped


def test_committed_datasheet_says_it_is_generated():
    first = (ROOT / "doc" / "datasheet.rst").read_text().splitlines()[0]
    assert first.startswith(".. Generated by doc/datasheet.py")
    assert "revision" in first


# ------------------------------------------------------------------------------
# Ports and energy
# ------------------------------------------------------------------------------
def test_every_port_of_the_design_is_described():
    lines = datasheet.ports_section(ROOT)
    assert "   * - band[4:0]" in lines
    assert "   * - q[15:0]" in lines
    assert "   * - wdata[31:0]" in lines


def test_bits_join_into_buses():
    assert datasheet.buses(["pad_p", "band1", "band0", "ck312", "q1", "q0"]) == [
        ("pad_p", "pad_p", 1), ("band", "band[1:0]", 2), ("ck312", "ck312", 1), ("q", "q[1:0]", 2)]


def fake_row(name, value, unit, bench="amp"):
    return {"name": name, "unit": unit, "bench": bench, "source": "schematic", "revision": "abc1234",
            "limit": "at most 24", "entries": [{"corner": "tt", "temp": None, "sample": None, "value": value}]}


def test_energy_by_block(tmp_path):
    rows = [fake_row("energy_per_bit", 14.4, "pJ/bit", "lane"), fake_row("amp_current", 1.0, "mA"),
            fake_row("buf_current", 0.5, "mA"), fake_row("bias_current", 0.25, "mA"),
            fake_row("sampler_current", 125.0, "uA", "sampler"), fake_row("deser_current", 0.25, "mA", "deser"),
            fake_row("div_current", 0.125, "mA", "div")]
    config = {"name": "demo", "corners": [{"name": "tt", "vdd": 1.8, "temp": 25}],
              "benches": {"lane": {"command": "python3 benches/lane.py lane"}}}
    log = tmp_path / "spec" / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("errors = 0\nmodel_dac_ma = 5\n")
    body = datasheet.energy_section(rows, config, tmp_path)

    # 1 mA at 1.8 V and 1.25 Gb/s is 1.44 pJ/bit
    assert entry(body, "rx_amp")[1:3] == ["     - 1.000", "     - 1.44"]
    assert entry(body, "sampler x4")[1:3] == ["     - 0.500", "     - 0.72"]
    assert entry(body, "ring")[1:3] == ["     - 5.000", "     - 7.20"]
    # 10 mA in all, so 10 - 7.625 is left for the clock buffers
    assert entry(body, "clk_buf x8 and the rest")[1:3] == ["     - 2.375", "     - 3.42"]
    assert entry(body, "lane total")[1:3] == ["     - 10.000", "     - 14.40"]


def test_energy_without_the_ring_current_fails(tmp_path):
    rows = [fake_row("energy_per_bit", 14.4, "pJ/bit", "lane")]
    config = {"name": "demo", "corners": [{"name": "tt", "vdd": 1.8, "temp": 25}], "benches": {}}
    log = tmp_path / "spec" / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("errors = 0\n")
    with pytest.raises(DatasheetError, match="no model_dac_ma"):
        datasheet.energy_section(rows, config, tmp_path)


def test_escaped_pipe_stays_in_its_cell():
    line = r"| \|model - lane\| wander | at most 1 | 1.18 | ratio | tt | 0.08 | 1.18 | missed on the schematic |"
    cells = datasheet.table_cells(line, "table.md:3")
    assert len(cells) == 8
    assert cells[0] == "|model - lane| wander" and cells[1] == "at most 1" and cells[7] == "missed on the schematic"



def test_unescaped_pipe_in_a_cell_fails(tmp_path):
    header = "| " + " | ".join(datasheet.TABLE_HEADER) + " |"
    rule = "|" + "---|" * len(datasheet.TABLE_HEADER)
    row = "| |model - lane| wander | at most 1 | 1.18 | ratio | tt | 0.08 | 1.18 | missed on the schematic |"
    (tmp_path / "table.md").write_text("\n".join([header, rule, row]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="10 cells against 8 columns"):
        datasheet.read_table(tmp_path / "table.md")
