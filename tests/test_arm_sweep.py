"""Log parsing and scoring of the arm-window sweep (benches/arm_sweep.py)."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

_spec = importlib.util.spec_from_file_location("arm_sweep", ROOT / "benches" / "arm_sweep.py")
arm_sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(arm_sweep)

LOG = """pair 1300.000 0.200000
flag 2026.628
capture 2085.000 0
flag 3324.782
capture 3365.000 1
read 3485.000 0 1.300760
read 4485.000 1 1.306413
pulse 0 2000.000 1.300000
pulse 1 3300.000 1.305653
end 6000.000
"""


def score(text):
    return arm_sweep.score_pair(*arm_sweep.parse_pair_log(text, "pair.log"))


def test_both_reads_within_tolerance():
    rows = score(LOG)
    assert [row["pulse"] for row in rows] == [0, 1]
    assert [row["error_mv"] for row in rows] == pytest.approx([0.76, 0.76], abs=1e-6)
    assert [row["miss"] for row in rows] == [0, 0]
    assert rows[0]["run_misses"] == 0


def test_a_second_pulse_never_read_is_a_miss():
    text = LOG.replace("flag 3324.782\n", "").replace("capture 3365.000 1\n", "")
    rows = score(text.replace("read 4485.000 1 1.306413\n", ""))
    assert rows[1]["read_v"] is None and rows[1]["miss"] == 1
    assert rows[0]["run_misses"] == 1


def test_a_read_outside_tolerance_is_a_miss():
    rows = score(LOG.replace("1.306413", "1.310000"))
    assert rows[1]["error_mv"] == pytest.approx(4.347, abs=1e-6)
    assert rows[1]["miss"] == 1


@pytest.mark.parametrize("line, event", [
    ("flag 5000.000\n", "pk_fnd rise without capture"),
    ("capture 5000.000 0\n", "capture without pk_fnd rise"),
    ("read 5485.000 0 0.400000\n", "extra read"),
])
def test_unpartnered_events_are_misses(line, event):
    rows = score(LOG.replace("pulse 0", line + "pulse 0"))
    assert rows[-1]["event"] == event and rows[-1]["miss"] == 1
    assert rows[0]["run_misses"] == 1


def test_a_late_capture_is_two_misses():
    rows = score(LOG.replace("capture 3365.000 1", "capture 3430.000 1"))
    assert [row["event"] for row in rows[2:]] == [
        "pk_fnd rise without capture", "capture without pk_fnd rise",
    ]


@pytest.mark.parametrize("text, message", [
    (LOG.replace("end 6000.000\n", ""), "no end line"),
    (LOG.replace("pulse 1 3300.000 1.305653\n", ""), "not 0 and 1"),
    (LOG.replace("read 3485.000 0 1.300760", "read 3485.000 0 x"), "line 6 is not understood"),
    (LOG + "garbage\n", "is not understood"),
])
def test_broken_logs_are_refused(text, message):
    with pytest.raises(arm_sweep.SweepError, match=message):
        arm_sweep.parse_pair_log(text, "pair.log")


def test_a_transistor_run_without_its_table_is_refused(tmp_path):
    (tmp_path / "post.log").write_text("measure.pair: src has no pulse\n")
    with pytest.raises(arm_sweep.SweepError, match="src has no pulse"):
        arm_sweep.transistor_run(tmp_path)


def test_a_missing_transistor_run_is_a_failed_row(tmp_path):
    rows, failed = arm_sweep.transistor_rows(tmp_path, ["tt"], "spacing", ["1300n"], {})
    assert rows == [{
        "sweep": "spacing", "simulator": "transistors", "corner": "tt", "spacing_ns": 1300.0, "baseline_v": 0.2,
        "event": "run failed", "miss": 1, "run_misses": 1,
    }]
    assert len(failed) == 1 and "no post.log" in failed[0]


def test_the_point_shared_by_both_sweeps_is_shown_once_in_each_table():
    rows = []
    for sweep in ("spacing", "baseline"):
        base = {"sweep": sweep, "simulator": "transistors", "corner": "tt", "spacing_ns": 1500.0, "baseline_v": 0.2}
        rows += [base | row for row in score(LOG)]
    text = arm_sweep.markdown(rows, ["tt"], "a generator", "a run")
    assert text.count("| +0.76 / +0.76 |") == 2
    assert "| 1.50 us | +0.76 / +0.76 |" in text and "| 0.20 V | +0.76 / +0.76 |" in text
