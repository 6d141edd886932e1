"""Peak error and misses on overlapping pulse pairs, from the pair bench."""

import sys

import numpy as np

from measure import MeasureError, add_sample_option, add_tolerance_option, command_parser, run_command
from measure.peak import match_reads, pulse_row
from measure.waveform import sample_reads, true_peaks

COLUMNS = ["src", "out", "os"]
FIELDS = ["pulse", "peak_ns", "truth_v", "read_ns", "read_v", "error_mv", "miss"]


def measure_pair(wave, sample_delay=440e-9, tolerance=4e-3, vdd=None):
    time = wave["time"]
    peak_times, peak_values = true_peaks(time, wave["src"])
    if not peak_times.size:
        raise MeasureError("src has no pulse")

    reads = sample_reads(time, wave["out"], wave["os"], sample_delay, vdd)
    errors, matched = match_reads(peak_values, reads)
    extra = reads[len(peak_times):]

    rows = []
    for index, read in enumerate(matched):
        row = pulse_row(index, peak_times, peak_values, read, errors[index])
        row["miss"] = int(read is None or abs(errors[index]) > tolerance)
        rows.append(row)
    for edge, value in extra:
        rows.append({"read_ns": edge * 1e9, "read_v": value, "miss": 1})

    figures = {
        "error_mv": float(np.abs(errors).max() * 1e3),
        "misses": sum(row["miss"] for row in rows),
    }
    return figures, rows


def main(argv=None):
    parser = command_parser("pair", "Peak error and misses on pulse pairs.")
    add_sample_option(parser)
    add_tolerance_option(parser, 4.0, "largest error of a read that counts")

    def measure(wave, args):
        return measure_pair(wave, args.sample_ns * 1e-9, args.tolerance_mv * 1e-3, args.vdd)

    return run_command("pair", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
