"""Poisson record of pdd_ctrl with two model cells, scored in arrival order.

The record runs in Verilator by default; --simulator icarus runs the same sources in Icarus.
--netlist runs the flow's final netlist of pdd_ctrl in its place, in Icarus, and --vcd keeps
the controller's switching for the flow's power report.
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

# The kit's functional cell models, with one unit of delay on every register so that a
# register behind a later clock buffer cannot take the new value of one clocked earlier.
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
NETLIST_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]


class RecordError(Exception):
    """A record that cannot be built, run or scored."""


def netlist_sources(netlist):
    """The record's sources with a gate-level pdd_ctrl and the kit's cell models."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise RecordError(f"{netlist}: no such file")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [models / name for name in CELL_MODELS]
    for cell in cells:
        if not cell.is_file():
            raise RecordError(f"{cell}: no such file")
    return [source for source in SOURCES if source != "rtl/pdd_ctrl.sv"] + [netlist, *cells]


def run_record(folder, fit=None, pulses=10000, spell_ms=100.0, simulator="verilator",
               netlist=None, vcd=None):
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
    if (netlist or vcd) and simulator != "icarus":
        raise RecordError("a netlist or a VCD needs --simulator icarus")

    sources, top, options = SOURCES, "record_tb", {}
    if netlist:
        sources = netlist_sources(netlist)
        options["defines"] = NETLIST_DEFINES
    if vcd:
        vcd = Path(vcd).resolve()
        vcd.unlink(missing_ok=True)
        sources = sources + ["model/record_vcd.sv"]
        top = ["record_tb", "record_vcd"]
        plusargs.append(f"+vcd={vcd}")

    log = folder / "record.log"
    errors = folder / "record_errors.csv"
    log.unlink(missing_ok=True)
    errors.unlink(missing_ok=True)
    try:
        status, output = SIMULATORS[simulator]("record", top, sources, folder, plusargs, **options)
        if status != 0:
            raise RecordError(f"the record stopped with status {status}\n{output[-2000:]}")
        if not log.is_file():
            raise RecordError(f"the record wrote no {log}\n{output[-2000:]}")
        if vcd and not vcd.is_file():
            raise RecordError(f"the record wrote no {vcd}")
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
    parser.add_argument("--netlist", help="gate-level pdd_ctrl in place of the RTL (Icarus)")
    parser.add_argument("--vcd", help="VCD of the controller's nets to write (Icarus)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "build/record"
    try:
        figures = run_record(folder, args.fit, args.pulses, args.spell_ms, args.simulator,
                             args.netlist, args.vcd)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
