"""Pulses read out in arrival order, from the whole-circuit bench."""

import argparse
import sys

from measure import MeasureError, add_sample_option, add_tolerance_option, command_parser, run_command
from measure.waveform import flag_captures, sample_reads, true_peaks

COLUMNS = ["src", "out", "os", "wg0", "wg1", "pk_fnd"]
FIELDS = ["pulse", "peak_ns", "truth_v", "read_ns", "read_v", "error_mv", "status", "event_ns"]


def match_in_order(peak_times, peak_values, reads, lost=(), tolerance=4e-3):
    """Match reads to the pulses that find a free cell, in arrival order.

    Returns the read matched to each pulse (or None) and the reads that match no pulse.
    """
    expected = [index for index in range(len(peak_times)) if index not in lost]
    matched = dict.fromkeys(range(len(peak_times)))
    spurious = []
    position = 0
    for edge, value in reads:
        choice = None
        for candidate in range(position, len(expected)):
            pulse = expected[candidate]
            if peak_times[pulse] >= edge:
                break
            if abs(value - peak_values[pulse]) <= tolerance:
                choice = candidate
                break
        if choice is None:
            spurious.append((edge, value))
        else:
            matched[expected[choice]] = (edge, value)
            position = choice + 1
    return matched, spurious


def measure_top(wave, lost=(), sample_delay=440e-9, tolerance=4e-3, vdd=None):
    time = wave["time"]
    peak_times, peak_values = true_peaks(time, wave["src"])
    if not peak_times.size:
        raise MeasureError("src has no pulse")
    beyond = [index for index in lost if not 0 <= index < len(peak_times)]
    if beyond:
        raise MeasureError(
            f"--lost names pulse {beyond[0]}, the record has {len(peak_times)} pulses"
        )

    reads = sample_reads(time, wave["out"], wave["os"], sample_delay, vdd)
    matched, spurious = match_in_order(peak_times, peak_values, reads, lost, tolerance)

    rows = []
    for index, read in matched.items():
        row = {"pulse": index, "peak_ns": peak_times[index] * 1e9, "truth_v": peak_values[index]}
        if read is not None:
            row.update(
                read_ns=read[0] * 1e9,
                read_v=read[1],
                error_mv=(read[1] - peak_values[index]) * 1e3,
                status="read",
            )
        else:
            row["status"] = "lost" if index in lost else "missed"
        rows.append(row)
    for edge, value in spurious:
        rows.append({"read_ns": edge * 1e9, "read_v": value, "status": "spurious"})

    flags, captures, unclaimed, unflagged = flag_captures(
        time, wave["pk_fnd"], (wave["wg0"], wave["wg1"]), vdd=vdd
    )
    for edge in unclaimed:
        rows.append({"event_ns": edge * 1e9, "status": "pk_fnd rise without capture"})
    for edge in unflagged:
        rows.append({"event_ns": edge * 1e9, "status": "capture without pk_fnd rise"})

    errors = [abs(row["error_mv"]) for row in rows if row["status"] == "read"]
    figures = {
        "misses": sum(row["status"] not in ("read", "lost") for row in rows),
        "pulses": len(peak_times),
        "pk_fnd_rises": int(flags.size),
        "captures": int(captures.size),
        "max_error_mv": float(max(errors, default=0.0)),
    }
    return figures, rows


def pulse_list(text):
    try:
        return sorted({int(item) for item in text.split(",") if item.strip()})
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of pulse indices: {text}") from None


def main(argv=None):
    parser = command_parser("top", "Pulses read out in arrival order within tolerance.")
    parser.add_argument(
        "--lost", type=pulse_list, default=[],
        help="0-based indices of the pulses that arrive with both cells full (e.g. 3,7)",
    )
    add_sample_option(parser)
    add_tolerance_option(parser, 4.0, "largest error of a read that counts")

    def measure(wave, args):
        return measure_top(
            wave, args.lost, args.sample_ns * 1e-9, args.tolerance_mv * 1e-3, args.vdd
        )

    return run_command("top", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
