"""Fabricated bench records for the measurement tests, and tests of the waveform reader."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (
    MeasureError,
    flag_captures,
    logic_edges,
    read_waveform,
    sample_reads,
    true_peaks,
    vector_name,
)

ROOT = Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases"

NS = 1e-9
TP = 500 * NS
VDD = 1.8
EDGE = 1 * NS
SAMPLE = 440 * NS
SLOPE = 50e3  # V/s on out across a read window, 50 uV/ns


def crrc4(time, start, amplitude, tp=TP):
    x = np.clip((np.asarray(time) - start) / tp, 0.0, None)
    return amplitude * x**4 * np.exp(4.0 * (1.0 - x))


class Record:
    """A bench record drawn by hand: CR-RC^4 pulses on src, logic on os, pk, wg0, wg1, rs0,
    rs1 and pk_fnd, reads on out.

    Logic edges are 1 ns ramps centred on the given time, and every corner of the drawn
    signals is a sample, so edges and reads are exact.
    """

    def __init__(self, baseline=0.1, rest=0.0, step=2 * NS, seed=7):
        self.baseline = baseline
        self.rest = rest
        self.step = step
        self.seed = seed
        self.pulses = []
        self.select = [(0.0, 0.0)]
        self.comparator = [(0.0, VDD)]
        self.output = [(0.0, rest)]
        self.arms = ([], [])
        self.resets = ([], [])
        self.flags = []

    def pulse(self, peak_time, amplitude):
        self.pulses.append((peak_time - TP, amplitude))

    def source(self, time):
        pulses = [crrc4(time, start, amplitude) for start, amplitude in self.pulses]
        return self.baseline + sum(pulses)

    def peaks(self):
        """Reference truth: the maximum of src near each nominal peak, on a 0.02 ns grid."""
        truths = []
        for start, _ in self.pulses:
            fine = np.arange(start + TP - 200 * NS, start + TP + 200 * NS, 0.02 * NS)
            values = self.source(fine)
            best = int(np.argmax(values))
            assert 0 < best < len(fine) - 1
            truths.append((fine[best], values[best]))
        return truths

    @staticmethod
    def toggle(points, at, level):
        points.append((at - EDGE / 2, points[-1][1]))
        points.append((at + EDGE / 2, level))

    def pk(self, fall, rise):
        self.toggle(self.comparator, fall, 0.0)
        self.toggle(self.comparator, rise, VDD)

    def arm(self, rise, fall, cell=0, flagged=True):
        """wg of a cell high from rise to fall, a capture, flagged on pk_fnd 40 ns before it."""
        self.arms[cell].append((rise, fall))
        if flagged:
            self.flag(fall - 40 * NS)

    def give_up(self, rise, fall, cell=0, reset=200 * NS):
        """wg of a cell high from rise to fall, opening as its rs closes for reset: no capture."""
        self.arms[cell].append((rise, fall))
        self.resets[cell].append((fall, fall + reset))

    def flag(self, rise, width=60 * NS):
        self.flags.append((rise, rise + width))

    def read(self, edge, value, width=560 * NS, sample=SAMPLE, slope=SLOPE):
        """os high from edge for width; out passes through value at edge + sample."""
        fall = edge + width
        at = edge + sample
        self.toggle(self.select, edge, VDD)
        self.toggle(self.select, fall, 0.0)
        self.output += [
            (edge - EDGE / 2, self.rest),
            (edge + EDGE / 2, value + slope * (edge + EDGE / 2 - at)),
            (fall - EDGE / 2, value + slope * (fall - EDGE / 2 - at)),
            (fall + EDGE / 2, self.rest),
        ]

    def pulses_of(self, intervals):
        points = [(0.0, 0.0)]
        for rise, fall in sorted(intervals):
            self.toggle(points, rise, VDD)
            self.toggle(points, fall, 0.0)
        return points

    def logic(self):
        gates = [self.pulses_of(arms) for arms in self.arms]
        resets = [self.pulses_of(resets) for resets in self.resets]
        return [self.select, self.comparator, self.output, *gates, *resets, self.pulses_of(self.flags)]

    def end(self):
        corners = [t for points in self.logic() for t, _ in points]
        last_peak = max((start + TP for start, _ in self.pulses), default=0.0)
        return max(corners + [last_peak]) + 300 * NS

    def columns(self, end=None):
        end = self.end() if end is None else end
        rng = np.random.default_rng(self.seed)
        grid = np.arange(self.step, end, self.step)
        grid = grid + rng.uniform(-0.3, 0.3, grid.size) * self.step
        corners = [t for points in self.logic() for t, _ in points]
        time = np.unique(np.r_[0.0, grid, corners, end])
        time = time[(time >= 0) & (time <= end)]

        def drawn(points):
            times, values = zip(*points)
            return np.interp(time, times, values)

        return {
            "time": time,
            "src": self.source(time),
            "pk": drawn(self.comparator),
            "out": drawn(self.output),
            "os": drawn(self.select),
            "wg0": drawn(self.pulses_of(self.arms[0])),
            "wg1": drawn(self.pulses_of(self.arms[1])),
            "rs0": drawn(self.pulses_of(self.resets[0])),
            "rs1": drawn(self.pulses_of(self.resets[1])),
            "pk_fnd": drawn(self.pulses_of(self.flags)),
        }


def write_wrdata(path, columns, names):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames.

    names maps each written header name to its column, e.g. {"v(src)": "src"}.
    """
    header = ["time"] + list(names)
    data = np.column_stack([columns["time"]] + [columns[key] for key in names.values()])
    lines = [" " + "".join(name.ljust(15) for name in header)]
    lines += ["".join(f"{value: .7e} " for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def start_command(module, folder, *flags):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.Popen(
        [sys.executable, "-m", f"measure.{module}", *flags],
        cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
    )


def finish_command(process):
    stdout, stderr = process.communicate(timeout=60)
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def run_command(module, folder, *flags):
    return finish_command(start_command(module, folder, *flags))


def figures(result):
    """Figures printed by a command, whose output holds nothing else."""
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    assert " = " not in result.stderr
    return found


def run_on_broken_inputs(module, folder, names, *flags):
    """Run a command at once on a missing, an empty, a garbled and a column-short file.

    Returns the finished runs by fault.
    """
    record = Record()
    record.pulse(1000 * NS, 0.5)
    record.read(2000 * NS, 0.6)
    columns = record.columns()
    runs = {}
    for fault in ("missing", "empty", "garbled", "column"):
        case = Path(folder) / fault
        case.mkdir()
        path = case / f"{module}.dat"
        if fault == "empty":
            path.write_text("")
        elif fault == "column":
            write_wrdata(path, columns, {f"v({name})": name for name in names[:-1]})
        elif fault == "garbled":
            write_wrdata(path, columns, {f"v({name})": name for name in names})
            lines = path.read_text().splitlines()
            lines[40] = lines[40][:20] + "x" + lines[40][21:]
            path.write_text("\n".join(lines) + "\n")
        runs[fault] = start_command(module, case, *flags)
    return {fault: finish_command(process) for fault, process in runs.items()}


REASONS = {
    "missing": "no such file",
    "empty": "empty file",
    "garbled": "line 41 is not numeric",
    "column": "no column",
}


def check_refused(runs):
    for fault, result in runs.items():
        assert result.returncode != 0, fault
        assert result.stdout == "", fault
        assert REASONS[fault] in result.stderr, fault
        assert " = " not in result.stderr, fault


# the fabricated pulse itself

def test_crrc4_peaks_at_tp_with_its_amplitude():
    time = np.linspace(0, 2 * TP, 200001)
    values = crrc4(time, 0.0, 0.8)
    assert time[np.argmax(values)] == pytest.approx(TP, abs=0.02 * NS)
    assert values.max() == pytest.approx(0.8, abs=1e-9)


# reader

def test_reads_an_ngspice_file():
    wave = read_waveform(CASE_FOLDER / "wrdata_sample.dat", ["src", "out", "os"])
    assert sorted(wave) == ["os", "out", "src", "time"]
    assert wave["time"].size == 85
    assert wave["time"][-1] == pytest.approx(500 * NS)
    assert wave["src"].max() == pytest.approx(0.9)
    assert np.allclose(wave["out"], wave["src"] / 2)

    rising, falling = logic_edges(wave["time"], wave["os"])
    assert rising * 1e9 == pytest.approx([250.5])
    assert falling * 1e9 == pytest.approx([351.5])


@pytest.mark.parametrize("header", ["v(src)", "V(SRC)", "src", "SRC"])
def test_vector_names_are_normalised(header):
    assert vector_name(header) == "src"


def test_names_with_and_without_wrapper(tmp_path):
    record = Record()
    record.pulse(1000 * NS, 0.5)
    columns = record.columns()
    write_wrdata(tmp_path / "a.dat", columns, {"V(SRC)": "src", "os": "os"})
    wave = read_waveform(tmp_path / "a.dat", ["src", "os"])
    assert np.allclose(wave["src"], columns["src"], rtol=1e-7)


def test_equal_times_are_accepted(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a)\n 0 0.1\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    assert read_waveform(path, ["a"])["a"].size == 4


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time v(a)\n", "no data rows"),
        (" 0 0.1\n 1e-9 0.2\n", "no header"),
        (" time v(a)\n 0 0.1\n 1e-9 0.2 0.3\n 2e-9 0.3\n", "line 3 has 3 fields"),
        (" time v(a)\n 0 0.1\n 1e-9 0.2\n 2e-9\n", "line 4 has 1 fields"),
        (" time v(a)\n 0 0.1\n 1e-9 0.2x\n 2e-9 0.3\n", "line 3 is not numeric"),
        (" time v(a)\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n", "line 3 holds a value that is not finite"),
        (" time v(a)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "time runs backwards at line 4"),
        (" time v(b)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n", "no column a"),
        (" frequency v(a)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n", "not time"),
        (" time v(a) a\n 0 0.1 0.1\n 1e-9 0.2 0.2\n 2e-9 0.3 0.3\n", "appears twice"),
    ],
)
def test_broken_files_are_refused(tmp_path, text, message):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_waveform(path, ["a"])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_waveform(tmp_path / "none.dat", ["a"])


# logic edges

def test_edges_are_timed_at_half_swing():
    time = np.array([0.0, 10.0, 11.0, 20.0, 21.0, 30.0]) * NS
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    rising, falling = logic_edges(time, values)
    assert rising * 1e9 == pytest.approx([10.5])
    assert falling * 1e9 == pytest.approx([20.5])

    rising, falling = logic_edges(time, values, vdd=1.0)
    assert rising * 1e9 == pytest.approx([10.0 + 0.5 / 1.8])
    assert falling * 1e9 == pytest.approx([21.0 - 0.5 / 1.8])


def test_a_column_never_asserted_has_no_edges():
    time = np.linspace(0, 100 * NS, 101)
    values = 1e-6 * np.sin(time / (3 * NS))
    rising, falling = logic_edges(time, values)
    assert rising.size == 0 and falling.size == 0


# true peaks

def test_peaks_are_refined_between_samples():
    record = Record(baseline=0.2, step=20 * NS)
    for index, amplitude in enumerate([0.3, 1.3, 0.55]):
        record.pulse((1013 + 3000 * index) * NS, amplitude)
    columns = record.columns()
    times, values = true_peaks(columns["time"], columns["src"])
    truth = record.peaks()
    assert times == pytest.approx([t for t, _ in truth], abs=0.5 * NS)
    assert values == pytest.approx([v for _, v in truth], abs=100e-6)
    # the raw samples are off by up to a millivolt at this step
    assert np.abs(values - [v for _, v in truth]).max() < 0.1 * np.abs(
        values - np.array([columns["src"][np.abs(columns["time"] - t).argmin()] for t in times])
    ).max()


def test_overlapping_pulses_give_the_maxima_of_the_sum():
    record = Record(baseline=0.1)
    record.pulse(1000 * NS, 1.3)
    record.pulse(2000 * NS, 0.3)
    columns = record.columns()
    times, values = true_peaks(columns["time"], columns["src"])
    truth = record.peaks()
    assert values == pytest.approx([v for _, v in truth], abs=20e-6)
    assert times == pytest.approx([t for t, _ in truth], abs=0.5 * NS)
    # the tail of the first pulse lifts the second by tens of millivolts
    assert values[1] - 0.4 > 0.02


def test_small_bumps_are_not_peaks():
    record = Record(baseline=0.1)
    record.pulse(1000 * NS, 0.045)
    record.pulse(4000 * NS, 0.055)
    columns = record.columns()
    times, values = true_peaks(columns["time"], columns["src"])
    assert times * 1e9 == pytest.approx([4000], abs=0.5)


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_maxima_closer_than_200_ns_keep_the_larger(first, second):
    time = np.arange(0, 3001) * NS
    corners = [0, 1000, 1050, 1125, 1200, 1250, 2000, 2050, 2150, 2300, 2350, 3000]
    levels = [0.1, 0.1, first, 0.5, second, 0.1, 0.1, first, 0.5, second, 0.1, 0.1]
    source = np.interp(time, np.array(corners) * NS, levels)
    times, values = true_peaks(time, source)
    closer = 1050 if first > second else 1200
    assert times * 1e9 == pytest.approx([closer, 2050, 2300], abs=1)
    assert values[0] == pytest.approx(max(first, second), abs=0.01)


def test_a_plateau_on_a_slope_is_not_a_peak():
    time = np.arange(0, 2001) * NS
    source = 0.1 + crrc4(time, 0.0, 1.0)
    source[200] = source[199]
    times, _ = true_peaks(time, source)
    assert times * 1e9 == pytest.approx([500], abs=0.5)


# reads

def test_reads_sample_out_440_ns_after_the_rising_edge():
    record = Record()
    record.read(1000 * NS, 0.7)
    record.read(3000 * NS, 1.1)
    columns = record.columns()
    reads = sample_reads(columns["time"], columns["out"], columns["os"], SAMPLE)
    assert [edge * 1e9 for edge, _ in reads] == pytest.approx([1000, 3000])
    assert [value for _, value in reads] == pytest.approx([0.7, 1.1], abs=1e-9)

    # the slope on out makes a wrong sample point visible
    early = sample_reads(columns["time"], columns["out"], columns["os"], 220 * NS)
    assert early[0][1] == pytest.approx(0.7 - 0.011, abs=1e-9)


def test_os_falling_before_the_sample_point_is_refused():
    record = Record()
    record.read(1000 * NS, 0.7, width=400 * NS)
    columns = record.columns()
    with pytest.raises(MeasureError, match="before its sample point"):
        sample_reads(columns["time"], columns["out"], columns["os"], SAMPLE)


def test_a_record_ending_before_the_sample_point_is_refused():
    record = Record()
    record.read(1000 * NS, 0.7)
    columns = record.columns(end=1300 * NS)
    with pytest.raises(MeasureError, match="record ends"):
        sample_reads(columns["time"], columns["out"], columns["os"], SAMPLE)


# pk_fnd against captures

def record_flags(columns, resets=("rs0", "rs1")):
    """flag_captures on a record's pk_fnd and gates, with the reset columns named."""
    return flag_captures(
        columns["time"], columns["pk_fnd"], (columns["wg0"], columns["wg1"]),
        tuple(columns[name] for name in resets),
    )


def flag_case(flags, captures, end=3000):
    """pk_fnd rising at each time of flags (10 ns wide), wg0 and wg1 in turn falling at
    each time of captures (ns)."""
    record = Record()
    for rise in flags:
        record.flag(rise * NS, width=10 * NS)
    for index, fall in enumerate(captures):
        record.arm((fall - 300) * NS, fall * NS, cell=index % 2, flagged=False)
    return record_flags(record.columns(end=end * NS))


@pytest.mark.parametrize(
    "flags, captures, unclaimed, unflagged",
    [
        ([500, 1500], [540, 1599], [], []),
        ([500, 1500], [540], [1500], []),
        ([500], [540, 1540], [], [1540]),
        ([500], [601], [500], [601]),
        ([500], [540, 580], [], [580]),
        ([500, 520], [540], [520], []),
        ([], [], [], []),
    ],
    ids=["paired", "rise alone", "capture alone", "late capture", "two captures", "two rises", "none"],
)
def test_each_pk_fnd_rise_pairs_with_one_capture_within_100_ns(flags, captures, unclaimed, unflagged):
    rises, falls, left, orphans = flag_case(flags, captures)
    assert rises / NS == pytest.approx(flags, abs=0.01)
    assert falls / NS == pytest.approx(captures, abs=0.01)
    assert list(left / NS) == pytest.approx(unclaimed, abs=0.01)
    assert list(orphans / NS) == pytest.approx(unflagged, abs=0.01)


def test_captures_of_both_cells_count():
    record = Record()
    record.arm(100 * NS, 600 * NS, cell=0)
    record.arm(700 * NS, 1200 * NS, cell=1)
    rises, falls, left, orphans = record_flags(record.columns())
    assert falls / NS == pytest.approx([600, 1200], abs=0.01)
    assert rises.size == 2 and not left.size and not orphans.size


def test_a_gate_opening_as_its_reset_closes_is_no_capture():
    # cell 1 gives up its arm at 900 ns, cell 0 is reset 400 ns after its capture at 600 ns
    record = Record()
    record.arm(100 * NS, 600 * NS, cell=0)
    record.resets[0].append((1000 * NS, 1200 * NS))
    record.give_up(300 * NS, 900 * NS, cell=1)
    record.arm(1200 * NS, 1500 * NS, cell=1)
    columns = record.columns()
    rises, falls, left, orphans = record_flags(columns)
    assert falls / NS == pytest.approx([600, 1500], abs=0.01)
    assert rises.size == 2 and not left.size and not orphans.size

    # the same fall with the resets of the other cell counts
    _, falls, _, orphans = record_flags(columns, resets=("rs1", "rs0"))
    assert falls / NS == pytest.approx([600, 900, 1500], abs=0.01)
    assert orphans / NS == pytest.approx([900], abs=0.01)


def test_gates_and_resets_must_pair():
    record = Record()
    with pytest.raises(MeasureError, match="2 gate columns for 1 reset"):
        record_flags(record.columns(end=1000 * NS), resets=("rs0",))


def test_a_record_ending_within_the_window_of_a_rise_is_refused():
    with pytest.raises(MeasureError, match="within 100 ns of the pk_fnd rise at 2950.0 ns"):
        flag_case([2950], [], end=3000)
