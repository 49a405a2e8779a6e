# ==============================================================================
# model_params.py  model parameter folder, written and read back
# ==============================================================================
import math
import pathlib

import numpy as np

BANDS = 32
FINES = 128

# name: number of values, or the kind of item
ITEMS = {
    "corner":             "text",
    "temp_c":             1,
    "vdd":                1,
    "ui_s":               1,
    "ring_table":         "table",
    "prop_units":         4,
    "prop_down_units":    4,
    "ring_jitter_s":      1,
    "ring_tc_per_c":      1,
    "ring_start_s":       1,
    "ring_settle_s":      1,
    "ring_jump":          4,
    "clk_tree_s":         1,
    "quad_error_s":       4,
    "div_delay_s":        3,
    "sampler_offset_v":   4,
    "sampler_noise_v":    1,
    "sampler_aperture_s": 1,
    "deser_delay_s":      1,
    "amp_gain":           1,
    "amp_pole_hz":        1,
    "amp_zero_hz":        1,
    "amp_load_zero_hz":   1,
    "amp_load_pole_hz":   1,
    "amp_node_pole_hz":   1,
    "amp_limit_v":        1,
    "buf_gain":           1,
    "buf_pole_hz":        1,
    "buf_limit_v":        1,
    "front_noise_v":      1,
    "pulse_dt_s":         1,
    "pulse_victim":       "pulse",
    "pulse_fext1":        "pulse",
    "pulse_fext2":        "pulse",
}

# items that must be above zero
POSITIVE = {"vdd", "ui_s", "ring_jitter_s", "ring_start_s", "clk_tree_s", "div_delay_s",
            "sampler_noise_v", "sampler_aperture_s", "deser_delay_s", "amp_gain", "amp_pole_hz", "amp_zero_hz",
            "amp_load_zero_hz", "amp_load_pole_hz", "amp_node_pole_hz",
            "amp_limit_v", "buf_gain", "buf_pole_hz", "buf_limit_v", "front_noise_v", "pulse_dt_s"}

FILES = {"ring_table": "ring_table.txt", "pulse_victim": "pulse_victim.txt", "pulse_fext1": "pulse_fext1.txt",
         "pulse_fext2": "pulse_fext2.txt"}


class ParamsError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _numbers(name, values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    count = ITEMS[name]
    if values.ndim != 1 or values.size != count:
        raise ParamsError(f"{name} needs {count} number(s), got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ParamsError(f"{name} holds NaN or infinity")
    if name in POSITIVE and not np.all(values > 0):
        raise ParamsError(f"{name} must be above zero, got {values.tolist()}")
    return values


def _table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, FINES):
        raise ParamsError(f"ring table must be {BANDS} x {FINES}, got {table.shape}")
    if not np.all(np.isfinite(table)) or not np.all(table > 0):
        raise ParamsError("ring table must hold positive finite frequencies")
    return table


def _pulses(pulses):
    lengths = set()
    checked = {}
    for name in ("pulse_victim", "pulse_fext1", "pulse_fext2"):
        if name not in pulses:
            raise ParamsError(f"no {name}")
        values = np.asarray(pulses[name], dtype=float)
        if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
            raise ParamsError(f"{name} must be eight or more finite numbers")
        lengths.add(values.size)
        checked[name] = values
    if len(lengths) != 1:
        raise ParamsError("the three pulses differ in length")
    if np.max(checked["pulse_victim"]) <= 0:
        raise ParamsError("the victim pulse never rises above zero")
    return checked


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def _format(values):
    return " ".join(f"{value:.10g}" for value in values)


def write(folder, values, sources, table, pulses, first_line):
    """Write params.txt, the ring table and the three pulse files into folder.

    values holds every numeric item and corner, sources a comment for every
    item, first_line the line that names the generator.
    """
    folder = pathlib.Path(folder)
    missing = [name for name in ITEMS if name not in sources or not str(sources[name]).strip()]
    if missing:
        raise ParamsError(f"no source given for {', '.join(missing)}")
    extra = set(values) - set(ITEMS)
    if extra:
        raise ParamsError(f"unknown item(s) {', '.join(sorted(extra))}")
    if "\n" in first_line or not first_line.startswith("#"):
        raise ParamsError("the first line must be one comment line")
    corner = str(values.get("corner", ""))
    if not corner or any(character.isspace() for character in corner) or "#" in corner:
        raise ParamsError(f"corner must be one word, got {corner!r}")
    table = _table(table)
    pulses = _pulses(pulses)
    if "amp_load_zero_hz" in values and "amp_load_pole_hz" in values \
            and not float(values["amp_load_zero_hz"]) <= float(values["amp_load_pole_hz"]):
        raise ParamsError("amp_load_zero_hz must not lie above amp_load_pole_hz, the shelf only rises")

    rows = []
    for name, kind in ITEMS.items():
        if kind == "text":
            text = corner
        elif kind in ("table", "pulse"):
            text = FILES[name]
        else:
            if name not in values:
                raise ParamsError(f"no value for {name}")
            text = _format(_numbers(name, values[name]))
        comment = " ".join(str(sources[name]).split())
        rows.append((name, text, comment))

    folder.mkdir(parents=True, exist_ok=True)
    width_name = max(len(name) for name, _, _ in rows)
    width_text = max(len(text) for _, text, _ in rows)
    lines = [first_line]
    lines += [f"{name:<{width_name}}  {text:<{width_text}}  # {comment}" for name, text, comment in rows]
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    (folder / FILES["ring_table"]).write_text(first_line + "\n" + "\n".join(_format(row) for row in table) + "\n")
    for name, values in pulses.items():
        (folder / FILES[name]).write_text(first_line + "\n" + "\n".join(f"{value:.6g}" for value in values) + "\n")
    return folder / "params.txt"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _number_file(path, shape_name):
    if not path.is_file():
        raise ParamsError(f"{shape_name}: no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        try:
            rows.append([float(word) for word in text.split()])
        except ValueError:
            raise ParamsError(f"{path}: line {number} holds a word that is not a number") from None
    if not rows or len({len(row) for row in rows}) != 1:
        raise ParamsError(f"{path}: rows are missing or of unequal length")
    return np.array(rows)


def read(folder):
    """Every item of a parameter folder, with the table and pulses as arrays."""
    folder = pathlib.Path(folder)
    path = folder / "params.txt"
    if not path.is_file():
        raise ParamsError(f"no {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        name = words[0]
        if name not in ITEMS:
            raise ParamsError(f"{path}:{number}: unknown item {name!r}")
        if name in found:
            raise ParamsError(f"{path}:{number}: {name} appears twice")
        kind = ITEMS[name]
        if kind == "text":
            if len(words) != 2:
                raise ParamsError(f"{path}:{number}: {name} needs one word")
            found[name] = words[1]
        elif kind in ("table", "pulse"):
            if len(words) != 2 or "/" in words[1] or words[1].startswith("."):
                raise ParamsError(f"{path}:{number}: {name} needs one file name in the folder")
            found[name] = words[1]
        else:
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise ParamsError(f"{path}:{number}: {name} holds a word that is not a number") from None
            found[name] = _numbers(name, numbers)
    missing = [name for name in ITEMS if name not in found]
    if missing:
        raise ParamsError(f"{path}: lacks {', '.join(missing)}")

    result = {name: (value[0] if isinstance(value, np.ndarray) and ITEMS[name] == 1 else value)
              for name, value in found.items()}
    result["ring_table"] = _table(_number_file(folder / found["ring_table"], "ring_table"))
    pulses = {}
    for name in ("pulse_victim", "pulse_fext1", "pulse_fext2"):
        data = _number_file(folder / found[name], name)
        if data.shape[1] != 1:
            raise ParamsError(f"{name}: one number a line expected")
        pulses[name] = data[:, 0]
    result.update(_pulses(pulses))
    if not math.isclose(result["ui_s"] / result["pulse_dt_s"], round(result["ui_s"] / result["pulse_dt_s"]),
                        rel_tol=1e-6):
        raise ParamsError("ui_s is not a whole number of pulse steps")
    return result
