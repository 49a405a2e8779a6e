# ==============================================================================
# test_rtl.py  logic RTL testbenches, lint and synthesis
# ==============================================================================
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
LOOP = ["rtl/rx_sync.sv", "rtl/rx_bbpd.sv", "rtl/rx_loop_filter.sv", "rtl/rx_loop.sv"]
RANDOM_SYNC = "tests/rtl/rx_sync_random.sv"
BENCHES = ["tb_bbpd", "tb_loop_latency", "tb_loop_filter", "tb_reset", "tb_freq_detect", "tb_prbs",
           "tb_regs", "tb_search", "tb_track", "tb_crossings"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
LATENCY = re.compile(r"^loop_latency_ck156 = ([0-9.]+)$", re.MULTILINE)
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def sources_for(bench):
    """RTL files a bench is built from, with the random synchroniser model where it belongs."""
    if bench == "tb_crossings":
        return [name for name in RTL if not name.endswith("rx_sync.sv")] + [RANDOM_SYNC]
    return list(RTL)


def simulate(bench, folder, sources=None):
    """Compile one testbench with the given RTL files and run it."""
    # A missing simulator fails the test rather than skipping it.
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"

    sources = sources or [str(ROOT / name) for name in sources_for(bench)]
    image = folder / f"{bench}.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-s", bench, "-o", str(image), *sources,
         str(ROOT / "tests" / "rtl" / f"{bench}.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)


def summary(result):
    """Passed and failed counts from the last summary line."""
    found = SUMMARY.findall(result.stdout)
    assert found, "no summary line:\n" + result.stdout + result.stderr
    passed, failed = found[-1]
    return int(passed), int(failed)


def mutate(folder, bench, name, old, new):
    """Copy of the bench's RTL with one edit in one file."""
    sources = []
    hits = 0
    for source in sources_for(bench):
        text = (ROOT / source).read_text()
        if source.endswith("/" + name):
            assert text.count(old) == 1, f"{old!r} not found once in {source}"
            text = text.replace(old, new)
            hits += 1
        copy = folder / pathlib.Path(source).name
        copy.write_text(text)
        sources.append(str(copy))
    assert hits == 1, f"{name} is not among the sources of {bench}"
    return sources


# ------------------------------------------------------------------------------
# Clean RTL
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
def test_bench_passes(bench, tmp_path):
    result = simulate(bench, tmp_path)
    passed, failed = summary(result)
    assert result.returncode == 0, result.stdout + result.stderr
    assert failed == 0 and passed > 0, result.stdout


def test_latency_figure(tmp_path):
    result = simulate("tb_loop_latency", tmp_path)
    assert LATENCY.findall(result.stdout) == ["0.5"], result.stdout


def test_reset_figure(tmp_path):
    result = simulate("tb_reset", tmp_path)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found == ["0"], result.stdout


def test_lint_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on PATH"
    lint = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "rx_logic", *RTL],
                          cwd=ROOT, capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr
    assert "%Warning" not in lint.stderr and "%Error" not in lint.stderr, lint.stderr


def test_synthesises_for_sky130hd(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    liberty = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LIBERTY
    assert liberty.is_file(), f"no Liberty at {liberty}"
    script = (f"read_liberty -lib {liberty}; read_slang --top rx_logic {' '.join(RTL)}; "
              f"synth -top rx_logic -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; check -assert; stat -liberty {liberty}")
    log = tmp_path / "synth.log"
    run = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], cwd=ROOT,
                         capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr + text[-3000:]
    area = re.findall(r"Chip area for module '\\rx_logic': ([0-9.]+)", text)
    assert area and float(area[-1]) > 1000.0, text[-3000:]
    cells = re.findall(r"sky130_fd_sc_hd__df\w+", text)
    assert cells, "no sky130hd flip-flops in the netlist"


# ------------------------------------------------------------------------------
# Planted bugs, each of which a testbench must catch
# ------------------------------------------------------------------------------
def expect_failure(bench, sources, tmp_path):
    result = simulate(bench, tmp_path, sources)
    passed, failed = summary(result)
    assert failed > 0, result.stdout
    assert result.returncode != 0, "a failing testbench exited with 0"
    return result


def test_swapped_vote_sign_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_bbpd", "rx_bbpd.sv",
                     "vote_early[i] = transition[i] && (edges[i] == data[i]);",
                     "vote_early[i] = transition[i] && (edges[i] == data[i+1]);")
    expect_failure("tb_bbpd", sources, tmp_path)


def test_swapped_proportional_outputs_are_caught(tmp_path):
    sources = mutate(tmp_path, "tb_loop_latency", "rx_loop_filter.sv",
                     "pup      <= late;\n            pdn      <= early;",
                     "pup      <= early;\n            pdn      <= late;")
    expect_failure("tb_loop_latency", sources, tmp_path)


def test_three_extra_stages_are_caught(tmp_path):
    sources = mutate(tmp_path, "tb_loop_latency", "rx_loop.sv",
                     "    rx_bbpd bbpd (\n        .clk   (ck156),\n"
                     "        .rst_n (rst156_n),\n        .q     (q),",
                     "    logic [15:0] q_held, q_older, q_late;\n"
                     "    always_ff @(posedge ck156) begin\n"
                     "        q_held <= q;\n        q_older <= q_held;\n        q_late <= q_older;\n    end\n\n"
                     "    rx_bbpd bbpd (\n        .clk   (ck156),\n"
                     "        .rst_n (rst156_n),\n        .q     (q_late),")
    result = expect_failure("tb_loop_latency", sources, tmp_path)
    assert LATENCY.findall(result.stdout) == ["2.5"], result.stdout


def test_boundary_from_the_same_word_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_bbpd", "rx_bbpd.sv",
                     "assign data  = {q[7:0], last_data};", "assign data  = {q[7:0], q[7]};")
    expect_failure("tb_bbpd", sources, tmp_path)


def test_unregistered_proportional_outputs_are_caught(tmp_path):
    sources = mutate(tmp_path, "tb_loop_latency", "rx_loop_filter.sv",
                     "            pup      <= 1'b0;\n            pdn      <= 1'b0;\n"
                     "            pup_last <= 1'b0;\n            pdn_last <= 1'b0;\n"
                     "        end else begin\n            pup      <= late;\n            pdn      <= early;\n"
                     "            pup_last <= pup;\n            pdn_last <= pdn;\n        end\n    end\n",
                     "            pup_last <= 1'b0;\n            pdn_last <= 1'b0;\n"
                     "        end else begin\n"
                     "            pup_last <= pup;\n            pdn_last <= pdn;\n        end\n    end\n\n"
                     "    assign pup = late;\n    assign pdn = early;\n")
    result = expect_failure("tb_loop_latency", sources, tmp_path)
    assert "outputs held until the capturing edge" in result.stdout, result.stdout


def test_synchronous_reset_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_reset", "rx_loop_filter.sv",
                     "always_ff @(posedge ck78 or negedge rst78_n)",
                     "always_ff @(posedge ck78)")
    result = expect_failure("tb_reset", sources, tmp_path)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found and int(found[0]) > 0, result.stdout


def test_ring_domain_without_reset_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_reset", "rx_logic.sv",
                     "rx_sync reset156  (.clk(ck156),  .rst_n(ring_rst_n),",
                     "rx_sync reset156  (.clk(ck156),  .rst_n(1'b1),")
    result = expect_failure("tb_reset", sources, tmp_path)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found and int(found[0]) > 0, result.stdout


def test_lost_accumulator_remainder_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_loop_filter", "rx_loop_filter.sv",
                     "accumulator <= accumulator_next - threshold;",
                     "accumulator <= '0;")
    expect_failure("tb_loop_filter", sources, tmp_path)


def test_threshold_register_ignored_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_loop_filter", "rx_loop_filter.sv",
                     "threshold_code   = track_gain ? threshold_track : threshold_acq;",
                     "threshold_code   = track_gain ? 8'd32 : threshold_acq;")
    expect_failure("tb_loop_filter", sources, tmp_path)


def test_count_one_short_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_freq_detect", "rx_freq_detect.sv",
                     "drain     <= {drain[WIDTH-1:0], counting};",
                     "drain     <= {drain[WIDTH-1:0], counting && !loading};")
    expect_failure("tb_freq_detect", sources, tmp_path)


def test_wrong_prbs31_tap_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_prbs", "rx_prbs.sv",
                     "bits[31+i] = long ? (bits[i] ^ bits[i+3])",
                     "bits[31+i] = long ? (bits[i] ^ bits[i+2])")
    expect_failure("tb_prbs", sources, tmp_path)


def test_misplaced_register_field_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_regs", "rx_regs.sv",
                     "assign kp_track           = loop_word[15:14];",
                     "assign kp_track           = loop_word[13:12];")
    expect_failure("tb_regs", sources, tmp_path)


def test_missing_end_rule_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_search", "rx_band_search.sv",
                     "&& ((band == 5'd0) || (band == 5'd31)));",
                     "&& 1'b0);")
    result = expect_failure("tb_search", sources, tmp_path)
    assert "FAIL 400 ppm" in result.stdout, result.stdout


def test_tracking_exit_on_checker_loss_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_track", "rx_sequencer.sv",
                     "if ((search_done && !search_pass) || fine_at_end) begin",
                     "if ((search_done && !search_pass) || fine_at_end || !prbs_in_sync) begin")
    result = expect_failure("tb_track", sources, tmp_path)
    assert "FAIL random data: lock held in tracking" in result.stdout, result.stdout


def test_activity_without_edge_check_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_track", "rx_logic.sv",
                     "&& (disagree_words + 6'(disagree)) < DISAGREE_LIMIT;",
                     "&& disagree_words <= DISAGREE_LIMIT;")
    result = expect_failure("tb_track", sources, tmp_path)
    assert "FAIL crosstalk on a still line: activity clear" in result.stdout, result.stdout


def test_snapshot_without_handshake_is_caught(tmp_path):
    sources = mutate(tmp_path, "tb_crossings", "rx_snapshot.sv",
                     "end else if (request == acknowledge_seen) begin",
                     "end else begin")
    expect_failure("tb_crossings", sources, tmp_path)


# ------------------------------------------------------------------------------
# Co-simulation wrapper
# ------------------------------------------------------------------------------
def test_cosim_image_builds(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    build = subprocess.run(
        [iverilog, "-g2012", "-s", "lane_loop", "-o", str(tmp_path / "lane_loop.vvp"),
         *[str(ROOT / name) for name in LOOP], str(ROOT / "benches/cosim/lane_loop.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr


def test_smoke_deck_port_counts():
    deck = (ROOT / "benches" / "cosim" / "smoke.sp").read_text()
    joined = re.sub(r"\n\+", " ", deck)
    line = next(text for text in joined.splitlines() if text.startswith("aloop "))
    vectors = re.findall(r"\[([^\]]*)\]", line)
    assert len(vectors) == 2, line
    assert len(vectors[0].split()) == 26
    assert len(vectors[1].split()) == 13


def test_logic_bench_stops_on_a_bench_without_verdict(tmp_path):
    """A testbench that ends with no verdict of its own stops the sign-off bench with an error."""
    result = subprocess.run(
        ["make", "-s", "-f", "mk/rtl.mk", "logic-bench", f"SIGNOFF_DIR={tmp_path}", "VVP=false"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "tb_bbpd ended without a verdict" in result.stdout
    assert "rtl_failed_benches" not in result.stdout
