"""Build a testbench with Verilator 5 (--binary --timing) and run it in a run folder."""

import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MEMORY_LIMIT = 4 << 30

# Testbench habits that Verilator's lint flags and the model relies on: the ADC input keeps
# its last value (LATCH), the source's alarm is a delayed assignment in its initial block
# (INITIALDLY), and every wait is computed at run time (ZERODLY).
WAIVED = ["-Wno-LATCH", "-Wno-INITIALDLY", "-Wno-ZERODLY"]

# One translation unit for the whole testbench: it needs no precompiled headers and builds in
# about two thirds of the CPU time of Verilator's file-by-file build.
SERIAL_BUILD = ["-MAKEFLAGS", "VM_PARALLEL_BUILDS=0"]


def _limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


class VerilatorError(Exception):
    """A testbench that cannot be built or run."""


def run_verilator(name, top, sources, folder, plusargs=(), timeout=1800, jobs=2):
    """Build top from sources (relative to the project's root) and run it in folder.

    Returns the simulation's exit status and its output, which is also kept in NAME.out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / f"{name}.obj"
    binary = objects / f"V{top}"
    binary.unlink(missing_ok=True)
    try:
        build = subprocess.run(
            ["verilator", "--binary", "--timing", "-j", str(jobs), *SERIAL_BUILD, *WAIVED,
             "--top-module", top, "-Mdir", str(objects)]
            + [str(ROOT / source) for source in sources],
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise VerilatorError(f"{name}: verilator is not installed") from None
    except subprocess.TimeoutExpired:
        raise VerilatorError(f"{name}: the build did not end after {timeout} s") from None
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not binary.is_file():
        raise VerilatorError(f"{name}: verilator failed\n{build.stdout[-2000:]}{build.stderr[-2000:]}")

    # the precompiled headers and objects take about 150 MB a run folder
    for pattern in ("*.gch", "*.o", "*.a"):
        for stale in objects.glob(pattern):
            stale.unlink()

    try:
        run = subprocess.run(
            [str(binary), *plusargs],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
            preexec_fn=_limit_memory,
        )
    except subprocess.TimeoutExpired:
        raise VerilatorError(f"{name}: no end after {timeout} s") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.out").write_text(output)
    return run.returncode, output
