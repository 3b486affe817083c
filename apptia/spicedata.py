"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import re
from pathlib import Path

import numpy as np

from apptia.measure import MeasureError


class SpiceDataError(MeasureError):
    """A wrdata file that is missing, empty or malformed."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(header, path):
    """Split the header into the scale name and (vector name, column count) pairs."""
    names = header.split()
    if all(_is_number(name) for name in names):
        raise SpiceDataError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(names) < 2:
        raise SpiceDataError(f"{path}: header holds {len(names)} name(s), a scale and a vector needed")

    vectors = []
    for name in names[1:]:
        if vectors and vectors[-1][0] == name:
            if vectors[-1][1] == 2:
                raise SpiceDataError(f"{path}: vector {name} spans more than two columns")
            vectors[-1] = (name, 2)
        else:
            if any(name == seen for seen, _ in vectors) or name == names[0]:
                raise SpiceDataError(f"{path}: vector {name} appears twice, apart")
            vectors.append((name, 1))
    return names[0], vectors


def _row(line, number, width, path):
    fields = line.split()
    if len(fields) != width:
        raise SpiceDataError(f"{path}, line {number}: {len(fields)} values, the header names {width}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SpiceDataError(f"{path}, line {number}: cannot read a number in '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise SpiceDataError(f"{path}, line {number}: NaN or infinite value in '{line.strip()}'")
    return values


def read(path, scale=None, vectors=()):
    """Return (scale values, {vector name: values}) from a wrdata file.

    A vector written as two columns under one name is returned complex. When scale or
    vectors are given, the file must hold a scale of that name and every vector named.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: no such file") from None
    except OSError as error:
        raise SpiceDataError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpiceDataError(f"{path}: not a text file") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")
    scale_name, columns = _columns(lines[0][1], path)
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: header only, no data rows")

    # Data rows
    width = 1 + sum(count for _, count in columns)
    table = np.array([_row(line, number, width, path) for number, line in lines[1:]])

    # Scale
    scale_values = table[:, 0]
    steps = np.diff(scale_values)
    if np.any(steps < 0):
        row = lines[1 + int(np.argmax(steps < 0)) + 1][0]
        raise SpiceDataError(f"{path}, line {row}: {scale_name} steps backward")
    if scale is not None and scale_name != scale:
        raise SpiceDataError(f"{path}: scale is {scale_name}, expected {scale}")

    # Vectors
    data = {}
    column = 1
    for name, count in columns:
        if count == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column].copy()
        column += count

    missing = [name for name in vectors if name not in data]
    if missing:
        raise SpiceDataError(f"{path}: no vector {', '.join(missing)} "
                             f"(the file holds {', '.join(data) or 'none'})")
    return scale_values, data


_TOTAL = re.compile(r"^onoise_total_n\.(?P<path>\S+)\.n(?:sg13_lv_[np]mos|r1) = (?P<value>\S+)$")


def read_noise_totals(path):
    """Per-device integrated output noise from `print all` of ngspice's noise2 plot.

    Returns {device path: V rms} for MOS (PSP) and rppd (r3_cmc) devices; the lines
    of their partial sources and of other devices are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _TOTAL.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise SpiceDataError(f"{path}:{number}: garbled number {match['value']!r}") from None
        if not math.isfinite(value):
            raise SpiceDataError(f"{path}:{number}: {match['value']} is not finite")
        totals[match["path"]] = value
    if not totals:
        raise SpiceDataError(f"{path}: no device noise totals")
    return totals
