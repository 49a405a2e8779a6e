# ==============================================================================
# test_rtl.py  loop RTL testbenches under Icarus
# ==============================================================================
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP = ["rtl/rx_bbpd.sv", "rtl/rx_loop_filter.sv", "rtl/rx_loop.sv"]
BENCHES = ["tb_bbpd", "tb_loop_latency", "tb_loop_filter", "tb_reset"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def simulate(bench, folder, sources=None):
    """Compile one testbench with the given RTL files and run it."""
    # A missing simulator fails the test rather than skipping it.
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"

    sources = sources or [str(ROOT / name) for name in LOOP]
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


def mutate(folder, name, old, new):
    """Copy of the loop RTL with one edit in one file."""
    sources = []
    for source in LOOP:
        text = (ROOT / source).read_text()
        if source.endswith(name):
            assert old in text, f"{old!r} not found in {source}"
            text = text.replace(old, new)
        copy = folder / pathlib.Path(source).name
        copy.write_text(text)
        sources.append(str(copy))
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
    found = re.findall(r"^loop_latency_ck156 = (\d+)$", result.stdout, re.MULTILINE)
    assert found == ["1"], result.stdout


def test_reset_figure(tmp_path):
    result = simulate("tb_reset", tmp_path)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found == ["0"], result.stdout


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
    sources = mutate(tmp_path, "rx_bbpd.sv",
                     "vote_early[i] = transition[i] && (edges[i] == data[i]);",
                     "vote_early[i] = transition[i] && (edges[i] == data[i+1]);")
    expect_failure("tb_bbpd", sources, tmp_path)


def test_swapped_proportional_outputs_are_caught(tmp_path):
    sources = mutate(tmp_path, "rx_loop_filter.sv",
                     "pup      <= late;\n            pdn      <= early;",
                     "pup      <= early;\n            pdn      <= late;")
    expect_failure("tb_loop_latency", sources, tmp_path)


def test_two_extra_stages_are_caught(tmp_path):
    sources = mutate(tmp_path, "rx_loop.sv",
                     "    rx_bbpd bbpd (\n        .clk   (ck156),\n"
                     "        .rst_n (sync156[1]),\n        .q     (q),",
                     "    logic [15:0] q_held, q_late;\n"
                     "    always_ff @(posedge ck156) begin\n"
                     "        q_held <= q;\n        q_late <= q_held;\n    end\n\n"
                     "    rx_bbpd bbpd (\n        .clk   (ck156),\n"
                     "        .rst_n (sync156[1]),\n        .q     (q_late),")
    result = expect_failure("tb_loop_latency", sources, tmp_path)
    assert "loop_latency_ck156 = 3" in result.stdout, result.stdout


def test_synchronous_reset_is_caught(tmp_path):
    sources = mutate(tmp_path, "rx_loop_filter.sv",
                     "always_ff @(posedge ck78 or negedge rst78_n)",
                     "always_ff @(posedge ck78)")
    result = expect_failure("tb_reset", sources, tmp_path)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found and int(found[0]) > 0, result.stdout


def test_lost_accumulator_remainder_is_caught(tmp_path):
    sources = mutate(tmp_path, "rx_loop_filter.sv",
                     "accumulator <= accumulator_next - threshold;",
                     "accumulator <= '0;")
    expect_failure("tb_loop_filter", sources, tmp_path)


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
    assert len(vectors[1].split()) == 12
