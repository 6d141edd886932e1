"""Poisson record of pdd_ctrl with two model cells, scored in arrival order.

The record runs in Verilator by default; --simulator icarus runs the same sources in Icarus.
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from icarus import IcarusError, run_icarus  # noqa: E402
from verilator import VerilatorError, run_verilator  # noqa: E402
from measure import MeasureError, write_table  # noqa: E402
from measure.record import FIELDS, parse_record, score_record  # noqa: E402

SOURCES = [
    "model/record_tb.sv", "model/pdd_model_pair.sv", "model/daq_grid.sv", "model/pdh_model.sv",
    "model/shaper.sv", "rtl/pdd_ctrl.sv",
]
SIMULATORS = {"verilator": run_verilator, "icarus": run_icarus}


class RecordError(Exception):
    """A record that cannot be built, run or scored."""


def run_record(folder, fit=None, pulses=10000, spell_ms=100.0, simulator="verilator"):
    """Run the record in folder and score it.

    Writes record.log and record_errors.csv there and returns the figures.
    """
    started = time.monotonic()
    folder = Path(folder).resolve()
    plusargs = ["+record=record.log", f"+pulses={pulses}", f"+spell_ms={spell_ms}"]
    if fit:
        fit = Path(fit).resolve()
        if not fit.is_file():
            raise RecordError(f"{fit}: no such file")
        plusargs.append(f"+pdh_fit={fit}")
    if simulator not in SIMULATORS:
        raise RecordError(f"unknown simulator {simulator}")

    log = folder / "record.log"
    errors = folder / "record_errors.csv"
    log.unlink(missing_ok=True)
    errors.unlink(missing_ok=True)
    try:
        status, output = SIMULATORS[simulator]("record", "record_tb", SOURCES, folder, plusargs)
        if status != 0:
            raise RecordError(f"the record stopped with status {status}\n{output[-2000:]}")
        if not log.is_file():
            raise RecordError(f"the record wrote no {log}\n{output[-2000:]}")
        pulse_rows, reads = parse_record(log.read_text(), str(log))
        figures, rows = score_record(pulse_rows, reads)
    except (IcarusError, VerilatorError, MeasureError) as error:
        raise RecordError(str(error)) from None
    if figures["record_pulses"] != pulses:
        raise RecordError(f"the record held {figures['record_pulses']} pulses of {pulses}")
    write_table(errors, rows, FIELDS)
    figures["record_seconds"] = time.monotonic() - started
    return figures


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/record.py", description=__doc__)
    parser.add_argument("--fit", help="model parameters, passed on as +pdh_fit (default: built-in)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/record)")
    parser.add_argument("--pulses", type=int, default=10000, help="pulses (default: %(default)s)")
    parser.add_argument(
        "--spell-ms", type=float, default=100.0,
        help="quiet spell with leakage at 100 mV/ms, in ms (default: %(default)s)",
    )
    parser.add_argument("--simulator", choices=sorted(SIMULATORS), default="verilator",
                        help="simulator (default: %(default)s)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "build/record"
    try:
        figures = run_record(folder, args.fit, args.pulses, args.spell_ms, args.simulator)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
