import csv

import numpy as np
import pytest

from measure.peak import measure_peak
from measure.waveform import MeasureError
from test_measure_signals import (
    NS,
    SAMPLE,
    TP,
    Record,
    check_refused,
    figures,
    run_command,
    run_on_broken_inputs,
    write_wrdata,
)

AMPLITUDES = [0.3, 0.55, 0.8, 1.05, 1.3]
NAMES = ["src", "pk", "out", "os"]


def peak_record(errors_mv, delays_ns, baseline=0.1):
    """Five pulses 3.5 us apart, each read 2 us after its peak with a known error.

    pk falls 350 ns before each peak and rises delay_ns after it; None means no read.
    """
    record = Record(baseline=baseline)
    for index, amplitude in enumerate(AMPLITUDES):
        record.pulse((1500 + 3500 * index) * NS, amplitude)
    truths = record.peaks()
    for (time, truth), error, delay in zip(truths, errors_mv, delays_ns):
        record.pk(time - 350 * NS, time + delay * NS)
        if error is not None:
            record.read(time + 2000 * NS, truth + error * 1e-3)
    return record, truths


CASES = {
    "worst first and negative": ([-3.0, 1.0, 2.0, 0.5, 1.5], [60, 35, 42, 50, 31], 3.0),
    "worst last and positive": ([0.5, -1.0, 1.5, -2.0, 3.5], [31, 50, 42, 35, 60], 3.5),
}


@pytest.mark.parametrize("errors, delays, worst", CASES.values(), ids=CASES.keys())
def test_known_errors_and_walk(errors, delays, worst):
    record, truths = peak_record(errors, delays)
    result, rows = measure_peak(record.columns())

    assert result["error_mv"] == pytest.approx(worst, abs=1e-3)
    assert result["walk_ns"] == pytest.approx(29.0, abs=0.01)

    # read minus truth, sign included
    assert [row["error_mv"] for row in rows] == pytest.approx(errors, abs=1e-3)
    assert [row["delay_ns"] for row in rows] == pytest.approx(delays, abs=0.01)
    assert [row["truth_v"] for row in rows] == pytest.approx([v for _, v in truths], abs=20e-6)


def test_a_pulse_never_read_counts_as_read_at_zero():
    record, truths = peak_record([1.0, -0.5, 2.0, 0.5, None], [40] * 5)
    result, rows = measure_peak(record.columns())
    assert result["error_mv"] == pytest.approx(truths[4][1] * 1e3, abs=1e-3)
    assert rows[4]["error_mv"] == pytest.approx(-truths[4][1] * 1e3, abs=1e-3)
    assert rows[4]["read_v"] is None


def test_a_read_with_no_pulse_is_refused():
    record, truths = peak_record([1.0] * 5, [40] * 5)
    record.read(truths[4][0] + 4000 * NS, 0.5)
    with pytest.raises(MeasureError, match="has no pulse"):
        measure_peak(record.columns())


def test_walk_uses_the_last_fall_of_pk_before_the_peak():
    record = Record(baseline=0.1)
    record.pulse(1500 * NS, 0.8)
    record.pulse(5000 * NS, 0.3)
    (first, truth_first), (second, truth_second) = record.peaks()
    # a glitch on the rising input, then the edge that marks the peak
    record.pk(first - 350 * NS, first - 250 * NS)
    record.pk(first - 200 * NS, first + 55 * NS)
    record.pk(second - 350 * NS, second + 30 * NS)
    record.read(first + 2000 * NS, truth_first)
    record.read(second + 2000 * NS, truth_second)
    result, rows = measure_peak(record.columns())
    assert [row["delay_ns"] for row in rows] == pytest.approx([55, 30], abs=0.01)
    assert result["walk_ns"] == pytest.approx(25, abs=0.01)


def test_a_pulse_without_its_own_pk_edge_is_refused():
    record = Record(baseline=0.1)
    for index, amplitude in enumerate([0.5, 0.9]):
        record.pulse((1500 + 3500 * index) * NS, amplitude)
    (first, _), (second, _) = record.peaks()
    record.pk(first - 350 * NS, first + 40 * NS)
    with pytest.raises(MeasureError, match="share the pk edge"):
        measure_peak(record.columns())

    record.toggle(record.comparator, second - 350 * NS, 0.0)
    with pytest.raises(MeasureError, match="no rising edge of pk"):
        measure_peak(record.columns())


def test_pulses_sharing_one_pk_edge_are_refused():
    record = Record(baseline=0.1)
    for index, amplitude in enumerate([0.5, 0.9]):
        record.pulse((1500 + 1000 * index) * NS, amplitude)
    (first, _), (second, _) = record.peaks()
    record.pk(first - 350 * NS, second + 40 * NS)
    with pytest.raises(MeasureError, match="share the pk edge"):
        measure_peak(record.columns())


def test_a_record_that_ends_just_after_the_last_sample_is_measured():
    record, truths = peak_record([1.0, -0.5, 2.0, 0.5, -1.5], [40] * 5)
    # the bench stops 10 ns after the last sample, with os still high
    end = truths[4][0] + 2000 * NS + SAMPLE + 10 * NS
    result, rows = measure_peak(record.columns(end=end))
    assert [row["error_mv"] for row in rows] == pytest.approx([1.0, -0.5, 2.0, 0.5, -1.5], abs=1e-3)
    assert result["error_mv"] == pytest.approx(2.0, abs=1e-3)


def test_a_record_that_ends_before_the_last_sample_is_refused():
    record, truths = peak_record([1.0] * 5, [40] * 5)
    end = truths[4][0] + 2000 * NS + SAMPLE - 10 * NS
    with pytest.raises(MeasureError, match="before the sample point"):
        measure_peak(record.columns(end=end))


def test_long_steps_between_the_captures_change_nothing():
    errors, delays, worst = CASES["worst last and positive"]
    record, truths = peak_record(errors, delays)
    fine = record.columns()
    time = fine["time"]

    # The bench takes steps of about 2 ns from half a peaking time before each peak to the end
    # of WRITE and up to 50 ns elsewhere, landing on every edge of its sources.
    near = np.zeros(time.size, dtype=bool)
    for peak, _ in truths:
        near |= (time > peak - TP / 2) & (time < peak + 100 * NS)
    corners = [t for points in (record.select, record.comparator, record.output) for t, _ in points]
    coarse = (np.arange(time.size) % 25 == 0) | np.isin(time, corners)
    keep = near | coarse
    keep[[0, -1]] = True
    assert keep.sum() < time.size / 4

    result, rows = measure_peak({name: column[keep] for name, column in fine.items()})
    assert result["error_mv"] == pytest.approx(worst, abs=1e-3)
    assert result["walk_ns"] == pytest.approx(29.0, abs=0.01)
    assert [row["error_mv"] for row in rows] == pytest.approx(errors, abs=1e-3)
    assert [row["delay_ns"] for row in rows] == pytest.approx(delays, abs=0.01)


# command line

def write_case(folder, errors, delays):
    record, truths = peak_record(errors, delays)
    write_wrdata(folder / "peak.dat", record.columns(), {f"v({name})": name for name in NAMES})
    return truths


def test_command_prints_figures_and_writes_the_table(tmp_path):
    errors, delays, worst = CASES["worst first and negative"]
    write_case(tmp_path, errors, delays)
    result = run_command("peak", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("error_mv = ")
    assert figures(result) == pytest.approx({"error_mv": worst, "walk_ns": 29.0}, abs=0.01)

    with open(tmp_path / "peak.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 5
    assert [float(row["error_mv"]) for row in rows] == pytest.approx(errors, abs=1e-3)


def test_command_takes_the_sample_delay(tmp_path):
    errors, delays, _ = CASES["worst first and negative"]
    write_case(tmp_path, errors, delays)
    result = run_command("peak", tmp_path, "--sample-ns", "300")
    assert result.returncode == 0, result.stderr
    # out falls by 50 uV/ns toward the edge, so 140 ns early reads 7 mV low
    assert figures(result)["error_mv"] == pytest.approx(10.0, abs=0.01)


def test_command_fails_on_broken_inputs(tmp_path):
    check_refused(run_on_broken_inputs("peak", tmp_path, NAMES))


def test_command_fails_when_a_measurement_cannot_be_made(tmp_path):
    record, truths = peak_record([1.0] * 5, [40] * 5)
    record.read(truths[4][0] + 4000 * NS, 0.5)
    write_wrdata(tmp_path / "peak.dat", record.columns(), {name: name for name in NAMES})
    result = run_command("peak", tmp_path)
    assert result.returncode != 0
    assert "has no pulse" in result.stderr
    assert result.stdout == ""
