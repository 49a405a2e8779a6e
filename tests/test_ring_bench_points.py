# ==============================================================================
# test_ring_bench_points.py  time points of the ring decks from their wave files
# ==============================================================================
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ring_bench  # noqa: E402
from hakro import ring_table  # noqa: E402

# A pulse into an RC with a stepped source, written as the ring decks write
# their waves, and with ngspice's own count of accepted time points.
DECK = """* rows of a wave file against ngspice's time points
v1 in 0 pulse(0 1.8 1n 20p 20p 2n 4n)
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1
tran 5p 12n 0 10p
set wr_singlescale
wrdata wave.txt v(out)
rusage tranpoints traniter
quit
.endc
.end
"""


def test_known_count(capsys):
    ring_bench.wave_points("prop", [0.0, 1e-12, 3e-12, 7e-12, 8e-12])
    assert capsys.readouterr().out == "prop_points = 5\n"


@pytest.mark.parametrize("time", [[], [1e-9], [0.0, 2e-12, 1e-12], [0.0, np.nan, 1e-12], [1e-12, 1e-12]])
def test_garbled_time_fails(time):
    with pytest.raises(ring_table.RingTableError):
        ring_bench.wave_points("quad", time)


def test_rows_are_the_accepted_time_points(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "deck.sp").write_text(DECK)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    points, _ = ring_table.transient_counts(done.stdout + done.stderr)
    time, _ = ring_table.read_wave(tmp_path / "wave.txt")
    ring_bench.wave_points("start", time)
    assert capsys.readouterr().out == f"start_points = {points}\n"
