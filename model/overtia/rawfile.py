import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError

ABORT_PATTERNS = (
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "simulation aborted"),
    (re.compile(r"timestep too small", re.IGNORECASE), "time step too small"),
    (re.compile(r"doAnalyses", re.IGNORECASE), "analysis failed"),
    (re.compile(r"no simulations run", re.IGNORECASE), "no simulation run"),
    (re.compile(r"\berror\b", re.IGNORECASE), "error reported"),
)
FINISHED = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def check_log(text):
    for line in text.splitlines():
        for pattern, reason in ABORT_PATTERNS:
            if pattern.search(line):
                raise MeasurementError(f"ngspice log: {reason}: {line.strip()}")
    rows = [int(match) for match in FINISHED.findall(text)]
    if not rows or max(rows) < 2:
        raise MeasurementError("ngspice log: no transient analysis finished")


def _header_field(header, name, path):
    match = re.search(rf"^{re.escape(name)}:\s*(.*)$", header, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"{path}: raw header has no '{name}' line")
    return match.group(1).strip()


def _header_count(header, name, path):
    text = _header_field(header, name, path)
    if not text.isdigit():
        raise MeasurementError(f"{path}: raw header '{name}' is not a count: {text!r}")
    return int(text)


def _variable_names(header, count, path):
    block = re.search(r"^Variables:\s*\n(.*)\Z", header, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise MeasurementError(f"{path}: raw header has no variable list")
    names = []
    for line in block.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append(fields[1].lower())
    if len(names) != count:
        raise MeasurementError(f"{path}: raw header lists {len(names)} variables, expected {count}")
    if names[0] != "time":
        raise MeasurementError(f"{path}: first variable is {names[0]!r}, not time (not a transient)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: raw header repeats a variable name")
    return names


def _binary_rows(body, points, count, path):
    row_bytes = 8 * count
    complete, partial = divmod(len(body), row_bytes)
    if complete < points or (complete == points and partial):
        raise MeasurementError(
            f"{path}: truncated raw file, {complete} whole points and {partial} extra bytes, "
            f"header says {points} points")
    if len(body) > points * row_bytes:
        raise MeasurementError(f"{path}: {len(body) - points * row_bytes} bytes after the last point")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def _ascii_rows(body, points, count, path):
    tokens = body.decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: raw values hold {len(tokens)} numbers, header says {points} points "
            f"of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable raw value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: raw point indices are out of sequence")
    return table[:, 1:]


def read_raw(path, stop_time=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file not found: {path}")
    content = path.read_bytes()

    marker = re.search(rb"^(Binary|Values):[ \t]*\r?\n", content, re.MULTILINE | re.IGNORECASE)
    if marker is None:
        raise MeasurementError(f"{path}: raw file has no Binary or Values section")
    header = content[:marker.start()].decode("latin-1")
    body = content[marker.end():]

    flags = _header_field(header, "Flags", path).lower().split()
    if "real" not in flags:
        raise MeasurementError(f"{path}: raw data is not real (flags {' '.join(flags)})")
    count = _header_count(header, "No. Variables", path)
    points = _header_count(header, "No. Points", path)
    if count < 2 or points < 2:
        raise MeasurementError(f"{path}: raw file holds {points} points of {count} variables")
    names = _variable_names(header, count, path)

    if marker.group(1).lower() == b"binary":
        rows = _binary_rows(body, points, count, path)
    else:
        rows = _ascii_rows(body, points, count, path)

    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: raw data holds a value that is not finite")
    vectors = {name: rows[:, column].copy() for column, name in enumerate(names)}

    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    if stop_time is not None and time[-1] < stop_time * (1 - 1e-9):
        raise MeasurementError(f"{path}: transient ends at {time[-1]:.6g} s, before {stop_time:.6g} s")
    return vectors
