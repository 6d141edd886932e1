"""Peak error and misses on overlapping pulse pairs, from the pair bench."""

import sys

import numpy as np

from measure import MeasureError, add_sample_option, add_tolerance_option, command_parser, run_command
from measure.peak import match_reads, pulse_row
from measure.waveform import crossings, flag_captures, logic_edges, sample_reads, true_peaks

COLUMNS = ["src", "out", "os", "wg0", "wg1", "rs0", "rs1", "pk_fnd"]
FIELDS = [
    "pulse", "peak_ns", "truth_v", "read_ns", "read_v", "error_mv", "miss", "arm_margin_ns",
    "event", "event_ns",
]


def arm_margins(time, source, arms, peak_times, threshold, validation):
    """Time from the validated arm of the cell that takes each pulse to the pulse crossing vth.

    The arm is the last wg rise of either cell before the pulse's own rising crossing of
    vth, validated once the controller's first counted comparator sample after it has been
    taken. A cell that arms only after the crossing gives a negative margin, and a pulse
    with no wg rise since the previous peak gives None.
    """
    rises = crossings(time, source, threshold, True)
    margins = []
    for index, peak in enumerate(peak_times):
        previous = peak_times[index - 1] if index else time[0]
        crossing = rises[(rises > previous) & (rises < peak)]
        window = arms[(arms > previous) & (arms < peak)]
        if not crossing.size or not window.size:
            margins.append(None)
            continue
        before = window[window < crossing[-1]]
        arm = before[-1] if before.size else window[0]
        margins.append(crossing[-1] - (arm + validation))
    return margins


def measure_pair(wave, sample_delay=440e-9, tolerance=4e-3, vdd=None, threshold=0.25, validation=40e-9):
    time = wave["time"]
    peak_times, peak_values = true_peaks(time, wave["src"])
    if not peak_times.size:
        raise MeasureError("src has no pulse")
    arms = np.sort(np.concatenate([logic_edges(time, wave[gate], vdd)[0] for gate in ("wg0", "wg1")]))
    margins = arm_margins(time, wave["src"], arms, peak_times, threshold, validation)
    if all(margin is None for margin in margins):
        raise MeasureError("no pulse has a wg rise before it")

    reads = sample_reads(time, wave["out"], wave["os"], sample_delay, vdd)
    errors, matched = match_reads(peak_values, reads)
    extra = reads[len(peak_times):]

    rows = []
    for index, read in enumerate(matched):
        row = pulse_row(index, peak_times, peak_values, read, errors[index])
        row["miss"] = int(read is None or abs(errors[index]) > tolerance)
        row["arm_margin_ns"] = None if margins[index] is None else margins[index] * 1e9
        rows.append(row)
    for edge, value in extra:
        rows.append({"read_ns": edge * 1e9, "read_v": value, "miss": 1})

    flags, captures, unclaimed, unflagged = flag_captures(
        time, wave["pk_fnd"], (wave["wg0"], wave["wg1"]), (wave["rs0"], wave["rs1"]), vdd=vdd
    )
    for edge in unclaimed:
        rows.append({"event": "pk_fnd rise without capture", "event_ns": edge * 1e9, "miss": 1})
    for edge in unflagged:
        rows.append({"event": "capture without pk_fnd rise", "event_ns": edge * 1e9, "miss": 1})

    figures = {
        "error_mv": float(np.abs(errors).max() * 1e3),
        "misses": sum(row["miss"] for row in rows),
        "pk_fnd_rises": int(flags.size),
        "captures": int(captures.size),
        "arm_margin_ns": min(margin for margin in margins if margin is not None) * 1e9,
    }
    return figures, rows


def main(argv=None):
    parser = command_parser("pair", "Peak error and misses on pulse pairs.")
    add_sample_option(parser)
    add_tolerance_option(parser, 4.0, "largest error of a read that counts")
    parser.add_argument("--vth", type=float, default=0.25, help="threshold in V (default: %(default)s)")
    parser.add_argument(
        "--validation-ns", type=float, default=40.0,
        help="wg rise to the controller's first counted pk sample (default: %(default)s)",
    )

    def measure(wave, args):
        return measure_pair(
            wave, args.sample_ns * 1e-9, args.tolerance_mv * 1e-3, args.vdd,
            args.vth, args.validation_ns * 1e-9,
        )

    return run_command("pair", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
