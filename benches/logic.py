"""Logic bench of pdd_ctrl in Icarus: failures of both testbenches and the reset test's unknown bits."""

import argparse
import os
import re
import sys
from pathlib import Path

from icarus import IcarusError, run_icarus

CTRL = "rtl/pdd_ctrl.sv"
MODEL = ["model/pdd_model_pair.sv", "model/pdh_model.sv", "model/shaper.sv"]
CHECK = "tests/rtl/vth_recovery_check.sv"

# name, top, sources
BENCHES = [
    ("directed", "pdd_ctrl_tb", ["tests/rtl/pdd_ctrl_tb.sv", CHECK, CTRL]),
    ("cells", "pdd_logic_tb", ["tests/rtl/pdd_logic_tb.sv", CHECK, CTRL, *MODEL]),
]
RESET = ("reset", "pdd_reset_tb", ["tests/rtl/pdd_reset_tb.sv", CTRL])

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWNS = re.compile(r"^reset_unknowns (\d+) in (\d+) samples$", re.MULTILINE)


class LogicError(Exception):
    """A testbench that did not run to its summary."""


def summary(name, pattern, output):
    found = pattern.findall(output)
    if len(found) != 1:
        raise LogicError(f"{name}: no summary line in its output\n{output[-2000:]}")
    return [int(value) for value in found[0]]


def failures(name, top, sources, folder):
    status, output = run_icarus(name, top, sources, folder)
    passed, failed = summary(name, SUMMARY, output)
    if (status != 0) != (failed != 0):
        raise LogicError(f"{name}: exit status {status} with {failed} failures\n{output[-2000:]}")
    if passed == 0:
        raise LogicError(f"{name}: no check passed")
    print(f"{name}: {passed} passed, {failed} failed", file=sys.stderr)
    return failed


def unknowns(name, top, sources, folder):
    status, output = run_icarus(name, top, sources, folder)
    count, samples = summary(name, UNKNOWNS, output)
    if status != 0 or samples == 0:
        raise LogicError(f"{name}: exit status {status} after {samples} samples\n{output[-2000:]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic.py", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()

    try:
        failed = sum(failures(*bench, folder) for bench in BENCHES)
        unknown = unknowns(*RESET, folder)
    except (IcarusError, LogicError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failed}")
    print(f"reset_unknowns = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
