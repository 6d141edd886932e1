import math

import pytest

from measure.record import parse_record, score_record, unpiled
from measure.waveform import MeasureError

# cell 0 armed (mask 1) or cell 1 (mask 2), alternating
SPACING_NS = 5000.0


def record_log(pulses, reads, header="record {count} 1 500.000", end=None):
    """pulses: (peak_ns, truth_v, armed mask); reads: (time_ns, addr, value_v) or (time_ns,)."""
    lines = [header.format(count=len(pulses))]
    for index, (peak, truth, armed) in enumerate(pulses):
        lines.append(f"pulse {index} {peak:.3f} {truth - 0.2:.6f} {truth:.6f} {armed}")
    for read in reads:
        if len(read) == 1:
            lines.append(f"none {read[0]:.3f}")
        else:
            time, addr, value = read
            lines.append(f"read {time:.3f} {addr} {value:.6f} {'01' if addr == 0 else '10'}")
    lines.append(end or f"end {len(pulses)} {len(reads)} 0")
    return "\n".join(lines) + "\n"


def spaced(truths):
    """Unpiled pulses 5 us apart in alternate cells."""
    return [(SPACING_NS * (index + 1), truth, 1 + index % 2) for index, truth in enumerate(truths)]


def read_each(pulses, errors_mv, delay_ns=1500.0):
    """One read per pulse with the given error (None: not read), after its peak."""
    reads = []
    for index, ((peak, truth, armed), error) in enumerate(zip(pulses, errors_mv)):
        if error is not None:
            reads.append((peak + delay_ns, armed - 1, truth + error * 1e-3))
    return reads


def score(pulses, reads):
    return score_record(*parse_record(record_log(pulses, reads)))


WORST = {
    "worst first and negative": ([-3.5, 1.0, 0.5, 2.0], 3.5),
    "worst last and positive": ([0.5, 1.0, -2.0, 3.5], 3.5),
}


@pytest.mark.parametrize("errors, worst", WORST.values(), ids=WORST.keys())
def test_every_pulse_read_in_order(errors, worst):
    pulses = spaced([0.3, 0.8, 1.3, 0.55])
    figures, rows = score(pulses, read_each(pulses, errors))
    assert figures["record_misses"] == 0
    assert figures["record_lost"] == 0
    assert figures["record_pulses"] == 4
    assert figures["record_max_error_mv"] == pytest.approx(worst, abs=2e-3)
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    assert figures["record_rms_error_mv"] == pytest.approx(rms, abs=2e-3)
    assert [row["error_mv"] for row in rows] == pytest.approx(errors, abs=2e-3)


def test_rms_of_known_errors():
    pulses = spaced([0.4, 0.6, 0.9])
    figures, _ = score(pulses, read_each(pulses, [1.0, -2.0, 3.0]))
    assert figures["record_rms_error_mv"] == pytest.approx(math.sqrt(14 / 3), abs=2e-3)
    assert figures["record_max_error_mv"] == pytest.approx(3.0, abs=2e-3)


def test_error_just_past_tolerance_is_a_miss():
    pulses = spaced([0.4, 0.6, 0.9])
    figures, rows = score(pulses, read_each(pulses, [1.0, -4.2, 3.0]))
    assert figures["record_misses"] == 1
    assert [row["status"] for row in rows] == ["read", "misread", "read"]
    assert figures["record_max_error_mv"] == pytest.approx(4.2, abs=2e-3)


def test_read_5_mv_off_counts_in_the_errors_and_as_one_miss():
    pulses = spaced([0.3, 0.8, 1.3, 0.55])
    errors = [0.5, 5.0, -1.0, 0.2]
    figures, rows = score(pulses, read_each(pulses, errors))
    assert figures["record_max_error_mv"] > 4.0
    assert figures["record_max_error_mv"] == pytest.approx(5.0, abs=2e-3)
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    assert figures["record_rms_error_mv"] == pytest.approx(rms, abs=2e-3)
    assert figures["record_misses"] == 1
    assert len(rows) == 4
    assert rows[1]["status"] == "misread"


def test_skipped_pulse_is_a_miss():
    pulses = spaced([0.4, 0.6, 0.9])
    figures, rows = score(pulses, read_each(pulses, [1.0, None, 3.0]))
    assert figures["record_misses"] == 1
    assert [row["status"] for row in rows] == ["read", "missed", "read"]


def test_reads_out_of_order_are_misses():
    pulses = spaced([0.4, 0.6, 0.9, 0.5])
    reads = read_each(pulses, [0.0, 0.0, 0.0, 0.0], delay_ns=6000.0)
    reads[1], reads[2] = (reads[1][0], *reads[2][1:]), (reads[2][0], *reads[1][1:])
    figures, rows = score(pulses, reads)

    # pulse 1 is passed over, the late read of cell 1 is taken as pulse 3's, and the
    # last read finds cell 1 with nothing new
    assert figures["record_misses"] == 3
    assert [row["status"] for row in rows] == ["read", "missed", "read", "misread", "spurious"]
    assert figures["record_max_error_mv"] == pytest.approx(100.0, abs=2e-3)


def test_earlier_capture_of_the_read_cell_is_skipped():
    # cell 0 was armed for pulse 0 but held pulse 1, so its one read is pulse 1's
    pulses = [(5000.0, 0.4, 1), (10000.0, 0.6, 1), (15000.0, 0.9, 2)]
    reads = [(11500.0, 0, 0.6005), (16500.0, 1, 0.899)]
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 1
    assert [row["status"] for row in rows] == ["missed", "read", "read"]
    assert figures["record_max_error_mv"] == pytest.approx(1.0, abs=2e-3)


def test_read_before_its_peak_matches_nothing():
    pulses = spaced([0.4, 0.6])
    reads = [(pulses[0][0] + 1000.0, 0, 0.4), (pulses[1][0] - 200.0, 1, 0.6)]
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 2
    assert rows[1]["status"] == "missed"


def test_wrong_address_is_a_miss():
    pulses = spaced([0.4, 0.6])
    reads = read_each(pulses, [0.5, 0.5])
    reads[1] = (reads[1][0], 0, reads[1][2])
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 1
    assert rows[1]["status"] == "wrong cell"

    # its error counts too
    reads[1] = (reads[1][0], 0, reads[1][2] + 0.02)
    figures, _ = score(pulses, reads)
    assert figures["record_misses"] == 1
    assert figures["record_max_error_mv"] == pytest.approx(20.5, abs=2e-3)


def test_pulse_met_by_both_cells_armed_may_be_read_from_either():
    for addr in (0, 1):
        pulses = spaced([0.4, 0.6])
        pulses[1] = (pulses[1][0], pulses[1][1], 3)
        reads = read_each(pulses, [0.5, 0.5])
        reads[1] = (reads[1][0], addr, reads[1][2])
        figures, rows = score(pulses, reads)
        assert figures["record_misses"] == 0
        assert rows[1]["status"] == "read"


def test_piled_pulse_with_both_cells_full_is_lost_and_must_not_be_read():
    pulses = spaced([0.4, 0.6, 0.9])
    pulses.insert(2, (pulses[1][0] + 1000.0, 0.7, 0))
    reads = read_each(pulses, [0.5, 0.2, None, -0.5])
    figures, rows = score(pulses, reads)
    assert figures == pytest.approx({**figures, "record_misses": 0, "record_lost": 1})
    assert rows[2]["status"] == "lost"

    reads.insert(2, (pulses[2][0] + 1500.0, 1, 0.3))
    figures, _ = score(pulses, reads)
    assert figures["record_misses"] == 1


def test_unpiled_pulse_that_finds_no_armed_cell_is_a_miss():
    pulses = spaced([0.4, 0.6, 0.9])
    pulses[1] = (pulses[1][0], pulses[1][1], 0)
    figures, rows = score(pulses, read_each(pulses, [0.5, None, -0.5]))
    assert figures == pytest.approx({**figures, "record_misses": 1, "record_lost": 0})
    assert rows[1]["status"] == "missed"


def test_empty_read_is_a_miss():
    pulses = spaced([0.4, 0.6])
    reads = read_each(pulses, [0.5, 0.5])
    reads.insert(1, (reads[0][0] + 1000.0,))
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 1
    assert rows[-1]["status"] == "empty"


def test_unpiled_needs_1500_ns_on_both_sides():
    assert unpiled([0.0, 1400.0, 5000.0, 6600.0, 8100.0]) == [False, False, True, True, True]
    assert unpiled([0.0, 1499.0]) == [False, False]
    assert unpiled([1000.0]) == [True]


def test_piled_pulses_are_not_judged_but_their_reads_are_no_misses():
    # 0.5 V then 0.9 V 800 ns apart: one read at the top of the pile, then an unpiled pulse
    pulses = [(5000.0, 0.70, 1), (5800.0, 1.12, 1), (12000.0, 0.60, 2)]
    reads = [(7000.0, 0, 1.118), (13000.0, 1, 0.601)]
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 0
    assert [row["status"] for row in rows] == ["piled, read", "piled", "read"]
    assert figures["record_max_error_mv"] == pytest.approx(1.0, abs=2e-3)

    # a read far above the pile's top matches nothing
    figures, _ = score(pulses, [(7000.0, 0, 1.3), (13000.0, 1, 0.601)])
    assert figures["record_misses"] == 1


def test_unpiled_pulse_is_preferred_to_a_piled_one_before_it():
    # the pile is not read at all, and the read of the unpiled pulse fits the pile's range too
    pulses = [(5000.0, 0.70, 1), (5800.0, 1.12, 1), (12000.0, 0.60, 2), (18000.0, 0.9, 1)]
    reads = [(13000.0, 1, 0.601), (19000.0, 0, 0.9)]
    figures, rows = score(pulses, reads)
    assert figures["record_misses"] == 0
    assert [row["status"] for row in rows] == ["piled", "piled", "read", "read"]


def test_nothing_read_cannot_be_scored():
    pulses = spaced([0.4, 0.6])
    with pytest.raises(MeasureError, match="no unpiled pulse was read"):
        score(pulses, [])


GARBLED = {
    "no end line": lambda text: text.replace("end 2 2 0\n", ""),
    "no record line": lambda text: text.replace("record 2 1 500.000\n", ""),
    "unknown line": lambda text: text + "warning something\n",
    "simulator message": lambda text: "VCD info: dumpfile\n" + text,
    "short line": lambda text: text.replace("pulse 1 10000.000", "pulse 1"),
    "not numeric": lambda text: text.replace("pulse 1 10000.000", "pulse 1 1e4x"),
    "not finite": lambda text: text.replace("pulse 1 10000.000", "pulse 1 nan"),
    "pulse twice": lambda text: text.replace("pulse 1 ", "pulse 0 "),
    "pulse missing": lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("pulse 1 ")
    ),
    "reads miscounted": lambda text: text.replace("end 2 2 0", "end 2 3 0"),
    "bad select": lambda text: text.replace(" 01\n", " 0x\n"),
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_log_fails(garble):
    pulses = spaced([0.4, 0.6])
    text = record_log(pulses, read_each(pulses, [0.5, 0.5]))
    parse_record(text)
    with pytest.raises(MeasureError):
        parse_record(garble(text))


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no record line"):
        parse_record("")
