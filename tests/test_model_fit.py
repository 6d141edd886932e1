"""Tests of the model bench's own arithmetic: the fits on curves with known parameters, and
refusal of missing or garbled inputs."""

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
FitError = bench.FitError

_spec = importlib.util.spec_from_file_location("verilator", ROOT / "benches" / "verilator.py")
verilator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(verilator)

_spec = importlib.util.spec_from_file_location("builtin_fit", ROOT / "model" / "builtin_fit.py")
builtin_fit = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(builtin_fit)


def close(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


# OTA open loop


@pytest.mark.parametrize("params", [
    {"ft": 480e6, "fz": 22e6, "fp": 215e6, "q": 0.84},
    {"ft": 300e6, "fz": 45e6, "fp": 330e6, "q": 1.6},
])
def test_ota_fit_recovers_known_response(params):
    frequency = np.logspace(5, np.log10(3e9), 200)
    response = bench.ota_response([params[k] for k in ("ft", "fz", "fp", "q")], frequency)
    fitted, misfit = bench.fit_ota(frequency, response)
    assert misfit < 1e-3
    for key, value in params.items():
        assert close(fitted[key], value, 0.01), (key, fitted[key], value)


def test_ota_fit_tells_zero_from_pole():
    # the same integrator with the zero and the pair swapped far apart must not fit alike
    frequency = np.logspace(5, np.log10(3e9), 200)
    low = bench.fit_ota(frequency, bench.ota_response([480e6, 20e6, 250e6, 0.8], frequency))[0]
    high = bench.fit_ota(frequency, bench.ota_response([480e6, 40e6, 250e6, 0.8], frequency))[0]
    assert close(low["fz"], 20e6, 0.01) and close(high["fz"], 40e6, 0.01)


def test_ota_fit_refuses_garbled_response():
    frequency = np.logspace(5, 9, 100)
    response = bench.ota_response([480e6, 22e6, 215e6, 0.84], frequency)
    response[40] = np.nan
    with pytest.raises(FitError):
        bench.fit_ota(frequency, response)
    with pytest.raises(FitError):
        bench.fit_ota(frequency[:5], response[:5])


# hold network


@pytest.mark.parametrize("cp, ch, rh", [(0.8e-12, 2.15e-12, 2330.0), (2.0e-12, 0.5e-12, 900.0)])
def test_hold_fit_recovers_known_network(cp, ch, rh):
    frequency = np.logspace(5, 9.5, 180)
    fitted, misfit = bench.fit_hold(frequency, bench.hold_impedance([cp, ch, rh], frequency))
    assert misfit < 1e-4
    assert close(fitted["c_p"], cp, 0.005)
    assert close(fitted["c_h"], ch, 0.005)
    assert close(fitted["r_h"], rh, 0.005)


def test_hold_fit_refuses_a_lone_capacitor():
    frequency = np.logspace(5, 9.5, 180)
    impedance = 1 / (2j * np.pi * frequency * 2.9e-12)
    with pytest.raises(FitError):
        bench.fit_hold(frequency, impedance)


# settling, comparator, agreement


def settling(slew, tau, start, final, step=0.2e-9, stop=600e-9):
    """Slew-limited approach to final, then exponential with tau."""
    time = np.arange(0, stop, step)
    band = slew * tau
    distance = final - start
    ramp = (abs(distance) - band) / slew
    sign = math.copysign(1, distance)
    values = np.where(time < ramp, start + sign * slew * time,
                      final - sign * band * np.exp(-(time - ramp) / tau))
    return time, values


@pytest.mark.parametrize("start, final", [(1.8, 0.3), (0.3, 1.3)])
def test_settle_fit_recovers_slew_and_tau(start, final):
    # 0.4 V of exponential tail, so both steps slew first
    time, values = settling(80e6, 5e-9, start, final)
    slew, tau = bench.settle_fit(time, values, 0.0, time[-1], final)
    assert close(slew, 80e6, 0.02)
    assert close(tau, 5e-9, 0.02)


def test_settle_fit_refuses_a_waveform_that_does_not_settle():
    time = np.arange(0, 500e-9, 1e-9)
    with pytest.raises(FitError):
        bench.settle_fit(time, 0.5 + 0.0 * time, 0.0, time[-1], 0.3)


def comparator_runs(trip, delays, vdd=1.8):
    sweep = np.linspace(trip - 0.01, trip + 0.01, 401)
    dc = {"cmp": sweep, "pk": np.where(sweep > trip, vdd, 0.0)}
    step = 0.1e-9
    time, cmp, pk = [], [], []
    t = 0.0
    for rate, delay in zip(bench.RAMP_RATES, delays):
        span = 1.0 / rate
        segment = np.arange(0, span + 300e-9, step)
        level = np.minimum(0.8 + rate * segment, 1.8)
        cross = (trip - 0.8) / rate
        edge = cross + delay
        # pk swings over 1 ns around its edge
        logic = np.clip((segment - edge) / 1e-9 + 0.5, 0, 1) * vdd
        time.append(t + segment)
        cmp.append(level)
        pk.append(logic)
        t += segment[-1] + step
        time.append(t + np.arange(0, 300e-9, step))
        cmp.append(np.full(time[-1].size, 0.8))
        pk.append(np.zeros(time[-1].size))
        t = time[-1][-1] + step
    return dc, {"time": np.concatenate(time), "cmp": np.concatenate(cmp),
                "pk": np.concatenate(pk)}


@pytest.mark.parametrize("delays", [(18e-9, 10e-9, 6e-9), (6e-9, 10e-9, 18e-9)])
def test_comparator_fit_recovers_trip_and_delays(delays):
    dc, tran = comparator_runs(1.2535, delays)
    trip, found = bench.fit_comparator(dc, tran, 1.8)
    assert abs(trip - 1.2535) < 1e-4
    for rate, delay in zip(bench.RAMP_RATES, delays):
        assert abs(found[rate] - delay) < 0.1e-9


def test_comparator_fit_refuses_a_comparator_that_never_trips():
    dc, tran = comparator_runs(1.2535, (10e-9, 10e-9, 10e-9))
    dc["pk"] = np.zeros_like(dc["pk"])
    with pytest.raises(FitError):
        bench.fit_comparator(dc, tran, 1.8)


@pytest.mark.parametrize("transistor, model, expected", [
    ([2.0e-3, 2.7e-3, 2.4e-3], [1.5e-3, 2.7e-3, 2.5e-3], 0.5e-3),
    ([2.4e-3, 2.7e-3, 2.0e-3], [2.5e-3, 2.7e-3, 2.9e-3], 0.9e-3),
    ([-1.0e-3, 0.5e-3], [0.2e-3, 0.4e-3], 1.2e-3),
])
def test_agreement_is_the_largest_difference(transistor, model, expected):
    assert math.isclose(bench.agreement(transistor, model), expected, rel_tol=1e-9)
    assert math.isclose(bench.agreement(model, transistor), expected, rel_tol=1e-9)


def test_agreement_refuses_uneven_or_missing_errors():
    with pytest.raises(FitError):
        bench.agreement([1e-3, 2e-3], [1e-3])
    with pytest.raises(FitError):
        bench.agreement([], [])
    with pytest.raises(FitError):
        bench.agreement([1e-3], [float("nan")])


# M1's table


def m1_points(levels, currents, slope=0.04, bad=()):
    level, current, gate, good = [], [], [], []
    for index, lv in enumerate(levels):
        for c in currents:
            level.append(lv)
            current.append(c)
            gate.append(1.4 - slope * math.log(c / currents[0]) - 0.01 * index)
            good.append((lv, c) not in bad)
    return level, current, gate, good


def test_m1_table_keeps_the_measured_curve():
    currents = [1e-9 * 2 ** k for k in range(12)]
    level, current, gate, good = m1_points(bench.LEVELS, currents)
    table = bench.m1_table(level, current, gate, good)
    assert table["m1_points"] == 12
    assert table["m1_current_3"] == currents[3]
    assert math.isclose(table["m1_gate_2_3"], 1.4 - 0.04 * math.log(8) - 0.02)
    # ln I against the gate falls on the slope the curve was made with
    slope = (table["m1_gate_0_0"] - table["m1_gate_0_1"]) / math.log(2)
    assert math.isclose(slope, 0.04, rel_tol=1e-9)


def test_m1_table_drops_a_current_missing_at_one_level():
    currents = [1e-9 * 2 ** k for k in range(12)]
    level, current, gate, good = m1_points(bench.LEVELS, currents, bad={(1.3, currents[11])})
    table = bench.m1_table(level, current, gate, good)
    assert table["m1_points"] == 11
    assert table["m1_current_10"] == currents[10]


def test_m1_table_refuses_too_few_or_rising_gates():
    currents = [1e-9 * 2 ** k for k in range(12)]
    level, current, gate, good = m1_points(bench.LEVELS, currents[:5])
    with pytest.raises(FitError):
        bench.m1_table(level, current, gate, good)
    level, current, gate, good = m1_points(bench.LEVELS, currents)
    gate[3], gate[4] = gate[4], gate[3]
    with pytest.raises(FitError):
        bench.m1_table(level, current, gate, good)


def test_loop_held_keeps_a_level_with_a_large_offset():
    # ss_hot: hold sits 3.4 to 3.8 mV above vin at 0.3 V and within 0.3 mV elsewhere
    currents = [1e-9 * 2 ** k for k in range(12)]
    level, current, gate, _ = m1_points(bench.LEVELS, currents)
    offsets = {0.3: 3.7e-3, 0.55: 1.8e-3, 0.8: 0.35e-3, 1.05: 0.05e-3, 1.3: -0.15e-3}
    diff = [offsets[lv] - 0.4e-3 * k / 11 for lv in bench.LEVELS for k in range(12)]
    held = bench.loop_held(level, gate, diff, 0.03, 1.6)
    assert held.all()
    table = bench.m1_table(level, current, gate, held)
    assert table["m1_points"] == 12


def test_loop_held_drops_railed_and_stray_points():
    currents = [1e-9 * 2 ** k for k in range(12)]
    level, current, gate, _ = m1_points(bench.LEVELS, currents)
    diff = [0.5e-3] * len(level)
    # out on its low rail with the loop open, and one point 5 mV off its level's offset
    gate[11], diff[11] = 0.05, 40e-3
    diff[14] = 5.5e-3
    held = bench.loop_held(level, gate, diff, 0.03, 1.6)
    assert not held[11] and not held[14]
    assert held.sum() == len(level) - 2


# inputs


def test_echo_rows_reads_and_refuses(tmp_path):
    path = tmp_path / "write.txt"
    path.write_text("iv 0.3 1e-09 1.3858 631.7\niv 0.3 2e-09 1.3599 630.1\nother 1 2\n")
    rows = bench.echo_rows(path, "iv", 4)
    assert rows.shape == (2, 4) and rows[1, 2] == 1.3599
    with pytest.raises(FitError):
        bench.echo_rows(path, "read", 3)
    path.write_text("iv 0.3 1e-09 1.3858\n")
    with pytest.raises(FitError):
        bench.echo_rows(path, "iv", 4)
    path.write_text("iv 0.3 1e-09 x 631.7\n")
    with pytest.raises(FitError):
        bench.echo_rows(path, "iv", 4)
    with pytest.raises(FitError):
        bench.echo_rows(tmp_path / "absent.txt", "iv", 4)


def test_read_columns_refuses_garbled_files(tmp_path):
    path = tmp_path / "hold_z.dat"
    rows = "\n".join(f"{1e5 * k:.6e} {1e3 / k:.6e} {-2e3 / k:.6e}" for k in range(1, 6))
    path.write_text(" frequency zre zim\n" + rows + "\n")
    data = bench.read_columns(path, ["frequency", "zre", "zim"])
    assert data["zre"][1] == 500.0
    with pytest.raises(FitError):
        bench.read_columns(path, ["frequency", "are"])
    path.write_text(" frequency zre zim\n" + rows.replace("500", "nan", 1) + "\n")
    with pytest.raises(FitError):
        bench.read_columns(path, ["frequency", "zre", "zim"])
    path.write_text(" frequency zre zim\n1 2\n3 4 5\n6 7 8\n")
    with pytest.raises(FitError):
        bench.read_columns(path, ["frequency", "zre", "zim"])
    with pytest.raises(FitError):
        bench.read_columns(tmp_path / "absent.dat", ["frequency"])


def test_peak_deck_takes_the_corner_cells():
    deck = bench.peak_deck("/run/header.spice", "/run/cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "cells/" not in deck


def test_model_refuses_a_garbled_fit_file(tmp_path):
    fit = tmp_path / "pdh_fit.txt"
    fit.write_text("vdd 1.8\nlevels five\n")
    with pytest.raises(FitError):
        bench.run_model(tmp_path, fit)
    fit.write_text("vdd 1.8\n")
    with pytest.raises(FitError):
        bench.run_model(tmp_path, fit)


# the model's fit reader

MODEL = ROOT / "model" / "pdh_model.sv"
PROBE = """`timescale 1ns/1ps
module fit_probe;
    real vin = 0.2, vth = 0.25, vout, hold;
    logic wi = 1, wg = 0, rs = 1, os = 0, pk;
    pdh_model dut(.vin(vin), .vth(vth), .wi(wi), .wg(wg), .rs(rs), .os(os), .pk(pk),
                  .vout(vout), .hold(hold));
    initial begin
        #1;
        $display("loaded %0d %0d %0d %.9g %.9g %.9g", dut.levels, dut.ota_points, dut.m1_points,
                 dut.c_p, dut.m1_gate[4][13], dut.cmp_delay);
        $finish;
    end
endmodule
"""


def builtin_lines():
    """The model's built-in fit as (name, value text) pairs, read from its source."""
    block = builtin_fit.BLOCK.search(MODEL.read_text())
    assert block, "no built-in fit in the model"
    return [tuple(line.strip().strip(",").strip('"').split())
            for line in block.group(0).splitlines() if line.strip().startswith('"')]


def edited(pairs, drop=(), change=None, extra=()):
    change = change or {}
    lines = [f"{name} {change.get(name, value)}" for name, value in pairs if name not in drop]
    return "\n".join(lines + list(extra)) + "\n"


def expected_line(pairs):
    values = dict(pairs)
    return (f"loaded {values['levels']} {values['ota_points']} {values['m1_points']} "
            f"{float(values['c_p']):.9g} {float(values['m1_gate_4_13']):.9g} "
            f"{float(values['cmp_delay']):.9g}")


def bad_fits(pairs):
    """Fit files that the model must refuse, with a part of its message."""
    return {
        "garbled": (edited(pairs, change={"levels": "five"}), "not of the form"),
        "unknown": (edited(pairs, extra=["ota_gain_0 3"]), "unknown fit parameter"),
        "index": (edited(pairs, extra=["ota_ft_1_9 3e8"]), "index out of range"),
        "scalar": (edited(pairs, drop=["c_h"]), "scalar parameter unset"),
        "level": (edited(pairs, drop=["step_3"]), "level 3 unset"),
        "levels": (edited(pairs, change={"levels": "9"}), "out of range"),
        "rising": (edited(pairs, change={"level_1": "0.25"}), "level_1 does not rise"),
        "current": (edited(pairs, change={"m1_current_3": "1e-09"}), "not rising"),
        "gate": (edited(pairs, change={"m1_gate_2_5": "1.4"}), "not falling"),
        "out": (edited(pairs, change={"ota_out_1_2": "0.5"}), "does not rise"),
        "q": (edited(pairs, change={"ota_q_2_1": "-1"}), "not positive"),
        "empty": ("", "is empty"),
    }


def test_builtin_fit_is_the_generators_own_output():
    pairs = builtin_lines()
    assert len(pairs) > 200 and all(len(pair) == 2 for pair in pairs)
    run = MODEL.read_text().split("from the fit file of ", 1)[1].split(";\n", 1)[0]
    assert builtin_fit.builtin_block(pairs, run) in MODEL.read_text()


def test_builtin_fit_generator_refuses_garbled_files(tmp_path):
    fit = tmp_path / "pdh_fit.txt"
    fit.write_text("vdd 1.8\nlevels\n")
    with pytest.raises(ValueError):
        builtin_fit.read_fit(fit)
    fit.write_text("vdd nan\n")
    with pytest.raises(ValueError):
        builtin_fit.read_fit(fit)
    fit.write_text("\n")
    with pytest.raises(ValueError):
        builtin_fit.read_fit(fit)


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request, tmp_path_factory):
    """The probe built in one simulator: its folder and the command that runs it."""
    folder = tmp_path_factory.mktemp(f"{request.param}_probe")
    (folder / "fit_probe.sv").write_text(PROBE)
    if request.param == "icarus":
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "probe.vvp"),
                        str(folder / "fit_probe.sv"), str(MODEL)], check=True)
        return folder, ["vvp", "-n", str(folder / "probe.vvp")]
    # built as the record is built
    status, output = verilator.run_verilator("probe", "fit_probe", [folder / "fit_probe.sv", MODEL],
                                             folder)
    assert status == 0, output
    return folder, [str(folder / "probe.obj" / "Vfit_probe")]


def probe(command, folder, text=None, name="pdh_fit.txt"):
    args = list(command)
    if text is not None:
        (folder / name).write_text(text)
    if name:
        args.append(f"+pdh_fit={folder / name}")
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_model_loads_the_builtin_and_the_same_file_alike(simulator):
    folder, command = simulator
    pairs = builtin_lines()
    for text, name in ((None, None), (edited(pairs), "pdh_fit.txt")):
        status, output = probe(command, folder, text, name)
        assert status == 0 and expected_line(pairs) in output, output


def test_model_refuses_missing_and_bad_fit_files(simulator):
    folder, command = simulator
    status, output = probe(command, folder, name="absent.txt")
    assert status != 0 and "cannot open fit file" in output and "loaded" not in output
    for case, (text, message) in bad_fits(builtin_lines()).items():
        status, output = probe(command, folder, text, f"{case}.txt")
        assert status != 0 and message in output and "loaded" not in output, (case, output)
