import csv

import pytest

from measure.top import measure_top
from measure.waveform import MeasureError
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
AMPLITUDES = [0.8, 0.3, 1.3, 0.55, 1.05, 0.9]
LOST = [3]


def draw_reads(record, reads, extra):
    """Draw the reads in time order; reads lists (pulse, offset from its truth in mV, edge
    after its peak in ns), extra lists (edge in ns, value). Returns the truths."""
    truths = record.peaks()
    events = [(edge * NS, value) for edge, value in extra]
    for pulse, offset, after in reads:
        time, truth = truths[pulse]
        events.append((time + after * NS, truth + offset * 1e-3))
    for edge, value in sorted(events):
        record.read(edge, value)
    return truths


def top_record(reads, extra=(), captured=None):
    """Six pulses 2 us apart, each captured by the cells in turn except those lost.

    reads lists (pulse, error in mV, edge after its peak in ns), extra lists (edge in ns, value).
    """
    record = Record(baseline=0.1)
    captured = [i for i in range(len(AMPLITUDES)) if i not in LOST] if captured is None else captured
    for index, amplitude in enumerate(AMPLITUDES):
        peak = 1500 + 2000 * index
        record.pulse(peak * NS, amplitude)
        if index in captured:
            record.arm((peak - 1000) * NS, (peak + 60) * NS, cell=captured.index(index) % 2)
    return record, draw_reads(record, reads, extra)


def in_order(errors):
    return [(pulse, error, 1200) for pulse, error in enumerate(errors) if error is not None]


CASES = {
    "worst first and negative": ([-3.5, 1.0, 0.5, None, 1.5, 2.0], 3.5),
    "worst last and positive": ([0.5, 1.0, -1.5, None, 2.0, 3.5], 3.5),
}


@pytest.mark.parametrize("errors, worst", CASES.values(), ids=CASES.keys())
def test_every_free_pulse_read_in_order(errors, worst):
    record, _ = top_record(in_order(errors))
    result, rows = measure_top(record.columns(), lost=LOST)
    assert result == pytest.approx(
        {"misses": 0, "pulses": 6, "pk_fnd_rises": 5, "captures": 5, "max_error_mv": worst}, abs=1e-3
    )
    assert [row["status"] for row in rows] == ["read"] * 3 + ["lost"] + ["read"] * 2
    read_errors = [row["error_mv"] for row in rows if row["status"] == "read"]
    assert read_errors == pytest.approx([e for e in errors if e is not None], abs=1e-3)


def test_a_read_of_the_lost_pulse_is_spurious():
    record, _ = top_record(in_order([0.5, 1.0, -1.5, 0.0, 2.0, 1.0]))
    result, rows = measure_top(record.columns(), lost=LOST)
    assert result["misses"] == 1
    assert rows[-1]["status"] == "spurious"


def test_a_pulse_is_lost_by_design_only_when_named():
    record, _ = top_record(in_order([0.5, 1.0, -1.5, None, 2.0, 1.0]))
    result, _ = measure_top(record.columns())
    assert result["misses"] == 1


def test_a_skipped_pulse_is_a_miss():
    record, _ = top_record(in_order([0.5, 1.0, None, None, 2.0, 1.0]))
    result, rows = measure_top(record.columns(), lost=LOST)
    assert result["misses"] == 1
    assert rows[2]["status"] == "missed"
    assert [row["status"] for row in rows].count("read") == 4


def test_reads_out_of_arrival_order_are_misses():
    # pulse 2 (peak 5.5 us) read at 6.0 us, then pulse 1 (peak 3.5 us) at 6.8 us
    reads = [(0, 0.5, 1200), (2, 1.0, 500), (1, 1.0, 3300), (4, 1.0, 1200), (5, 1.0, 1200)]
    record, _ = top_record(reads)
    result, rows = measure_top(record.columns(), lost=LOST)
    assert result["misses"] == 2
    assert rows[1]["status"] == "missed"
    assert [row["status"] for row in rows].count("spurious") == 1


def test_a_read_before_its_pulse_peaks_does_not_match_it():
    # the value of pulse 5 (peak 11.5 us) read at 8 us, which would otherwise skip pulse 4
    record, _ = top_record(in_order([0.5, 1.0, -1.5, None, 2.0, 1.0]), extra=[(8000, 0.1 + 0.9)])
    result, rows = measure_top(record.columns(), lost=LOST)
    assert result["misses"] == 1
    assert rows[-1]["status"] == "spurious"
    assert [row["status"] for row in rows[4:6]] == ["read", "read"]


@pytest.mark.parametrize("error, misses", [(2.5, 0), (3.9, 0), (-3.9, 0), (4.1, 2), (-5.0, 2)])
def test_a_read_outside_tolerance_is_spurious_and_its_pulse_missed(error, misses):
    record, _ = top_record(in_order([0.5, error, -1.5, None, 2.0, 1.0]))
    result, _ = measure_top(record.columns(), lost=LOST)
    assert result["misses"] == misses
    assert result["max_error_mv"] == pytest.approx(abs(error) if not misses else 2.0, abs=1e-3)


def test_no_reads_at_all():
    record, _ = top_record([])
    result, _ = measure_top(record.columns(), lost=LOST)
    assert result == {"misses": 5, "pulses": 6, "pk_fnd_rises": 5, "captures": 5, "max_error_mv": 0.0}


def test_a_lost_index_beyond_the_record_is_refused():
    record, _ = top_record(in_order([0.5] * 6))
    with pytest.raises(MeasureError, match="--lost"):
        measure_top(record.columns(), lost=[6])


# piled pulses

# two cases of a pile of two pulses 600 ns apart and an unpiled pulse 1.5 us after it
PILES = [(1500, 0.8), (2100, 1.1), (3600, 0.1), (8000, 0.8), (8600, 1.1), (10100, 0.4)]
PILED = [0, 1, 3, 4]


def pile_record(reads, extra=()):
    """The pulses of PILES, with reads and extra drawn as by draw_reads."""
    record = Record(baseline=0.1)
    for peak, amplitude in PILES:
        record.pulse(peak * NS, amplitude)
    return record, draw_reads(record, reads, extra)


def test_piled_pulses_may_be_read_anywhere_in_their_pile_or_lost():
    # pulse 0 read 20 mV low, pulse 4 read 200 mV below its own truth, both within their
    # pile; a read of a pile goes to its first pulse not yet matched
    reads = [(0, -20.0, 900), (2, 1.5, 900), (4, -200.0, 900), (5, -2.5, 900)]
    record, _ = pile_record(reads)
    result, rows = measure_top(record.columns(), piled=PILED)
    assert result["misses"] == 0
    assert result["max_error_mv"] == pytest.approx(2.5, abs=1e-3)
    assert [row["status"] for row in rows] == [
        "piled, read", "piled, lost", "read", "piled, read", "piled, lost", "read",
    ]
    assert [row["error_mv"] for row in rows if "error_mv" in row] == pytest.approx([1.5, -2.5], abs=1e-3)


@pytest.mark.parametrize("offset, misses", [(3.9, 0), (4.1, 1)])
def test_a_read_above_the_top_of_its_pile_is_a_miss(offset, misses):
    # the first pile read once, offset mV above its top, 400 ns after its second peak
    _, truths = pile_record([])
    time, top = truths[1]
    record, _ = pile_record([(2, 1.0, 900), (5, -1.0, 900)], extra=[(time / NS + 400, top + offset * 1e-3)])
    result, rows = measure_top(record.columns(), piled=PILED)
    assert result["misses"] == misses
    assert [row["status"] for row in rows].count("spurious") == misses


def test_an_unpiled_pulse_is_matched_before_an_earlier_piled_one():
    # the whole first pile lost and the unpiled pulse read after both of its peaks
    record, _ = pile_record([(2, 1.0, 900), (3, 0.0, 900), (5, 1.0, 900)])
    result, rows = measure_top(record.columns(), piled=PILED)
    assert result["misses"] == 0
    assert [row["status"] for row in rows[:3]] == ["piled, lost", "piled, lost", "read"]


def test_an_unpiled_pulse_not_read_is_a_miss_among_piles():
    record, _ = pile_record([(0, 0.0, 900), (3, 0.0, 900), (5, 1.0, 900)])
    result, rows = measure_top(record.columns(), piled=PILED)
    assert result["misses"] == 1
    assert rows[2]["status"] == "missed"
    assert result["max_error_mv"] == pytest.approx(1.0, abs=1e-3)


def test_bad_piled_lists_are_refused():
    record, _ = pile_record([(2, 1.0, 900)])
    with pytest.raises(MeasureError, match="--piled names pulse 6"):
        measure_top(record.columns(), piled=[0, 6])
    with pytest.raises(MeasureError, match="pulse 1 is named by both"):
        measure_top(record.columns(), lost=[1], piled=PILED)


def test_command_takes_the_piled_pulses(tmp_path):
    record, _ = pile_record([(0, -20.0, 900), (2, 1.5, 900), (4, -200.0, 900), (5, -2.5, 900)])
    write_wrdata(tmp_path / "top.dat", record.columns(), {f"v({name})": name for name in NAMES})
    result = run_command("top", tmp_path, "--piled", ",".join(map(str, PILED)))
    assert result.returncode == 0, result.stderr
    assert figures(result)["misses"] == 0
    assert figures(result)["max_error_mv"] == pytest.approx(2.5, abs=1e-4)
    # judged as unpiled, pulses 0, 1, 3 and 4 are missed and two reads are spurious
    assert figures(run_command("top", tmp_path))["misses"] == 6
    assert run_command("top", tmp_path, "--piled", "0,x").returncode != 0


# pk_fnd against captures

def test_a_pk_fnd_rise_without_a_capture_is_a_miss():
    record, _ = top_record(in_order([0.5, 1.0, -1.5, None, 2.0, 1.0]))
    record.flag(7700 * NS)
    result, rows = measure_top(record.columns(), lost=LOST)
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (6, 5, 1)
    assert rows[-1]["status"] == "pk_fnd rise without capture"
    assert rows[-1]["event_ns"] == pytest.approx(7700, abs=0.1)
    assert [row["status"] for row in rows[:6]] == ["read"] * 3 + ["lost"] + ["read"] * 2


def test_a_capture_without_a_pk_fnd_rise_is_a_miss():
    record, _ = top_record(in_order([0.5, 1.0, -1.5, None, 2.0, 1.0]), captured=[0, 1, 2, 4])
    record.arm(10500 * NS, 11560 * NS, cell=0, flagged=False)
    result, rows = measure_top(record.columns(), lost=LOST)
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (4, 5, 1)
    assert rows[-1]["status"] == "capture without pk_fnd rise"
    assert rows[-1]["event_ns"] == pytest.approx(11560, abs=0.1)


def test_a_rise_and_a_capture_further_apart_than_100_ns_are_two_misses():
    record, _ = top_record(in_order([0.5, 1.0, -1.5, None, 2.0, 1.0]), captured=[0, 1, 2, 4])
    record.arm(10500 * NS, 11600 * NS, cell=0, flagged=False)
    record.flag(11450 * NS)
    result, _ = measure_top(record.columns(), lost=LOST)
    assert (result["pk_fnd_rises"], result["captures"], result["misses"]) == (5, 5, 2)


# command line

def write_case(folder, reads):
    record, _ = top_record(reads)
    write_wrdata(folder / "top.dat", record.columns(), {f"v({name})": name for name in NAMES})


def test_command_prints_figures_and_writes_the_table(tmp_path):
    write_case(tmp_path, in_order([-3.5, 1.0, 0.5, None, 1.5, 2.0]))
    result = run_command("top", tmp_path, "--lost", "3")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "misses = 0", "pulses = 6", "pk_fnd_rises = 5", "captures = 5", "max_error_mv = 3.5000",
    ]

    with open(tmp_path / "top.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["status"] for row in rows] == ["read"] * 3 + ["lost"] + ["read"] * 2

    result = run_command("top", tmp_path)
    assert figures(result)["misses"] == 1


def test_command_refuses_a_bad_lost_list(tmp_path):
    write_case(tmp_path, in_order([0.5] * 6))
    assert run_command("top", tmp_path, "--lost", "3,x").returncode != 0
    assert run_command("top", tmp_path, "--lost", "9").returncode != 0


def test_command_fails_on_broken_inputs(tmp_path):
    check_refused(run_on_broken_inputs("top", tmp_path, NAMES, "--lost", "0"))
