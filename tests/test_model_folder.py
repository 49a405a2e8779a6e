# ==============================================================================
# test_model_folder.py  model parameter folder reader
# ==============================================================================
import ctypes
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_typical"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """model/params.c built as a shared library; a missing compiler fails."""
    compiler = shutil.which("cc") or shutil.which("gcc")
    assert compiler, "no C compiler on PATH"
    target = tmp_path_factory.mktemp("params") / "libparams.so"
    subprocess.run([compiler, "-shared", "-fPIC", "-O2", "-std=c11", "-o", str(target),
                    str(ROOT / "model" / "params.c"), "-lm"], check=True)
    library = ctypes.CDLL(str(target))
    library.params_load.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_size_t]
    library.params_value.restype = ctypes.c_double
    library.params_value.argtypes = [ctypes.c_char_p, ctypes.c_int]
    library.params_ring_hz.restype = ctypes.c_double
    library.params_pulse.restype = ctypes.c_double
    library.params_pulse.argtypes = [ctypes.c_char_p, ctypes.c_int]
    library.params_pulse_length.argtypes = [ctypes.c_char_p]
    library.params_text.restype = ctypes.c_char_p
    library.params_text.argtypes = [ctypes.c_char_p]
    return library


def load(lib, folder):
    error = ctypes.create_string_buffer(1024)
    status = lib.params_load(str(folder).encode(), error, len(error))
    return status, error.value.decode()


def copy_typical(tmp_path):
    folder = tmp_path / "set"
    shutil.copytree(TYPICAL, folder)
    return folder


def edit(folder, name, replace):
    """Replace the line of params.txt that starts with name."""
    path = folder / "params.txt"
    lines = path.read_text().splitlines()
    out = [replace if line.split("#")[0].split()[:1] == [name] else line for line in lines]
    assert out != lines, name
    path.write_text("\n".join(line for line in out if line is not None) + "\n")


# ------------------------------------------------------------------------------
# Good folder
# ------------------------------------------------------------------------------
def test_typical_folder_reads(lib):
    status, error = load(lib, TYPICAL)
    assert status == 0, error
    assert lib.params_value(b"ui_s", 0) == pytest.approx(800e-12)
    assert lib.params_value(b"prop_units", 3) == pytest.approx(7.0)
    assert lib.params_value(b"div_delay_s", 2) == pytest.approx(450e-12)
    assert lib.params_text(b"corner") == b"tt"
    assert lib.params_ring_hz(0, 127) == pytest.approx(740e6, rel=1e-6)
    assert lib.params_ring_hz(31, 0) == pytest.approx(520e6, rel=1e-6)
    assert lib.params_pulse_length(b"pulse_victim") == 5120
    # rj_rms_s is optional and defaults to 0.008 UI
    assert lib.params_value(b"rj_rms_s", 0) == pytest.approx(6.4e-12)


def test_optional_value_and_comments(lib, tmp_path):
    folder = copy_typical(tmp_path)
    with open(folder / "params.txt", "a") as out:
        out.write("\n   # a comment line\nrj_rms_s 5e-12   # from elsewhere\n")
    status, error = load(lib, folder)
    assert status == 0, error
    assert lib.params_value(b"rj_rms_s", 0) == pytest.approx(5e-12)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, line, message", [
    ("amp_gain", None, "'amp_gain' is missing"),
    ("amp_gain", "amp_gain 2.9.3", "not a number"),
    ("amp_gain", "amp_gain nan", "not a number"),
    ("ui_s", "ui_s -8e-10", "outside"),
    ("ui_s", "ui_s 800", "outside"),
    ("quad_error_s", "quad_error_s 0 0 0", "needs 4 values"),
    ("prop_units", "prop_units 1 3 5 7 9", "needs 4 values"),
    ("corner", "corner", "needs 1 value"),
    ("vdd", "vdd 1.8\nvdd 1.8", "given twice"),
    ("vdd", "vdd 1.8\nvdd_tx 1.8", "unknown name 'vdd_tx'"),
    ("pulse_victim", "pulse_victim no_such_file.txt", "cannot open"),
    ("sampler_aperture_s", "sampler_aperture_s 500e-12", "half a UI"),
])
def test_bad_params_file_fails(lib, tmp_path, name, line, message):
    folder = copy_typical(tmp_path)
    edit(folder, name, line)
    status, error = load(lib, folder)
    assert status == -1
    assert message in error


def test_missing_folder_fails(lib, tmp_path):
    status, error = load(lib, tmp_path / "nothing")
    assert status == -1 and "cannot open" in error


def test_empty_params_fails(lib, tmp_path):
    folder = copy_typical(tmp_path)
    (folder / "params.txt").write_text("# nothing here\n")
    status, error = load(lib, folder)
    assert status == -1 and "missing" in error


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:-1], "31 bands"),
    (lambda rows: rows + rows[:1], "more than 32 bands"),
    (lambda rows: rows[:5] + [" ".join(rows[5].split()[:-1])] + rows[6:], "127 fine codes"),
    (lambda rows: rows[:3] + [rows[3].replace("e+08", "e+08x", 1)] + rows[4:], "not a ring frequency"),
    (lambda rows: rows[:3] + [rows[3].replace("e+08", "e+02", 1)] + rows[4:], "not a ring frequency"),
])
def test_bad_ring_table_fails(lib, tmp_path, damage, message):
    folder = copy_typical(tmp_path)
    path = folder / "ring_table.txt"
    rows = [row for row in path.read_text().splitlines() if row and not row.startswith("#")]
    path.write_text("\n".join(damage(rows)) + "\n")
    status, error = load(lib, folder)
    assert status == -1
    assert message in error


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:10], "less than 4 UI"),
    (lambda rows: rows[:40] + ["0.1 0.2"] + rows[41:], "not one voltage a line"),
    (lambda rows: rows[:40] + ["inf"] + rows[41:], "not one voltage a line"),
    (lambda rows: rows[:40] + ["volts"] + rows[41:], "not one voltage a line"),
])
def test_bad_pulse_fails(lib, tmp_path, damage, message):
    folder = copy_typical(tmp_path)
    path = folder / "pulse_fext2.txt"
    rows = [row for row in path.read_text().splitlines() if row and not row.startswith("#")]
    path.write_text("\n".join(damage(rows)) + "\n")
    status, error = load(lib, folder)
    assert status == -1
    assert message in error
