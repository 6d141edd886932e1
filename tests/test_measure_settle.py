import csv
import math
import subprocess

import numpy as np
import pytest

from measure.settle import measure_settle
from measure.waveform import MeasureError
from test_measure_signals import (
    CASE_FOLDER,
    NS,
    VDD,
    Record,
    check_refused,
    figures,
    run_command,
    run_on_broken_inputs,
    write_wrdata,
)

NAMES = ["out", "os"]
TOLERANCE = 1e-3


def settle_columns(windows, corners=(), step=0.5 * NS, seed=3):
    """Exponential steps on out, one for each os window.

    windows lists (edge, width, start, final, tau) with times in ns. out rests at the start
    of the next step outside the windows and moves exactly from the os edge.
    """
    windows = [(edge * NS, width * NS, start, final, tau * NS)
               for edge, width, start, final, tau in windows]
    select = [(0.0, 0.0)]
    for edge, width, *_ in windows:
        Record.toggle(select, edge, VDD)
        Record.toggle(select, edge + width, 0.0)
    end = select[-1][0] + 300 * NS

    rng = np.random.default_rng(seed)
    grid = np.arange(step, end, step)
    grid = grid + rng.uniform(-0.3, 0.3, grid.size) * step
    edges = [edge for edge, *_ in windows]
    time = np.unique(np.r_[0.0, grid, [t for t, _ in select], edges, list(corners), end])

    out = np.full_like(time, windows[0][2])
    for index, (edge, width, start, final, tau) in enumerate(windows):
        fall = edge + width
        inside = (time >= edge) & (time < fall)
        out[inside] = final + (start - final) * np.exp(-(time[inside] - edge) / tau)
        out[time >= fall] = windows[index + 1][2] if index + 1 < len(windows) else final
    return {"time": time, "out": out, "os": np.interp(time, *zip(*select))}


def settled(step, tau, tolerance=TOLERANCE):
    return tau * math.log(abs(step) / tolerance)


# (edge, width, start, final, tau): up to 1.3 V, down to 0.3 V, up to 0.9 V
WINDOWS = {
    "worst first": [
        (1000, 600, 0.3, 1.3, 20), (2000, 600, 1.3, 0.3, 10), (3000, 600, 0.3, 0.9, 15),
    ],
    "worst last": [
        (1000, 600, 0.3, 1.3, 10), (2000, 600, 1.3, 0.3, 15), (3000, 600, 0.3, 0.9, 20),
    ],
}


@pytest.mark.parametrize("windows", WINDOWS.values(), ids=WINDOWS.keys())
def test_known_settling_times(windows):
    result, rows = measure_settle(settle_columns(windows))
    expected = [settled(final - start, tau) for _, _, start, final, tau in windows]
    assert [row["settle_ns"] for row in rows] == pytest.approx(expected, abs=0.05)
    assert result["time_ns"] == pytest.approx(max(expected), abs=0.05)
    assert [row["final_v"] for row in rows] == pytest.approx([1.3, 0.3, 0.9], abs=1e-6)


def glitch(time, edge, height):
    """A trapezoid from 180 to 190 ns after edge, with 2 ns ramps."""
    corners = np.array([180, 182, 188, 190]) * NS + edge * NS
    return np.interp(time, corners, [0.0, height, height, 0.0]), corners


@pytest.mark.parametrize("height", [2e-3, -2e-3])
def test_the_last_excursion_counts(height):
    window = [(1000, 600, 0.3, 1.3, 10)]
    _, corners = glitch(np.zeros(1), 1000, height)
    columns = settle_columns(window, corners)
    columns["out"] += glitch(columns["time"], 1000, height)[0]
    result, _ = measure_settle(columns)
    # the falling ramp of the glitch crosses 1 mV halfway down
    assert result["time_ns"] == pytest.approx(189.0, abs=0.01)

    result, _ = measure_settle(columns, tolerance=3e-3)
    assert result["time_ns"] == pytest.approx(settled(1.0, 10, 3e-3), abs=0.05)


def test_a_glitch_inside_the_band_is_ignored():
    window = [(1000, 600, 0.3, 1.3, 10)]
    _, corners = glitch(np.zeros(1), 1000, 0.8e-3)
    columns = settle_columns(window, corners)
    columns["out"] += glitch(columns["time"], 1000, 0.8e-3)[0]
    result, _ = measure_settle(columns)
    assert result["time_ns"] == pytest.approx(settled(1.0, 10), abs=0.05)


def test_the_final_value_is_the_mean_of_the_last_20_ns():
    # os crosses 90 % 0.4 ns before the middle of its falling edge, which closes the window
    edge, width = 1000, 600
    closing = (edge + width - 0.4) * NS
    corners = [closing - 20 * NS]
    columns = settle_columns([(edge, width, 0.3, 1.3, 10)], corners)
    time = columns["time"]
    ramp = time >= closing - 20 * NS
    columns["out"][ramp] += 1.8e-3 * (time[ramp] - (closing - 20 * NS)) / (20 * NS)
    result, rows = measure_settle(columns)
    assert rows[0]["final_v"] == pytest.approx(1.3 + 0.9e-3, abs=1e-6)
    # from below, the band about 1.3009 V starts 0.1 mV under 1.3 V
    assert result["time_ns"] == pytest.approx(settled(1.0, 10, 0.1e-3), abs=0.05)


def test_out_moving_as_os_starts_to_fall_is_outside_the_window():
    edge, width = 1000, 600
    start = (edge + width - 0.3) * NS
    columns = settle_columns([(edge, width, 0.3, 1.3, 10)], corners=[start])
    moving = columns["time"] > start
    columns["out"][moving] -= 1e9 * (columns["time"][moving] - start)
    columns["out"][moving] = np.maximum(columns["out"][moving], 0.3)
    result, _ = measure_settle(columns)
    assert result["time_ns"] == pytest.approx(settled(1.0, 10), abs=0.05)


def test_a_short_window_is_refused():
    columns = settle_columns([(1000, 600, 0.3, 1.3, 10), (2000, 250, 1.3, 0.3, 10)])
    with pytest.raises(MeasureError, match="less than 300 ns"):
        measure_settle(columns)


def test_no_window_is_refused():
    columns = settle_columns([(1000, 600, 0.3, 1.3, 10)])
    columns["os"][:] = 0.0
    with pytest.raises(MeasureError, match="never rises"):
        measure_settle(columns)


# command line

def write_case(folder, windows):
    write_wrdata(folder / "settle.dat", settle_columns(windows), {"v(out)": "out", "v(os)": "os"})


def test_command_prints_the_figure_and_writes_the_table(tmp_path):
    windows = WINDOWS["worst last"]
    write_case(tmp_path, windows)
    result = run_command("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 1
    assert figures(result)["time_ns"] == pytest.approx(settled(0.6, 20), abs=0.05)

    with open(tmp_path / "settle.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [float(row["rise_ns"]) for row in rows] == pytest.approx([1000, 2000, 3000])

    result = run_command("settle", tmp_path, "--tolerance-mv", "2")
    assert figures(result)["time_ns"] == pytest.approx(settled(0.6, 20, 2e-3), abs=0.05)


def test_command_fails_on_broken_inputs(tmp_path):
    check_refused(run_on_broken_inputs("settle", tmp_path, NAMES))


def test_an_ngspice_rc_step(tmp_path):
    subprocess.run(
        ["ngspice", "-b", str(CASE_FOLDER / "settle_rc.sp")],
        cwd=tmp_path, capture_output=True, check=True, timeout=60,
    )
    result = run_command("settle", tmp_path)
    assert result.returncode == 0, result.stderr

    # The input ramps over 1 ns, starting 0.5 ns before the os edge. After the ramp out
    # settles like a step at its start that is larger by 15 (e^(1/15) - 1).
    scale = 15 * (math.exp(1 / 15) - 1)
    expected = [settled(1.0 * scale, 15) - 0.5, settled(0.4 * scale, 15) - 0.5]
    with open(tmp_path / "settle.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [float(row["settle_ns"]) for row in rows] == pytest.approx(expected, abs=0.3)
    assert figures(result)["time_ns"] == pytest.approx(max(expected), abs=0.3)
