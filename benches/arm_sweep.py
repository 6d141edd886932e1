"""Arm-window sweep: pairs of 1.3 V pulses against spacing and baseline, on transistors and on the model."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from icarus import IcarusError, run_icarus  # noqa: E402
from measure import write_table  # noqa: E402
from measure.waveform import pair_flags  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "model/pair_tb.sv", "model/pdd_model_pair.sv", "model/daq_grid.sv", "model/pdh_model.sv",
    "model/shaper.sv", "rtl/pdd_ctrl.sv",
]
TOLERANCE_MV = 4.0
WINDOW_NS = 100.0
FIELDS = [
    "sweep", "simulator", "corner", "spacing_ns", "baseline_v", "pulse", "truth_v", "read_v",
    "error_mv", "miss", "event", "run_misses",
]
FOLDER = re.compile(r"(?P<corner>.+)_(?P<name>spacing|baseline)_(?P<value>[^_]+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class SweepError(Exception):
    """A run that is missing, failed, or cannot be read."""


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.strip())
    if not match:
        raise SweepError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def number_list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


# transistor runs, one folder per corner and point under spec/arm of each signoff sim

def transistor_run(folder):
    """Rows of one run's table as written by measure.pair."""
    table = folder / "arm_sweep.csv"
    if not table.is_file():
        log = folder / "post.log"
        why = log.read_text().strip().splitlines()[-1:] if log.is_file() else ["no post.log"]
        raise SweepError(f"{folder}: no arm_sweep.csv ({' '.join(why)})")
    with open(table) as stream:
        return list(csv.DictReader(stream))


def transistor_rows(folder, corners, name, values, fixed):
    rows, failed = [], []
    for corner in corners:
        for text in values:
            point = {"spacing": 1.5e-6, "baseline": 0.2} | fixed
            point[name] = spice_number(text)
            run = folder / "spec" / "arm" / f"{corner}_{name}_{text}"
            base = {
                "sweep": name, "simulator": "transistors", "corner": corner,
                "spacing_ns": round(point["spacing"] * 1e9, 3), "baseline_v": round(point["baseline"], 6),
            }
            try:
                table = transistor_run(run)
            except SweepError as error:
                failed.append(str(error))
                rows.append(base | {"event": "run failed", "miss": 1, "run_misses": 1})
                continue
            misses = sum(int(row["miss"]) for row in table)
            for row in table:
                rows.append(base | {
                    "pulse": row["pulse"], "truth_v": row["truth_v"], "read_v": row["read_v"],
                    "error_mv": row["error_mv"], "miss": int(row["miss"]),
                    "event": row["event"] or ("extra read" if not row["pulse"] else ""),
                    "run_misses": misses,
                })
    return rows, failed


# model runs in Icarus at tt, built-in fit

def parse_pair_log(text, where):
    """Truths, reads, pk_fnd rises and captures of one run of model/pair_tb.sv."""
    truths, reads, flags, captures = {}, [], [], []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "pulse":
                truths[int(words[1])] = float(words[3])
            elif words[0] == "read":
                reads.append(float(words[3]))
            elif words[0] == "none":
                reads.append(None)
            elif words[0] == "flag":
                flags.append(float(words[1]))
            elif words[0] == "capture":
                captures.append(float(words[1]))
            elif words[0] == "end":
                ended = True
            elif words[0] != "pair":
                raise ValueError
        except (ValueError, IndexError):
            raise SweepError(f"{where}: line {number} is not understood: {line}") from None
    if not ended:
        raise SweepError(f"{where}: the run has no end line")
    if sorted(truths) != [0, 1]:
        raise SweepError(f"{where}: the run names pulses {sorted(truths)}, not 0 and 1")
    return [truths[0], truths[1]], reads, flags, captures


def score_pair(truths, reads, flags, captures):
    """Rows of one pair: each pulse against the read of its rank, extra reads, and pk_fnd
    rises or captures without their partner."""
    rows = []
    for index, truth in enumerate(truths):
        value = reads[index] if index < len(reads) else None
        error = None if value is None else (value - truth) * 1e3
        miss = int(error is None or abs(error) > TOLERANCE_MV)
        rows.append({"pulse": index, "truth_v": truth, "read_v": value, "error_mv": error, "miss": miss})
    for value in reads[len(truths):]:
        rows.append({"read_v": value, "miss": 1, "event": "extra read"})
    unclaimed, unflagged = pair_flags(flags, captures, WINDOW_NS)
    rows += [{"miss": 1, "event": "pk_fnd rise without capture"} for _ in unclaimed]
    rows += [{"miss": 1, "event": "capture without pk_fnd rise"} for _ in unflagged]
    misses = sum(row["miss"] for row in rows)
    for row in rows:
        row["run_misses"] = misses
    return rows


def model_run(folder, spacing_ns, baseline):
    name = f"spacing_{spacing_ns:g}"
    folder = Path(folder).resolve()
    plusargs = ["+log=pair.log", f"+spacing_ns={spacing_ns}", f"+baseline={baseline}"]
    status, output = run_icarus("pair", "pair_tb", SOURCES, folder / name, plusargs, timeout=600)
    log = folder / name / "pair.log"
    if status != 0 or not log.is_file():
        raise SweepError(f"{folder / name}: the run stopped with status {status}\n{output[-1000:]}")
    base = {"sweep": "spacing", "simulator": "model", "corner": "tt", "spacing_ns": spacing_ns,
            "baseline_v": baseline}
    return [base | row for row in score_pair(*parse_pair_log(log.read_text(), str(log)))]


def model_rows(folder, spacings, baseline, jobs):
    rows, failed = [], []

    def one(spacing):
        try:
            return model_run(folder, spacing, baseline), None
        except (SweepError, IcarusError) as error:
            return [], str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for spacing, (found, error) in zip(spacings, pool.map(one, spacings)):
            if error:
                failed.append(error)
                rows.append({"sweep": "spacing", "simulator": "model", "corner": "tt", "spacing_ns": spacing,
                             "baseline_v": baseline, "event": "run failed", "miss": 1, "run_misses": 1})
            rows += found
    return rows, failed


# table and plot

def runs_of(rows):
    """Rows grouped by run, in the order first seen."""
    runs = {}
    for row in rows:
        key = (row["simulator"], row["corner"], float(row["spacing_ns"]), float(row["baseline_v"]), row["sweep"])
        runs.setdefault(key, []).append(row)
    return runs


def run_text(rows):
    if any(row.get("event") == "run failed" for row in rows):
        return "run failed"
    errors = []
    for row in rows:
        if row.get("pulse") in (None, ""):
            continue
        error = row.get("error_mv")
        errors.append("none" if error in (None, "") else f"{float(error):+.2f}")
    text = " / ".join(errors)
    if rows[0]["run_misses"]:
        events = sorted({row["event"] for row in rows if row.get("event")})
        text = f"**miss** {text}" + (f" ({', '.join(events)})" if events else "")
    return text


def transistor_table(runs, corners, sweep, title):
    """Lines of one transistor sweep's table, a row a point and a column a corner."""
    index = 2 if sweep == "spacing" else 3
    lines = [
        f"{title} (transistors, extracted pdh, schematic bias):",
        "",
        f"| {sweep} | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    points = sorted({key[index] for key in runs if key[0] == "transistors" and key[4] == sweep})
    for point in points:
        texts = []
        for corner in corners:
            key = next((key for key in runs if key[:2] == ("transistors", corner) and key[4] == sweep
                        and key[index] == point), None)
            texts.append(run_text(runs[key]) if key else "")
        label = f"{point / 1e3:.2f} us" if sweep == "spacing" else f"{point:.2f} V"
        lines.append(f"| {label} | " + " | ".join(texts) + " |")
    return lines + [""]


def markdown(rows, corners, generator, run_name):
    runs = runs_of(rows)
    lines = [
        f"<!-- written by {generator} from {run_name}; edit the script, not the table -->",
        "",
        "Errors of the first and second read in mV, each against the true peak of the summed "
        "waveform. A run marked miss read a pulse outside 4 mV or not at all, made an extra "
        "read, or had a pk_fnd rise or a capture without its partner within 100 ns.",
        "",
    ]
    lines += transistor_table(runs, corners, "spacing", "Spacing swept at a 0.2 V baseline")
    lines += transistor_table(runs, corners, "baseline", "Baseline swept at 1.5 us spacing")
    lines += [
        "Spacing swept at a 0.2 V baseline (model with its built-in tt fit, Icarus):",
        "",
        "| spacing | tt |",
        "|---|---|",
    ]
    for key in sorted(key for key in runs if key[0] == "model"):
        lines.append(f"| {key[2] / 1e3:.2f} us | {run_text(runs[key])} |")
    return "\n".join(lines) + "\n"


def read_points(found, pulse):
    """(error in mV or None, miss) of one pulse's read in a run's rows; a failed run has None."""
    for row in found:
        if str(row.get("pulse")) == str(pulse):
            error = row.get("error_mv")
            return (None if error in (None, "") else float(error)), int(row.get("miss") or 0)
    return None, 1


def plot(path, rows, corners, run_name):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    limit = 2 * TOLERANCE_MV
    fig, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100, sharey=True)
    colours = dict(zip(corners, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    runs = runs_of(rows)
    markers = {0: "o", 1: "v"}

    # transistor reads, open where the read counts as a miss, a cross at the top where off scale
    for axes, sweep, index, scale in ((left, "spacing", 2, 1e-3), (right, "baseline", 3, 1.0)):
        for key, found in runs.items():
            if key[0] != "transistors" or key[4] != sweep:
                continue
            colour = colours.get(key[1], "grey")
            x = key[index] * scale
            for pulse in (0, 1):
                error, missed = read_points(found, pulse)
                if error is None or abs(error) > limit:
                    axes.plot(x, limit * 0.93, "x", color=colour, markersize=8, markeredgewidth=1.5)
                    continue
                axes.plot(x, error, markers[pulse], color=colour, markersize=4,
                          markerfacecolor="none" if missed else colour)

    # model reads as lines
    model = sorted((key[2], found) for key, found in runs.items() if key[0] == "model")
    for pulse, style in ((0, "-"), (1, "--")):
        points = [(spacing * 1e-3, read_points(found, pulse)[0]) for spacing, found in model]
        points = [(x, error) for x, error in points if error is not None and abs(error) <= limit]
        if points:
            left.plot(*zip(*points), style, color="black", linewidth=1)

    handles = [plt.Line2D([], [], marker="o", linestyle="", color=colours[c], label=c) for c in corners]
    handles += [
        plt.Line2D([], [], marker="o", linestyle="", color="grey", label="first read"),
        plt.Line2D([], [], marker="v", linestyle="", color="grey", label="second read"),
        plt.Line2D([], [], marker="x", linestyle="", color="grey", label="not read or off scale"),
        plt.Line2D([], [], linestyle="-", color="black", label="model tt, first read"),
        plt.Line2D([], [], linestyle="--", color="black", label="model tt, second read"),
    ]
    for axes in (left, right):
        axes.axhspan(-TOLERANCE_MV, TOLERANCE_MV, color="0.92", zorder=0)
        axes.set_ylim(-limit, limit)
        axes.grid(True, linewidth=0.3)
    left.set_xlabel("spacing (us), baseline 0.2 V")
    right.set_xlabel("baseline (V), spacing 1.5 us")
    left.set_ylabel("read error (mV)")
    right.legend(handles=handles, fontsize=6, loc="lower left", ncol=2)
    fig.suptitle(f"Two 1.3 V pulses, extracted pdh and model ({run_name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/arm_sweep.py", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the two signoff sim runs (spacing/, baseline/)")
    parser.add_argument("--corners", type=number_list, required=True)
    parser.add_argument("--spacings", type=number_list, required=True, help="transistor spacings as given to --at")
    parser.add_argument("--baselines", type=number_list, required=True, help="transistor baselines as given to --at")
    parser.add_argument("--model-spacings", required=True, help="model spacings in ns, FIRST:LAST:STEP")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--run-name", default="a local run", help="words naming the run in the table and plot")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    first, last, step = (float(item) for item in args.model_spacings.split(":"))
    model_spacings = [float(value) for value in np.round(np.arange(first, last + step / 2, step), 6)]

    rows, failed = transistor_rows(runs / "spacing", args.corners, "spacing", args.spacings, {})
    found, lost = transistor_rows(runs / "baseline", args.corners, "baseline", args.baselines, {})
    rows += found
    failed += lost
    found, lost = model_rows(runs / "model", model_spacings, 0.2, args.jobs)
    rows += found
    failed += lost

    generator = "benches/arm_sweep.py (make arm-sweep)"
    write_table(args.csv, rows, FIELDS, f"written by {generator}; edit the script, not the table")
    Path(args.table).write_text(markdown(rows, args.corners, generator, args.run_name))
    plot(args.plot, rows, args.corners, args.run_name)

    for error in failed:
        print(f"arm_sweep: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
