"""Pulses read out in arrival order, from the whole-circuit bench."""

import argparse
import sys

from measure import MeasureError, add_sample_option, add_tolerance_option, command_parser, run_command
from measure.waveform import flag_captures, sample_reads, true_peaks

COLUMNS = ["src", "out", "os", "wg0", "wg1", "rs0", "rs1", "pk_fnd"]
FIELDS = ["pulse", "peak_ns", "truth_v", "read_ns", "read_v", "error_mv", "status", "event_ns"]


def match_in_order(peak_times, bounds, reads, piled=()):
    """Match reads to the pulses that find a free cell, in arrival order.

    bounds[index] holds the lowest and highest read that may stand for pulse index, or None
    for a pulse that finds both cells full. A read goes to the first pulse after the last
    match that peaked before it and whose bounds hold it, an unpiled pulse before a piled
    one, since a piled pulse's bounds are wide. Returns the read matched to each pulse (or
    None) and the reads that match no pulse.
    """
    expected = [index for index, bound in enumerate(bounds) if bound is not None]
    matched = dict.fromkeys(range(len(peak_times)))
    spurious = []
    position = 0
    for edge, value in reads:
        fits = []
        for candidate in range(position, len(expected)):
            pulse = expected[candidate]
            if peak_times[pulse] >= edge:
                break
            low, high = bounds[pulse]
            if low <= value <= high:
                fits.append(candidate)
        exact = [candidate for candidate in fits if expected[candidate] not in piled]
        if not fits:
            spurious.append((edge, value))
            continue
        choice = (exact or fits)[0]
        matched[expected[choice]] = (edge, value)
        position = choice + 1
    return matched, spurious


def read_bounds(peak_values, baseline, lost=(), piled=(), tolerance=4e-3):
    """Reads that may stand for each pulse: its truth within tolerance, or for a piled pulse
    anything from the baseline to the top of its pile; None for a pulse lost by design.
    Consecutive piled pulses form one pile."""
    bounds = []
    for index, truth in enumerate(peak_values):
        if index in lost:
            bounds.append(None)
        elif index in piled:
            first = last = index
            while first - 1 in piled:
                first -= 1
            while last + 1 in piled:
                last += 1
            bounds.append((baseline, max(peak_values[first : last + 1]) + tolerance))
        else:
            bounds.append((truth - tolerance, truth + tolerance))
    return bounds


def measure_top(wave, lost=(), sample_delay=440e-9, tolerance=4e-3, vdd=None, piled=()):
    time = wave["time"]
    peak_times, peak_values = true_peaks(time, wave["src"])
    if not peak_times.size:
        raise MeasureError("src has no pulse")
    for option, indices in (("--lost", lost), ("--piled", piled)):
        beyond = [index for index in indices if not 0 <= index < len(peak_times)]
        if beyond:
            raise MeasureError(
                f"{option} names pulse {beyond[0]}, the record has {len(peak_times)} pulses"
            )
    both = sorted(set(lost) & set(piled))
    if both:
        raise MeasureError(f"pulse {both[0]} is named by both --lost and --piled")

    reads = sample_reads(time, wave["out"], wave["os"], sample_delay, vdd)
    bounds = read_bounds(peak_values, float(wave["src"][0]), lost, piled, tolerance)
    matched, spurious = match_in_order(peak_times, bounds, reads, piled)

    rows = []
    for index, read in matched.items():
        row = {"pulse": index, "peak_ns": peak_times[index] * 1e9, "truth_v": peak_values[index]}
        if read is not None and index in piled:
            row.update(read_ns=read[0] * 1e9, read_v=read[1], status="piled, read")
        elif read is not None:
            row.update(
                read_ns=read[0] * 1e9,
                read_v=read[1],
                error_mv=(read[1] - peak_values[index]) * 1e3,
                status="read",
            )
        elif index in piled:
            row["status"] = "piled, lost"
        else:
            row["status"] = "lost" if index in lost else "missed"
        rows.append(row)
    for edge, value in spurious:
        rows.append({"read_ns": edge * 1e9, "read_v": value, "status": "spurious"})

    flags, captures, unclaimed, unflagged = flag_captures(
        time, wave["pk_fnd"], (wave["wg0"], wave["wg1"]), (wave["rs0"], wave["rs1"]), vdd=vdd
    )
    for edge in unclaimed:
        rows.append({"event_ns": edge * 1e9, "status": "pk_fnd rise without capture"})
    for edge in unflagged:
        rows.append({"event_ns": edge * 1e9, "status": "capture without pk_fnd rise"})

    errors = [abs(row["error_mv"]) for row in rows if row["status"] == "read"]
    figures = {
        "misses": sum(row["status"] not in ("read", "lost", "piled, read", "piled, lost") for row in rows),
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

    parser.add_argument(
        "--piled", type=pulse_list, default=[],
        help="0-based indices of piled pulses, which may be lost or read anywhere from the "
        "baseline to the top of their pile and are not judged (e.g. 0,1)",
    )

    def measure(wave, args):
        return measure_top(
            wave, args.lost, args.sample_ns * 1e-9, args.tolerance_mv * 1e-3, args.vdd, args.piled
        )

    return run_command("top", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
