"""Misses and errors of the model's Poisson record, from the log that model/record_tb.sv writes."""

import math

from measure.waveform import MeasureError

BASELINE = 0.2
PILE_NS = 1500.0
TOLERANCE = 4e-3

FIELDS = [
    "pulse", "peak_ns", "amplitude_v", "truth_v", "unpiled", "armed",
    "read_ns", "addr", "read_v", "error_mv", "status",
]

# fields of each line after its keyword, with their types
LINES = {
    "record": (int, int, float),
    "spell": (float, float),
    "pulse": (int, float, float, float, int),
    "read": (float, int, float, str),
    "none": (float,),
    "end": (int, int, int),
}


def parse_record(text, name="record log"):
    """Return the pulses (in index order) and the reads (in time order) of a record log."""
    header = end = None
    pulses = {}
    reads = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword, values = fields[0], fields[1:]
        types = LINES.get(keyword)
        if types is None or len(values) != len(types):
            raise MeasureError(f"{name}: line {number} is not understood: {line.strip()}")
        try:
            values = [kind(value) for kind, value in zip(types, values)]
        except ValueError:
            raise MeasureError(f"{name}: line {number} is not numeric: {line.strip()}") from None
        if any(isinstance(value, float) and not math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: line {number} holds a value that is not finite")

        if keyword == "record":
            header = values
        elif keyword == "pulse":
            index, peak, amplitude, truth, armed = values
            if index in pulses:
                raise MeasureError(f"{name}: pulse {index} appears twice")
            if not 0 <= armed <= 3:
                raise MeasureError(f"{name}: line {number} has an armed mask of {armed}")
            pulses[index] = {
                "pulse": index, "peak_ns": peak, "amplitude_v": amplitude,
                "truth_v": truth, "armed": armed,
            }
        elif keyword == "read":
            time, addr, value, select = values
            if addr not in (0, 1) or select not in ("01", "10", "00", "11"):
                raise MeasureError(f"{name}: line {number} has a bad address or output select")
            reads.append({"read_ns": time, "addr": addr, "read_v": value, "select": select})
        elif keyword == "none":
            reads.append({"read_ns": values[0], "addr": None, "read_v": None, "select": "00"})
        elif keyword == "end":
            end = values

    if header is None:
        raise MeasureError(f"{name}: no record line")
    if end is None:
        raise MeasureError(f"{name}: no end line, the simulation did not finish")
    count = header[0]
    if end[0] != count or sorted(pulses) != list(range(count)):
        raise MeasureError(f"{name}: {len(pulses)} pulse lines for a record of {count} pulses")
    if end[1] != len(reads):
        raise MeasureError(f"{name}: {len(reads)} read lines, the bench counted {end[1]}")

    pulses = [pulses[index] for index in range(count)]
    peaks = [pulse["peak_ns"] for pulse in pulses]
    if any(later < earlier for earlier, later in zip(peaks, peaks[1:])):
        raise MeasureError(f"{name}: pulses are not in time order")
    times = [read["read_ns"] for read in reads]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{name}: reads are not in time order")
    return pulses, reads


def unpiled(peaks, window=PILE_NS):
    """True for each peak with no other peak within the window, peaks in time order."""
    flags = []
    for index, peak in enumerate(peaks):
        before = index > 0 and peak - peaks[index - 1] < window
        after = index + 1 < len(peaks) and peaks[index + 1] - peak < window
        flags.append(not (before or after))
    return flags


def pile_tops(pulses):
    """Highest truth of the pile each pulse belongs to (its own truth when unpiled)."""
    tops = [pulse["truth_v"] for pulse in pulses]
    start = 0
    for index in range(1, len(pulses) + 1):
        joined = index < len(pulses) and (
            pulses[index]["peak_ns"] - pulses[index - 1]["peak_ns"] < PILE_NS
        )
        if not joined:
            top = max(tops[start:index])
            for member in range(start, index):
                tops[member] = top
            start = index
    return tops


def score_record(pulses, reads, tolerance=TOLERANCE):
    """Match the reads to the pulses that found an armed cell, by arrival order and address.

    The FIFO hands held peaks out in arrival order, so a read stands for the capture held by
    the cell that it names, and the pending captures before that one were never read. Every
    read of an unpiled pulse counts in the largest error and the rms, and one more than
    tolerance off or from the wrong cell is a miss, as is an unpiled pulse that is not read.
    A piled pulse is not judged, so a read between the baseline and the top of its pile may
    stand for it, and one that found no armed cell is lost. Returns the figures and one row
    per pulse, plus one per read that stands for no pulse.
    """
    flags = unpiled([pulse["peak_ns"] for pulse in pulses])
    tops = pile_tops(pulses)
    expected = [index for index, pulse in enumerate(pulses) if pulse["armed"]]
    rows = [dict(pulse, unpiled=int(flags[index])) for index, pulse in enumerate(pulses)]
    for row in rows:
        if row["unpiled"]:
            row["status"] = "missed"
        else:
            row["status"] = "piled" if row["armed"] else "lost"

    spurious = []
    position = 0
    for read in reads:
        if read["read_v"] is None:
            spurious.append(dict(read, status="empty"))
            continue

        # captures that this read may stand for
        end = position
        while end < len(expected) and pulses[expected[end]]["peak_ns"] < read["read_ns"]:
            end += 1
        if end == position:
            spurious.append(dict(read, status="spurious"))
            continue

        # A cell holds one capture until it is read, so an earlier capture of the same cell
        # that is still pending was never held and is skipped. Pulses of one pile caught by
        # the same cell share its read, which goes to the first of them.
        same = [
            candidate for candidate in range(position, end)
            if pulses[expected[candidate]]["armed"] >> read["addr"] & 1
        ]
        if same:
            choice = same[-1]
            while (
                choice - 1 in same
                and pulses[expected[choice]]["peak_ns"] - pulses[expected[choice - 1]]["peak_ns"]
                < PILE_NS
            ):
                choice -= 1
        else:
            # a read of a cell that holds nothing takes the oldest capture's turn
            choice = position

        index = expected[choice]
        position = choice + 1
        row = rows[index]
        row.update(read_ns=read["read_ns"], addr=read["addr"], read_v=read["read_v"])
        # A pulse that met both cells armed (one parked beside the other) may be held by either.
        select = {"01": 0, "10": 1}.get(read["select"])
        right_cell = bool(row["armed"] >> read["addr"] & 1) and read["addr"] == select
        if not flags[index]:
            fits = BASELINE <= read["read_v"] <= tops[index] + tolerance
            row["status"] = "piled, read" if fits and right_cell else "piled, misread"
            continue
        row["error_mv"] = (read["read_v"] - row["truth_v"]) * 1e3
        if not right_cell:
            row["status"] = "wrong cell"
        else:
            row["status"] = "read" if abs(row["error_mv"]) <= tolerance * 1e3 else "misread"

    errors = [row["error_mv"] for row in rows if "error_mv" in row]
    if not errors:
        raise MeasureError("no unpiled pulse was read")
    figures = {
        "record_misses": sum(
            row["status"] in ("missed", "misread", "wrong cell", "piled, misread") for row in rows
        )
        + len(spurious),
        "record_max_error_mv": max(abs(error) for error in errors),
        "record_rms_error_mv": math.sqrt(sum(error * error for error in errors) / len(errors)),
        "record_lost": sum(row["status"] == "lost" for row in rows),
        "record_pulses": len(pulses),
    }
    return figures, rows + spurious
