"""Peak error at read and walk of the comparator edge, from the peak bench."""

import sys

import numpy as np

from measure import MeasureError, add_sample_option, command_parser, run_command
from measure.waveform import logic_edges, sample_reads, true_peaks

COLUMNS = ["src", "pk", "out", "os"]
FIELDS = ["pulse", "peak_ns", "truth_v", "read_ns", "read_v", "error_mv", "pk_ns", "delay_ns"]


def match_reads(peak_values, reads):
    """Pair the k-th read with the k-th true peak; a peak that is never read counts as 0 V."""
    errors, matched = [], []
    for index, truth in enumerate(peak_values):
        if index < len(reads):
            matched.append(reads[index])
            errors.append(reads[index][1] - truth)
        else:
            matched.append(None)
            errors.append(-truth)
    return np.array(errors), matched


def pulse_row(index, peak_times, peak_values, read, error):
    """One pulse of the per-pulse table; read is (edge, value) or None."""
    return {
        "pulse": index,
        "peak_ns": peak_times[index] * 1e9,
        "truth_v": peak_values[index],
        "read_ns": None if read is None else read[0] * 1e9,
        "read_v": None if read is None else read[1],
        "error_mv": error * 1e3,
    }


def comparator_delays(time, pk, peak_times, vdd=None):
    """Delay from each true peak to the pk edge that marks it, and that edge's time."""
    rising, falling = logic_edges(time, pk, vdd)
    threshold = (vdd if vdd is not None else pk.max()) / 2
    edges = []
    for index, peak in enumerate(peak_times):
        before = falling[falling < peak]
        if before.size:
            start = before[-1]
        elif pk[0] < threshold:
            start = time[0]
        else:
            raise MeasureError(f"pk never falls before pulse {index} at {peak * 1e9:.1f} ns")
        after = rising[rising > start]
        if not after.size:
            raise MeasureError(f"pulse {index} at {peak * 1e9:.1f} ns has no rising edge of pk")
        if edges and after[0] == edges[-1]:
            raise MeasureError(
                f"pulses {index - 1} and {index} share the pk edge at {after[0] * 1e9:.1f} ns"
            )
        edges.append(after[0])
    edges = np.array(edges)
    return edges - peak_times, edges


def measure_peak(wave, sample_delay=440e-9, vdd=None):
    time = wave["time"]
    peak_times, peak_values = true_peaks(time, wave["src"])
    if not peak_times.size:
        raise MeasureError("src has no pulse")

    reads = sample_reads(time, wave["out"], wave["os"], sample_delay, vdd)
    if len(reads) > len(peak_times):
        raise MeasureError(
            f"{len(reads)} reads for {len(peak_times)} pulses, the read at "
            f"{reads[len(peak_times)][0] * 1e9:.1f} ns has no pulse"
        )
    errors, matched = match_reads(peak_values, reads)
    delays, pk_edges = comparator_delays(time, wave["pk"], peak_times, vdd)

    rows = []
    for index, read in enumerate(matched):
        row = pulse_row(index, peak_times, peak_values, read, errors[index])
        row.update(pk_ns=pk_edges[index] * 1e9, delay_ns=delays[index] * 1e9)
        rows.append(row)
    figures = {
        "error_mv": float(np.abs(errors).max() * 1e3),
        "walk_ns": float((delays.max() - delays.min()) * 1e9),
    }
    return figures, rows


def main(argv=None):
    parser = command_parser("peak", "Largest peak error at read and walk of pk.")
    add_sample_option(parser)

    def measure(wave, args):
        return measure_peak(wave, args.sample_ns * 1e-9, args.vdd)

    return run_command("peak", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
