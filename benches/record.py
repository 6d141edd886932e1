"""Poisson record of pdd_ctrl with two model cells in Icarus, scored in arrival order."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from icarus import IcarusError, run_icarus  # noqa: E402
from measure import MeasureError, write_table  # noqa: E402
from measure.record import FIELDS, parse_record, score_record  # noqa: E402

SOURCES = ["model/record_tb.sv", "model/pdh_model.sv", "model/shaper.sv", "rtl/pdd_ctrl.sv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/record.py", description=__doc__)
    parser.add_argument("--fit", help="model parameters, passed on as +pdh_fit (default: built-in)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/record)")
    parser.add_argument("--pulses", type=int, default=10000, help="pulses (default: %(default)s)")
    parser.add_argument(
        "--spell-ms", type=float, default=100.0,
        help="quiet spell with leakage at 100 mV/ms, in ms (default: %(default)s)",
    )
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/record").resolve()
        plusargs = [
            "+record=record.log", f"+pulses={args.pulses}", f"+spell_ms={args.spell_ms}",
        ]
        if args.fit:
            fit = Path(args.fit).resolve()
            if not fit.is_file():
                raise MeasureError(f"{fit}: no such file")
            plusargs.append(f"+pdh_fit={fit}")

        log = folder / "record.log"
        log.unlink(missing_ok=True)
        status, output = run_icarus("record", "record_tb", SOURCES, folder, plusargs)
        if status != 0:
            raise MeasureError(f"the record stopped with status {status}\n{output}")
        if not log.is_file():
            raise MeasureError(f"the record wrote no {log}\n{output}")

        pulses, reads = parse_record(log.read_text(), str(log))
        figures, rows = score_record(pulses, reads)
        write_table(folder / "record_errors.csv", rows, FIELDS)

    except (IcarusError, MeasureError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    figures["record_seconds"] = time.monotonic() - started
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
