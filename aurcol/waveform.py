"""Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""

import math
import os
from pathlib import Path


class WaveformError(Exception):
    """A waveform or sweep file that is missing, garbled or too short to measure."""


def read_columns(path, names, shortest=2):
    """The scale and each named column as lists of floats, with the scale rising through the file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no file at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path} has no {', '.join(missing)} in its header: {' '.join(lines[0])}")
    places = [0] + [header.index(name.lower()) for name in names]

    columns = [[] for _ in places]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number} has {len(words)} columns, not {len(header)}")
        try:
            row = [float(words[place]) for place in places]
        except ValueError:
            raise WaveformError(f"{path}:{number} is not numeric: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number} holds a value that is not finite")
        for column, value in zip(columns, row):
            column.append(value)

    scale = columns[0]
    if len(scale) < shortest:
        raise WaveformError(f"{path} holds {len(scale)} points, fewer than {shortest}")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])) or scale[-1] <= scale[0]:
        raise WaveformError(f"{path}: the scale does not rise")
    return scale, dict(zip(names, columns[1:]))


def value_at(times, values, when):
    """values linearly interpolated at time when, which must lie inside the record."""
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"time {when:.4g} s is outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def settle_time(times, errors, band, start, end):
    """Time from start until errors last falls back inside band within [start, end], interpolated between samples."""
    inside = [index for index, time in enumerate(times) if start < time < end]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    outside = [index for index in inside if errors[index] > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == inside[-1]:
        return end - start
    following = last + 1
    share = (errors[last] - band) / (errors[last] - errors[following])
    return times[last] + share * (times[following] - times[last]) - start


def run_folder(arguments, command):
    """The run folder given on the command line, or signoff's SIGNOFF_DIR."""
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise WaveformError(f"usage: python3 -m {command} [run folder], or with SIGNOFF_DIR set")
