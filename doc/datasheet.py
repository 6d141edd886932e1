"""Datasheet curves and its table of rows, from the run folders of a signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ss_hot": "tab:orange",
           "ff_cold": "tab:purple"}


class PlotError(Exception):
    pass


def find_run(specs, bench, corner):
    """The nominal run folder of a bench at a corner, from the first spec folder that has it."""
    for spec in specs:
        folder = spec / bench / corner
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner} under {', '.join(map(str, specs))}")


def sample_runs(specs, bench, corner):
    for spec in specs:
        folders = sorted((spec / bench).glob(f"{corner}_sample_*"))
        if folders:
            return folders
    return []


def read_csv(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def column(rows, name, path):
    try:
        return np.array([float(row[name]) for row in rows])
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: column {name} unreadable ({error})") from None


def read_wrdata(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape} does not match its header {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, out, name):
    fig.tight_layout()
    path = out / name
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def sample_curves(specs, corner, name):
    """Peak and one column of each mismatch sample of bench peak at a corner."""
    folders = sample_runs(specs, "peak", corner)
    if not folders:
        raise PlotError(f"no mismatch sample of peak at {corner}")
    curves = []
    for folder in folders:
        path = folder / "peak.csv"
        rows = read_csv(path)
        curves.append((column(rows, "truth_v", path), column(rows, name, path)))
    return curves


def plot_samples(axes, curves, corner):
    # Every sample runs the same pulses, so the mean is taken amplitude by amplitude.
    for truth, values in curves:
        axes.plot(truth, values, color=COLOURS[corner], alpha=0.25, linewidth=0.8)
    truth = np.mean([truth for truth, _ in curves], axis=0)
    mean = np.mean([values for _, values in curves], axis=0)
    axes.plot(truth, mean, "o-", color=COLOURS[corner], label=corner)


def plot_peak(specs, out):
    fig, axes = figure("Peak error at read, 500 ns peaking", "peak (V)", "error (mV)")
    for corner in CORNERS:
        plot_samples(axes, sample_curves(specs, corner, "error_mv"), corner)
    axes.axhline(4, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(-4, color="black", linestyle="--", linewidth=0.8)
    axes.legend(fontsize=8)
    save(fig, out, "peak_error.png")


def plot_walk(specs, out):
    fig, axes = figure("Delay from true peak to pk", "peak (V)", "delay (ns)")
    for corner in CORNERS:
        plot_samples(axes, sample_curves(specs, corner, "delay_ns"), corner)
    axes.legend(fontsize=8)
    save(fig, out, "walk.png")


def plot_settle(specs, out):
    fig, axes = figure("READ settling into 3 pF, 0.3 to 1.3 V", "time after os (ns)",
                       "|pdd_out - final| (mV)")
    for corner in CORNERS:
        folder = find_run(specs, "settle", corner)
        windows = read_csv(folder / "settle.csv")
        first = windows[0]
        rise, fall, final = (float(first[key]) * scale for key, scale in
                             (("rise_ns", 1e-9), ("fall_ns", 1e-9), ("final_v", 1.0)))
        wave = read_wrdata(folder / "settle.dat")
        time, vout = wave["time"], wave["v(out)"]
        keep = (time >= rise) & (time <= fall)
        if not keep.any():
            raise PlotError(f"{folder}/settle.dat has no samples in its first window")
        deviation = np.maximum(np.abs(vout[keep] - final) * 1e3, 1e-3)
        axes.semilogy((time[keep] - rise) * 1e9, deviation, color=COLOURS[corner], label=corner)
    axes.axhline(1, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(250, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(0, 600)
    axes.legend(fontsize=8)
    save(fig, out, "settle.png")


def plot_agreement(specs, out):
    fig, axes = figure("Model against transistors on peak error", "peak (V)", "error (mV)")
    for corner in CORNERS:
        path = find_run(specs, "model", corner) / "model_agreement.csv"
        rows = read_csv(path)
        truth = column(rows, "amplitude_v", path)
        axes.plot(truth, column(rows, "transistor_error_mv", path), "o-", color=COLOURS[corner],
                  label=f"{corner} transistors")
        axes.plot(truth, column(rows, "model_error_mv", path), "x--", color=COLOURS[corner],
                  label=f"{corner} model")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out, "agreement.png")


def plot_record(specs, out):
    fig, axes = figure("Record at tt: errors of the unpiled pulses read", "error (mV)", "pulses")
    path = find_run(specs, "model", "tt") / "record_errors.csv"
    rows = [row for row in read_csv(path) if row.get("status") in ("read", "misread")]
    if not rows:
        raise PlotError(f"{path} has no pulse read")
    errors = column(rows, "error_mv", path)
    axes.hist(errors, bins=np.arange(-4, 4.01, 0.1), color=COLOURS["tt"])
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlim(-4, 4)
    save(fig, out, "record_errors.png")


# where each bench's figure comes from
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}
TRANSISTORS = "extracted pdh, schematic bias"
ROW_FILES = [Path("signoff/ullpeak.limits.toml"), Path("signoff/ullpeak.toml")]
BEGIN = "<!-- rows: written by doc/datasheet.py from the values of {run}; edit the script, not the table -->"
END = "<!-- end of rows -->"


def read_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise PlotError("no [[spec]] rows found")
    return rows


def read_values(path):
    values = {}
    for entry in read_csv(path):
        try:
            corner = entry["where"].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
        except (KeyError, IndexError, ValueError) as error:
            raise PlotError(f"{path}: unreadable line {entry} ({error})") from None
    return values


def number(value):
    return f"{value:.4g}"


def rows_table(rows, values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        unit = row.get("unit", "")
        if "max" in row:
            limit, worst = f"at most {number(row['max'])} {unit}", max
        else:
            limit, worst = f"at least {number(row['min'])} {unit}", min
        if row.get("stretch"):
            limit += " (stretch)"
        found = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if corner in found:
                cells.append(f"{number(worst(found[corner]))} {unit}".strip())
            else:
                cells.append("")
        if not found:
            cells = ["not run"] + cells[1:]
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {limit.strip()} | " + " | ".join(cells)
                     + f" | {SOURCES.get(bench, TRANSISTORS)} |")
    return "\n".join(lines)


def write_table(specs, datasheet, run=None):
    source = specs[0] / "values.csv"
    table = rows_table(read_rows(ROW_FILES), read_values(source))
    text = datasheet.read_text()
    pattern = re.compile(r"<!-- rows: .*?<!-- end of rows -->", re.S)
    if not pattern.search(text):
        raise PlotError(f"{datasheet} has no rows markers")
    block = BEGIN.format(run=run or source) + "\n" + table + "\n" + END
    datasheet.write_text(pattern.sub(lambda _: block, text))
    print(f"wrote the rows of {datasheet}")


PLOTS = {
    "peak": plot_peak,
    "walk": plot_walk,
    "settle": plot_settle,
    "agreement": plot_agreement,
    "record": plot_record,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", action="append", type=Path,
                        help="a spec folder of a signoff run; repeat to search several")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--table", action="append", type=Path, default=[],
                        help="write the table of rows between the rows markers of this file; repeatable")
    parser.add_argument("--run", help="the run that made the spec folder, named in the tables "
                        "(default: the folder's values.csv)")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args(argv)
    specs = args.spec or [Path("build/signoff/ullpeak/spec")]
    CORNERS[:] = args.corners.split(",")
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.plots:
            if name not in PLOTS:
                raise PlotError(f"no plot named {name}")
            PLOTS[name](specs, args.out)
        for target in args.table:
            write_table(specs, target, args.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
