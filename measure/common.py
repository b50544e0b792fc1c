"""Shared readers for bench output files."""
import math
import os
import sys


class MeasureError(Exception):
    """Raised when a bench output is missing, garbled or out of range."""


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def read_cpu_time(folder):
    path = os.path.join(folder, "cpu_time.txt")
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise MeasureError(f"no CPU time: {error}") from error
    try:
        seconds = float(text)
    except ValueError as error:
        raise MeasureError(f"garbled CPU time in {path}: {text!r}") from error
    if seconds < 0:
        raise MeasureError(f"negative CPU time in {path}: {text}")
    return seconds


def parse_row(path, number, line, count):
    """The floats of one table line, or an empty list for a blank line."""
    fields = line.split()
    if not fields:
        return []
    if len(fields) != count:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}:{number}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: value not finite")
    return values


def read_columns(path, columns):
    """Read a whitespace table of floats with a fixed column count (ngspice wrdata)."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"missing data file: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            values = parse_row(path, number, line, columns)
            if values:
                rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_table(path, names):
    """Read an ngspice wrdata table whose header line must list exactly names."""
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"missing data file: {error}") from error
    with handle:
        header = handle.readline().split()
        if header != names:
            raise MeasureError(f"{path}: unexpected columns {header}")
        columns = [[] for _ in names]
        for number, line in enumerate(handle, 2):
            values = parse_row(path, number, line, len(names))
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: no data")
    return dict(zip(names, columns))


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"time {moment:.4g} s is outside the data")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (moment - times[low]) / span


def crossings(times, values, level=0.0, hysteresis=0.0):
    """Interpolated crossings of level, as (time, +1 rising or -1 falling).

    With a hysteresis, a crossing counts only once the signal has left the band of that half
    width on the other side, and its time is the last crossing of level before that.
    """
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    found = []
    side = None
    if values and abs(values[0] - level) > hysteresis:
        side = 1 if values[0] > level else -1
    last = None
    for index in range(1, len(times)):
        before = values[index - 1] - level
        after = values[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            last = times[index - 1] + fraction * (times[index] - times[index - 1])
            if hysteresis <= 0:
                found.append((last, 1 if after >= 0 else -1))
        if hysteresis > 0 and abs(after) > hysteresis:
            now = 1 if after > 0 else -1
            if side is not None and now != side:
                found.append((last, now))
            side = now
    return found


def read_figures(path):
    """Read 'name = value' lines written by a deck; every non-blank line must parse."""
    figures = {}
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"missing figure file: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: no '=' in {line.strip()!r}")
            try:
                number_value = float(value)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if not math.isfinite(number_value):
                raise MeasureError(f"{path}:{number}: value not finite")
            figures[name.strip()] = number_value
    return figures


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run(compute):
    """Call compute(folder) and turn any MeasureError into a failing exit."""
    folder = run_folder()
    try:
        compute(folder)
        emit("cpu_time_s", read_cpu_time(folder), 4)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0
