"""Loop gain by Tian's method over a sweep of input levels, and the table it leaves."""

import re
from pathlib import Path

import numpy as np

from measure.raw import read

LEVEL_TOLERANCE = 1e-6


class LoopError(Exception):
    """The sweep data do not give a trustworthy loop gain."""


def tian(voltage_inn, voltage_probe, current_inn, current_probe):
    """Loop gain of a loop cut at one node by a 0 V probe.

    Two copies run side by side. In the first the probe carries the ac voltage,
    in the second a 1 A ac current is injected at its far side. Each probe runs
    from inn (+) to out (-), so ngspice's probe current is the current from inn
    to out, the opposite of the current in Tian's formula.
    """
    v1, i1 = np.asarray(voltage_inn), -np.asarray(voltage_probe)
    v2, i2 = np.asarray(current_inn), -np.asarray(current_probe)
    return 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2) - 1


def decibels(gain):
    magnitude = np.abs(np.asarray(gain))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise LoopError("a loop gain is zero or not finite")
    return 20 * np.log10(magnitude)


def read_sweep(path, levels, level_vector, loops):
    """Loop gain of each loop at each level, from a raw file of op and ac plots in turn.

    loops maps a name to the four vectors that tian() takes, in its order. Every
    op plot must hold the level that it was run at, so a plot that went missing
    can't shift the gains onto the wrong levels.
    """
    plots = read(path)
    if len(plots) != 2 * len(levels):
        raise LoopError(f"{path} holds {len(plots)} plots, expected {2 * len(levels)} "
                        f"(an op and an ac plot for each of {len(levels)} levels)")

    gains = {name: np.empty(len(levels), dtype=complex) for name in loops}
    frequency = None
    for index, level in enumerate(levels):
        point, response = plots[2 * index], plots[2 * index + 1]
        if point.complex or point.points != 1:
            raise LoopError(f"plot {2 * index} of {path} is not an operating point")
        found = point[level_vector][0]
        if abs(found - level) > LEVEL_TOLERANCE:
            raise LoopError(f"operating point {index} of {path} is at {found:.6g} V, expected {level:.6g} V")

        if not response.complex or response.points != 1:
            raise LoopError(f"plot {2 * index + 1} of {path} is not a single-point ac analysis")
        at = response["frequency"][0].real
        if frequency is None:
            frequency = at
        if at <= 0 or at != frequency:
            raise LoopError(f"ac plot {index} of {path} is at {at:.6g} Hz, expected {frequency:.6g} Hz")

        for name, vectors in loops.items():
            gains[name][index] = tian(*(response[vector][0] for vector in vectors))
    return gains


def index_of(levels, level):
    """Position of a level that the sweep must hold."""
    distance = np.abs(np.asarray(levels) - level)
    index = int(np.argmin(distance))
    if distance[index] > LEVEL_TOLERANCE:
        raise LoopError(f"the sweep holds no point at {level:.6g} V")
    return index


def least(levels, values, start, stop):
    """Least value and its level over a closed range of levels."""
    levels, values = np.asarray(levels), np.asarray(values)
    inside = (levels >= start - LEVEL_TOLERANCE) & (levels <= stop + LEVEL_TOLERANCE)
    if not inside.any():
        raise LoopError(f"the sweep holds no point from {start:.6g} V to {stop:.6g} V")
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return values[index], levels[index]


def edges(levels, values, limit, centre):
    """Levels below and above the centre where the value first falls under the limit.

    Each edge is interpolated between the last point that holds and the first that
    doesn't. An edge is None where the value holds to the end of the sweep, and
    both are None where the centre itself is below the limit.
    """
    levels, values = np.asarray(levels), np.asarray(values)
    start = index_of(levels, centre)
    if values[start] < limit:
        return None, None

    def walk(indices):
        previous = start
        for index in indices:
            if values[index] < limit:
                share = (values[previous] - limit) / (values[previous] - values[index])
                return float(levels[previous] + share * (levels[index] - levels[previous]))
            previous = index
        return None

    return walk(range(start - 1, -1, -1)), walk(range(start + 1, len(levels)))


def write_table(path, notes, columns):
    """A CSV with its run described in leading '# key = value' lines."""
    names = list(columns)
    length = {len(values) for values in columns.values()}
    if len(length) != 1:
        raise LoopError("the columns differ in length")
    lines = [f"# {key} = {value}" for key, value in notes.items()]
    lines.append(",".join(names))
    for row in zip(*columns.values()):
        lines.append(",".join(f"{value:.6f}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, names):
    """The notes and the named columns of a table that write_table wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None

    notes, rows, header = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            found = re.fullmatch(r"#\s*(\w+)\s*=\s*(.+?)\s*", line)
            if not found or header is not None:
                raise LoopError(f"{path} line {number} is not a note before the header: {line!r}")
            notes[found[1]] = found[2]
        elif header is None:
            header = line.split(",")
        else:
            words = line.split(",")
            if len(words) != len(header):
                raise LoopError(f"{path} line {number} has {len(words)} fields, expected {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise LoopError(f"{path} line {number} does not parse: {line!r}") from None

    if header is None or not rows:
        raise LoopError(f"{path} holds no table")
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopError(f"{path} lacks the columns {', '.join(missing)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path} holds a value that is not finite")
    return notes, {name: table[:, header.index(name)] for name in names}

