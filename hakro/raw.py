# ==============================================================================
# raw.py  ngspice raw file reader
# ==============================================================================
import pathlib

import numpy as np


class RawFileError(ValueError):
    pass


class Vectors(dict):
    """Vectors by lower-case name, with an unknown name reported in full."""

    def __missing__(self, name):
        known = ", ".join(sorted(self))
        raise KeyError(f"no vector {name!r} in the raw file (it holds: {known})")


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def _parse_header(lines, path):
    fields = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(fields, "no. variables", path)
            names = [_variable_name(entry, path) for entry in lines[number + 1:number + 1 + count]]
            if len(names) != count:
                raise RawFileError(f"{path}: header lists {len(names)} of {count} variables")
            return fields, names, lines[number + 1 + count:]
        fields[key] = value.strip()
    raise RawFileError(f"{path}: no 'Variables:' section in the header")


def _header_int(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}' line") from None


def _variable_name(entry, path):
    parts = entry.split()
    if len(parts) < 3 or not parts[0].isdigit():
        raise RawFileError(f"{path}: garbled variable line {entry!r}")
    return parts[1].lower()


# ------------------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------------------
def _binary_values(data, points, count, path):
    size = points * count * 8
    if len(data) < size:
        raise RawFileError(f"{path}: truncated, {len(data)} of {size} data bytes")
    _check_trailer(data[size:].lstrip(b"\r\n"), path)
    return np.frombuffer(data[:size], dtype="<f8").reshape(points, count)


def _ascii_values(text, points, count, path):
    # A file cut inside its last number can still parse, so the values must
    # end on a line break before any further plot.
    end = text.find("\nTitle:")
    body = text if end < 0 else text[:end + 1]
    tokens = body.split()
    size = points * (count + 1)
    if len(tokens) < size or not body.endswith("\n"):
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {size} value tokens")
    if len(tokens) > size:
        raise RawFileError(f"{path}: unexpected text after the last point")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return table[:, 1:]


def _check_trailer(rest, path):
    # ngspice appends further plots to the same file, each with its own header
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} unexpected bytes after the last point")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read_raw(path, names=()):
    """Return (time in s, Vectors) from the first plot of a transient raw file.

    Names are lower-cased and kept as ngspice wrote them (v(out), i(vdd)).
    Every name in names must be present.
    """
    path = pathlib.Path(path)
    blob = path.read_bytes()

    marks = [(blob.find(marker), marker) for marker in (b"Binary:\n", b"Values:\n")]
    marks = [(offset, marker) for offset, marker in marks if offset >= 0]
    if not marks:
        raise RawFileError(f"{path}: neither 'Binary:' nor 'Values:' found")
    offset, marker = min(marks)
    try:
        header = blob[:offset].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not text") from None

    fields, columns, extra = _parse_header(header, path)
    if any(line.strip() for line in extra):
        raise RawFileError(f"{path}: unexpected header lines after the variables")
    points = _header_int(fields, "no. points", path)
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: only real data is read (flags {fields.get('flags')!r})")
    if points < 1:
        raise RawFileError(f"{path}: file holds no points")
    if not columns or columns[0] != "time":
        raise RawFileError(f"{path}: first variable is not time, so this is no transient")
    if len(set(columns)) != len(columns):
        raise RawFileError(f"{path}: a variable name appears twice")

    data = blob[offset + len(marker):]
    if marker == b"Binary:\n":
        table = _binary_values(data, points, len(columns), path)
    else:
        table = _ascii_values(data.decode("ascii", errors="replace"), points, len(columns), path)

    time = table[:, 0].copy()
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite values in the data")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards, the data is garbled")

    vectors = Vectors((name, table[:, column].copy()) for column, name in enumerate(columns) if column)
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise KeyError(f"{path}: no vector {', '.join(missing)} (it holds: {', '.join(vectors)})")
    return time, vectors
