"""Summary parsing of benches/logic.py, and refusals of the record and Verilator runners."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

_spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

import verilator  # noqa: E402


def test_summary_of_a_testbench():
    output = "FAIL at 10.0 ns: order\n131 passed, 2 failed\n"
    assert logic.summary("directed", logic.SUMMARY, output) == [131, 2]


def test_reset_summary():
    output = "reset_unknowns 3 in 420 samples\n"
    assert logic.summary("reset", logic.UNKNOWNS, output) == [3, 420]


@pytest.mark.parametrize("output", [
    "",
    "testbench timed out\n",
    "131 passed, 2 failed\n131 passed, 2 failed\n",
    "131 passed,  failed\n",
    "reset_unknowns 3 in 420 samples\n",
])
def test_missing_or_garbled_summary_fails(output):
    with pytest.raises(logic.LogicError):
        logic.summary("directed", logic.SUMMARY, output)


def test_record_refuses_a_missing_fit(tmp_path):
    result = subprocess.run(
        [sys.executable, "benches/record.py", "--fit", str(tmp_path / "none.txt"),
         "--dir", str(tmp_path / "run")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("options, message", [
    (["--netlist", "flow_final.v"], "needs --simulator icarus"),
    (["--vcd", "pdd_ctrl.vcd"], "needs --simulator icarus"),
    (["--simulator", "icarus", "--netlist", "none.v"], "no such file"),
])
def test_record_refuses_a_netlist_it_cannot_run(tmp_path, options, message):
    options = [str(tmp_path / option) if option.endswith((".v", ".vcd")) else option
               for option in options]
    result = subprocess.run(
        [sys.executable, "benches/record.py", *options, "--dir", str(tmp_path / "run")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_verilator_refuses_a_source_that_does_not_build(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial begin\n    x = ;\n  end\nendmodule\n")
    with pytest.raises(verilator.VerilatorError):
        verilator.run_verilator("broken", "broken", [source], tmp_path / "run")
    assert (tmp_path / "run" / "broken.build.log").is_file()
