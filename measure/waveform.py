"""Waveform files written by ngspice's wrdata, and the edges, peaks and reads found in them."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot be read, or a figure that cannot be measured from it."""


def vector_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, columns):
    """Return a dict of arrays keyed by vector name, with the scale under "time"."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header of vector names (the deck needs set wr_vecnames)")
    names = [vector_name(name) for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, not time")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: column {', '.join(duplicates)} appears twice")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(
            f"{path}: no column {', '.join(missing)} (columns are {', '.join(names[1:])})"
        )

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}"
            )
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number = next(number for number, fields in rows if not all(map(_is_number, fields)))
        raise MeasureError(f"{path}: line {number} is not numeric") from None
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {rows[bad[0]][0]} holds a value that is not finite")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} data rows")

    # ngspice can print two equal times around a breakpoint, so only a step back is refused
    backward = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backward.size:
        raise MeasureError(f"{path}: time runs backwards at line {rows[backward[0] + 1][0]}")

    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def logic_edges(time, values, vdd=None):
    """Rising and falling edges of a 0 to vdd logic signal, timed at vdd/2."""
    if vdd is None:
        vdd = float(values.max())
        # A column that never got near a logic high was never asserted, and halving
        # its small maximum would turn noise into edges.
        if vdd < 0.5:
            return np.empty(0), np.empty(0)
    level = vdd / 2
    return crossings(time, values, level, True), crossings(time, values, level, False)


def _vertex(times, values):
    # Parabola through three samples, in ns about the middle one. The middle sample is
    # strictly the highest, so the vertex lies between the outer two.
    x0, x2 = (times[0] - times[1]) * 1e9, (times[2] - times[1]) * 1e9
    y0, y1, y2 = values
    if x0 >= 0 or x2 <= 0:
        return times[1], y1
    left = (y1 - y0) / -x0
    right = (y2 - y1) / x2
    curvature = (right - left) / (x2 - x0)
    x = x0 / 2 - left / (2 * curvature)
    peak = y0 + left * (x - x0) + curvature * (x - x0) * x
    return times[1] + x * 1e-9, peak


def true_peaks(time, source, min_rise=0.050, spacing=200e-9):
    """Times and values of the local maxima of the source waveform, in time order."""
    baseline = source[0]

    # Runs of equal values are collapsed first, because at numdgt=7 a slow slope can
    # print the same value twice and look like a maximum.
    changes = np.r_[True, np.diff(source) != 0]
    times, values = time[changes], source[changes]
    middle = values[1:-1]
    index = 1 + np.flatnonzero(
        (middle > values[:-2]) & (middle > values[2:]) & (middle - baseline >= min_rise)
    )

    # spacing, largest first
    kept = []
    for candidate in sorted(index, key=lambda i: -values[i]):
        if all(abs(times[candidate] - times[other]) >= spacing for other in kept):
            kept.append(candidate)
    kept.sort()

    refined = [_vertex(times[i - 1 : i + 2], values[i - 1 : i + 2]) for i in kept]
    return np.array([t for t, _ in refined]), np.array([v for _, v in refined])


def pair_flags(rises, captures, window=100e-9):
    """Pair each rise of the peak flag with the first capture that follows it within the
    window and is not yet paired. Returns the rises and the captures left without a partner.
    """
    events = sorted([(edge, 0) for edge in rises] + [(edge, 1) for edge in captures])
    waiting, unclaimed, unflagged = [], [], []
    for edge, kind in events:
        if kind == 0:
            waiting.append(edge)
            continue
        while waiting and edge - waiting[0] > window:
            unclaimed.append(waiting.pop(0))
        if waiting:
            waiting.pop(0)
        else:
            unflagged.append(edge)
    unclaimed += waiting
    return np.array(sorted(unclaimed)), np.array(unflagged)


def captures_of(time, gate, reset, vdd=None, delay=5e-9):
    """Falling edges of a cell's gate switch with its reset switch still open just after:
    the turn to READ. A gate that opens as the reset closes is an arm given up, no capture."""
    falls = logic_edges(time, gate, vdd)[1]
    level = (vdd if vdd is not None else max(float(gate.max()), float(reset.max()))) / 2
    return falls[np.interp(falls + delay, time, reset) < level]


def flag_captures(time, flag, gates, resets, window=100e-9, vdd=None):
    """Rises of the peak flag and captures (as by captures_of, of each gate with its reset),
    paired as by pair_flags. Returns the rises, the captures, and those left without a
    partner."""
    if len(gates) != len(resets):
        raise MeasureError(f"{len(gates)} gate columns for {len(resets)} reset columns")
    rises, _ = logic_edges(time, flag, vdd)
    captures = np.sort(np.concatenate(
        [captures_of(time, gate, reset, vdd) for gate, reset in zip(gates, resets)]
    ))
    late = rises[rises + window > time[-1]]
    if late.size:
        raise MeasureError(
            f"the record ends at {time[-1] * 1e9:.1f} ns, within {window * 1e9:.0f} ns of "
            f"the pk_fnd rise at {late[0] * 1e9:.1f} ns"
        )
    return (rises, captures, *pair_flags(rises, captures, window))


def sample_reads(time, out, select, sample_delay, vdd=None):
    """Edge times and read values of every rising edge of the output select."""
    rising, falling = logic_edges(time, select, vdd)
    reads = []
    for edge in rising:
        sample = edge + sample_delay
        if sample > time[-1]:
            raise MeasureError(
                f"the record ends at {time[-1] * 1e9:.1f} ns, before the sample point of "
                f"the read at {edge * 1e9:.1f} ns"
            )
        later = falling[falling > edge]
        if later.size and later[0] < sample:
            raise MeasureError(
                f"os of the read at {edge * 1e9:.1f} ns falls at {later[0] * 1e9:.1f} ns, "
                f"before its sample point"
            )
        reads.append((edge, float(np.interp(sample, time, out))))
    return reads


def window_mean(time, values, start, end):
    inside = (time > start) & (time < end)
    times = np.r_[start, time[inside], end]
    samples = np.r_[np.interp(start, time, values), values[inside], np.interp(end, time, values)]
    return float(np.trapezoid(samples, times) / (end - start))

