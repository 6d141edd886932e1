"""Settling time of the READ output after each os edge, from the settle bench."""

import sys

import numpy as np

from measure import MeasureError, add_tolerance_option, command_parser, run_command
from measure.waveform import crossings, logic_edges, window_mean

COLUMNS = ["out", "os"]
FIELDS = ["window", "rise_ns", "fall_ns", "final_v", "settle_ns"]


def settling_time(time, out, start, end, final, tolerance):
    inside = (time > start) & (time < end)
    times = np.r_[start, time[inside], end]
    values = np.r_[np.interp(start, time, out), out[inside], np.interp(end, time, out)]
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return end - start

    # the band edge on the side that the last outside sample is on
    level = final + np.sign(values[last] - final) * tolerance
    step = values[last + 1] - values[last]
    crossing = times[last] + (level - values[last]) / step * (times[last + 1] - times[last])
    return crossing - start


def measure_settle(wave, tolerance=1e-3, vdd=None, final_span=20e-9, shortest=300e-9):
    time, out = wave["time"], wave["out"]
    select = wave["os"]
    rising, _ = logic_edges(time, select, vdd)
    if not rising.size:
        raise MeasureError("os never rises")

    # A window closes where os starts to fall (90 % of vdd), because out can move as
    # the output switch opens, well before os is down to half swing.
    high = vdd if vdd is not None else select.max()
    falling = crossings(time, select, 0.9 * high, rising=False)

    rows = []
    for index, start in enumerate(rising):
        later = falling[falling > start]
        end = later[0] if later.size else time[-1]
        if end - start < shortest:
            raise MeasureError(
                f"the os window at {start * 1e9:.1f} ns lasts {(end - start) * 1e9:.1f} ns, "
                f"less than {shortest * 1e9:.0f} ns"
            )
        final = window_mean(time, out, end - final_span, end)
        rows.append({
            "window": index,
            "rise_ns": start * 1e9,
            "fall_ns": end * 1e9,
            "final_v": final,
            "settle_ns": settling_time(time, out, start, end, final, tolerance) * 1e9,
        })

    figures = {"time_ns": max(row["settle_ns"] for row in rows)}
    return figures, rows


def main(argv=None):
    parser = command_parser("settle", "Longest settling time of out after an os edge.")
    add_tolerance_option(parser, 1.0, "settling band about the final value")

    def measure(wave, args):
        return measure_settle(wave, args.tolerance_mv * 1e-3, args.vdd)

    return run_command("settle", parser, COLUMNS, measure, FIELDS, argv)


if __name__ == "__main__":
    sys.exit(main())
