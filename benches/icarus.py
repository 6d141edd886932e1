"""Build and run an Icarus testbench in a run folder."""

import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A simulation that grows past this stops with an allocation error instead of taking the
# machine's memory from every other run.
MEMORY_LIMIT = 4 << 30


def _limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT, MEMORY_LIMIT))


class IcarusError(Exception):
    """A testbench that cannot be built or run."""


def run_icarus(name, top, sources, folder, plusargs=(), timeout=1800, defines=()):
    """Compile sources (relative to the project's root) and run top in folder.

    top is one module or a list of them; defines are passed on as -D.
    Returns the simulation's exit status and its output, which is also kept in NAME.out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    tops = [top] if isinstance(top, str) else list(top)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
        + [flag for module in tops for flag in ("-s", module)]
        + [f"-D{define}" for define in defines]
        + [str(ROOT / source) for source in sources],
        capture_output=True, text=True,
    )
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise IcarusError(f"{name}: iverilog failed\n{build.stdout}{build.stderr}")

    try:
        run = subprocess.run(
            ["vvp", "-n", str(image), *plusargs],
            cwd=folder, capture_output=True, text=True, timeout=timeout,
            preexec_fn=_limit_memory,
        )
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{name}: no end after {timeout} s") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.out").write_text(output)
    return run.returncode, output
