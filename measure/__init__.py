"""Circuit figures measured from the waveforms that the benches write, one command per bench."""

import argparse
import csv
import os
import sys
import traceback
import warnings
from pathlib import Path

# The measurements need no linear algebra, and OpenBLAS would otherwise start a
# thread per core on import while other runs share the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from measure.waveform import MeasureError, read_waveform  # noqa: E402

__all__ = ["MeasureError", "add_sample_option", "add_tolerance_option", "command_parser", "run_command"]


def command_parser(bench, description):
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{bench}", description=description)
    parser.add_argument(
        "--dir", help="run folder holding the waveform (default: $SIGNOFF_DIR)"
    )
    parser.add_argument(
        "--file", default=f"{bench}.dat", help="waveform file name (default: %(default)s)"
    )
    parser.add_argument(
        "--vdd", type=float, help="logic high level in V (default: each logic column's maximum)"
    )
    return parser


def add_sample_option(parser):
    parser.add_argument(
        "--sample-ns", type=float, default=440.0,
        help="delay from the os edge to the ADC sample (default: %(default)s)",
    )


def add_tolerance_option(parser, default, meaning):
    parser.add_argument(
        "--tolerance-mv", type=float, default=default, help=f"{meaning} (default: %(default)s)"
    )


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6f}"
    return str(value)


def write_table(path, rows, fields, comment=None):
    with open(path, "w", newline="") as stream:
        if comment:
            stream.write(f"# {comment}\n")
        writer = csv.writer(stream)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([_cell(row.get(field)) for field in fields])


def _figure(value):
    if isinstance(value, int):
        return str(value)
    # adding 0.0 turns -0.0 into 0.0
    return f"{value + 0.0:.4f}"


def run_command(bench, parser, columns, measure, fields, argv=None):
    """Read the bench's waveform, measure it, write the per-pulse table and print figures.

    measure(wave, args) returns (figures, rows). Returns the exit status.
    """
    args = parser.parse_args(argv)
    name = f"measure.{bench}"
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        path = Path(folder) / args.file

        # A numpy warning would print its source line among the figures, so it stops the run.
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            wave = read_waveform(path, columns)
            figures, rows = measure(wave, args)

        write_table(path.with_suffix(".csv"), rows, fields)
        for key, value in figures.items():
            print(f"{key} = {_figure(value)}")
        return 0

    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
    except Exception:
        # signoff takes every "name = number" line of the output for a figure, so the
        # traceback's source lines are printed without that pattern.
        print(f"{name}: internal error", file=sys.stderr)
        print(traceback.format_exc().replace(" = ", "="), file=sys.stderr, end="")
    return 1
