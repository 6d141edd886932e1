import csv

import numpy as np
import pytest

from measure import MeasureError
from measure.pair import measure_pair
from test_measure_signals import (
    NS,
    Record,
    check_refused,
    figures,
    run_command,
    run_on_broken_inputs,
    write_wrdata,
)

NAMES = ["src", "out", "os", "wg0", "wg1", "rs0", "rs1", "pk_fnd"]
BASELINE = 0.1
PAIRS = [(1500, 1.3), (2500, 0.3), (8000, 0.3), (9000, 1.3)]


def pair_record(errors_mv, extra=()):
    """Two pairs 1 us apart, 1.3 then 0.3 V and 0.3 then 1.3 V, read with known errors."""
    record = Record(baseline=BASELINE)
    previous = 0
    for index, (peak, amplitude) in enumerate(PAIRS):
        record.pulse(peak * NS, amplitude)
        record.arm((previous + 200) * NS, (peak + 60) * NS, cell=index % 2)
        previous = peak
    truths = record.peaks()
    for (time, truth), error, delay in zip(truths, errors_mv, [2500, 3000, 2500, 3000]):
        if error is not None:
            record.read(time + delay * NS, truth + error * 1e-3)
    for edge, value in extra:
        record.read(edge * NS, value)
    return record, truths


def test_truth_is_the_maximum_of_the_summed_source():
    record, truths = pair_record([0.0] * 4)
    _, rows = measure_pair(record.columns())
    assert [row["truth_v"] for row in rows] == pytest.approx([v for _, v in truths], abs=20e-6)
    # the tail of the large pulse lifts the small one well past 4 mV
    assert rows[1]["truth_v"] - (BASELINE + 0.3) > 0.02


CASES = {
    "all within": ([2.5, -3.9, 0.5, 3.0], 3.9, 0),
    "worst first and negative": ([-5.0, 1.0, 4.1, 2.5], 5.0, 2),
    "worst last and positive": ([2.5, -4.1, 1.0, 5.0], 5.0, 2),
}


@pytest.mark.parametrize("errors, worst, misses", CASES.values(), ids=CASES.keys())
def test_known_errors_and_misses(errors, worst, misses):
    record, _ = pair_record(errors)
    result, rows = measure_pair(record.columns())
    assert result["error_mv"] == pytest.approx(worst, abs=1e-3)
    assert result["misses"] == misses
    assert [row["error_mv"] for row in rows] == pytest.approx(errors, abs=1e-3)
    assert [row["miss"] for row in rows] == [int(abs(error) > 4) for error in errors]


def test_a_pulse_never_read_is_a_miss():
    record, truths = pair_record([1.0, 1.0, 1.0, None])
    result, _ = measure_pair(record.columns())
    assert result["misses"] == 1
    assert result["error_mv"] == pytest.approx(truths[3][1] * 1e3, abs=1e-3)


def test_an_extra_read_is_a_miss():
    record, _ = pair_record([1.0, -2.0, 0.5, 1.5], extra=[(16000, 0.4)])
    result, rows = measure_pair(record.columns())
    assert result["misses"] == 1
    assert result["error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert "pulse" not in rows[-1] and rows[-1]["miss"] == 1


def test_tolerance_can_be_set():
    record, _ = pair_record(CASES["all within"][0])
    result, _ = measure_pair(record.columns(), tolerance=2e-3)
    assert result["misses"] == 3


def crossing_before(record, peak):
    """Last rising crossing of 0.25 V before a peak, on a 0.01 ns grid."""
    fine = np.arange((peak - 1000) * NS, peak * NS, 0.01 * NS)
    above = record.source(fine) >= 0.25
    return fine[np.flatnonzero(~above[:-1] & above[1:])[-1] + 1]


def two_large_pulses(second_arm):
    record = Record(baseline=BASELINE)
    record.pulse(1500 * NS, 1.3)
    record.pulse(3000 * NS, 1.3)
    record.arm(200 * NS, 1560 * NS)
    record.arm(second_arm * NS, 3060 * NS, cell=1)
    record.read(4000 * NS, 1.3 + BASELINE)
    record.read(5000 * NS, 1.3 + BASELINE)
    return record


def test_arm_margin_runs_from_the_validated_arm_to_the_vth_crossing():
    record = two_large_pulses(2550)
    result, rows = measure_pair(record.columns())
    expected = crossing_before(record, 3000) - (2550 + 40) * NS
    assert result["arm_margin_ns"] == pytest.approx(expected / NS, abs=0.1)
    assert rows[1]["arm_margin_ns"] == pytest.approx(expected / NS, abs=0.1)
    assert rows[0]["arm_margin_ns"] > rows[1]["arm_margin_ns"]


def test_an_arm_after_the_crossing_gives_a_negative_margin():
    record = two_large_pulses(2800)
    result, _ = measure_pair(record.columns())
    assert result["arm_margin_ns"] == pytest.approx(
        (crossing_before(record, 3000) - 2840 * NS) / NS, abs=0.1
    )
    assert result["arm_margin_ns"] < 0


def test_the_validation_time_can_be_set():
    record = two_large_pulses(2550)
    result, _ = measure_pair(record.columns(), validation=0.0)
    assert result["arm_margin_ns"] == pytest.approx((crossing_before(record, 3000) - 2550 * NS) / NS, abs=0.1)


def test_a_record_without_an_arm_is_refused():
    record = Record(baseline=BASELINE)
    record.pulse(1500 * NS, 1.3)
    record.read(4000 * NS, 1.3 + BASELINE)
    with pytest.raises(MeasureError, match="no pulse has a wg rise"):
        measure_pair(record.columns())


# pk_fnd against captures

def test_every_capture_flagged_counts_no_miss():
    record, _ = pair_record([1.0] * 4)
    result, rows = measure_pair(record.columns())
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (4, 4, 0)
    assert not any(row.get("event") for row in rows)


def test_a_pk_fnd_rise_without_a_capture_is_a_miss():
    record, _ = pair_record([1.0] * 4)
    record.flag(5000 * NS)
    result, rows = measure_pair(record.columns())
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (5, 4, 1)
    assert result["error_mv"] == pytest.approx(1.0, abs=1e-3)
    assert rows[-1]["event"] == "pk_fnd rise without capture"
    assert rows[-1]["event_ns"] == pytest.approx(5000, abs=0.1)


def test_a_capture_without_a_pk_fnd_rise_is_a_miss():
    record, _ = pair_record([1.0] * 4)
    record.arm(4000 * NS, 4500 * NS, cell=1, flagged=False)
    result, rows = measure_pair(record.columns())
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (4, 5, 1)
    assert rows[-1]["event"] == "capture without pk_fnd rise"
    assert rows[-1]["event_ns"] == pytest.approx(4500, abs=0.1)


def test_a_capture_more_than_100_ns_after_its_rise_is_two_misses():
    record, _ = pair_record([1.0] * 4)
    record.flag(4300 * NS)
    record.arm(4000 * NS, 4420 * NS, cell=1, flagged=False)
    result, rows = measure_pair(record.columns())
    assert result["misses"] == 2
    assert [row["event"] for row in rows[-2:]] == [
        "pk_fnd rise without capture", "capture without pk_fnd rise",
    ]


def test_two_captures_after_one_rise_are_a_miss():
    record, _ = pair_record([1.0] * 4)
    record.arm(10000 * NS, 10500 * NS, cell=0)
    record.arm(10100 * NS, 10530 * NS, cell=1, flagged=False)
    result, _ = measure_pair(record.columns())
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (5, 6, 1)


def test_a_record_ending_within_100_ns_of_a_rise_is_refused():
    record, _ = pair_record([1.0] * 4)
    end = record.end()
    record.flag(end - 80 * NS, width=20 * NS)
    with pytest.raises(MeasureError, match="within 100 ns of the pk_fnd rise"):
        measure_pair(record.columns(end=end))


# command line

def write_case(folder, errors, extra=()):
    record, _ = pair_record(errors, extra)
    write_wrdata(folder / "pair.dat", record.columns(), {f"v({name})": name for name in NAMES})


def test_command_prints_figures_and_writes_the_table(tmp_path):
    write_case(tmp_path, [2.5, -4.1, 1.0, 5.0], extra=[(16000, 0.4)])
    result = run_command("pair", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result)
    assert printed.pop("arm_margin_ns") > 0
    assert printed == pytest.approx(
        {"error_mv": 5.0, "misses": 3, "pk_fnd_rises": 4, "captures": 4}, abs=0.01
    )

    with open(tmp_path / "pair.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["miss"] for row in rows] == ["0", "1", "0", "1", "1"]
    assert float(rows[0]["arm_margin_ns"]) > 0


def test_command_takes_the_tolerance(tmp_path):
    write_case(tmp_path, [2.5, -4.1, 1.0, 5.0])
    result = run_command("pair", tmp_path, "--tolerance-mv", "6")
    assert result.returncode == 0, result.stderr
    assert figures(result)["misses"] == 0


def test_command_fails_on_broken_inputs(tmp_path):
    check_refused(run_on_broken_inputs("pair", tmp_path, NAMES))


def test_command_fails_when_os_falls_before_the_sample(tmp_path):
    record, truths = pair_record([1.0, 1.0, 1.0, None])
    record.read(truths[3][0] + 3000 * NS, truths[3][1], width=300 * NS)
    write_wrdata(tmp_path / "pair.dat", record.columns(), {name: name for name in NAMES})
    result = run_command("pair", tmp_path)
    assert result.returncode != 0
    assert "before its sample point" in result.stderr
