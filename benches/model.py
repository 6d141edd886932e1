"""Real-number model of pdh: block runs of the drawn cell at the corner, the model's fit from
them, the model against the transistor peak deck at five amplitudes, and the 10,000-pulse
record on that fit (a signoff command bench with cell = ["pdh", "bias"]; it prints
agreement_mv and the record_* figures and writes pdh_fit.txt, model_agreement.csv,
record.log and record_errors.csv in $SIGNOFF_DIR)."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loopgain  # noqa: E402
from loopgain import LoopError  # noqa: E402
from record import RecordError, print_figures, run_record  # noqa: E402
from measure.peak import measure_peak  # noqa: E402
from measure.waveform import MeasureError, read_waveform  # noqa: E402

LEVELS = [0.3, 0.55, 0.8, 1.05, 1.3]
IV_CURRENTS = [1e-9, 2e-9, 5e-9, 1e-8, 2e-8, 5e-8, 1e-7, 2e-7, 5e-7,
               1e-6, 2e-6, 5e-6, 1e-5, 2e-5]
AC_CURRENTS = [1e-8, 1e-7, 1e-6, 1e-5]
AC_BAND = (3e5, 1.5e8)
Z_CURRENT = 1e-7
Z_LEVEL = 0.8
TPEAK = 500e-9
STARTS = [0.4e-6, 5.4e-6, 10.4e-6, 15.4e-6, 20.4e-6]
AMPLITUDES = [0.1, 0.35, 0.6, 0.85, 1.1]
BASELINE = 0.2
SAMPLE_DELAY = 440e-9
WORKERS = 2
ICARUS_TIMEOUT_S = 1800

# turn run: one segment a level, times in ns from the segment's start
SEGMENT_NS = 5200
ARM_NS = 200
RAMP_NS = (300, 1800)
DROP_NS = 3300
DROP_V = 0.02
TURN_NS = 3400
OS_NS = (4100, 4700)
RESET_NS = 4700
WRITE_AGAIN_NS = 4800
HOLD_CURRENT = 30e-9

# comparator ramps, V/s
RAMP_RATES = [2e6, 10e6, 50e6]
DELAY_RATE = 10e6


class FitError(Exception):
    """A block run that gives no value, or a fit that does not converge."""


# ---------------------------------------------------------------------------------------
# decks


def deck_head(title, header, netlist, subckt_file):
    return f"""\
{title}
.include "{header}"
.include "{netlist}"
.include "{subckt_file}"
{loopgain.bias_block()}"""


def label(value):
    return f"{value:.0e}".replace("-", "m").replace("+", "")


def write_deck(broken, header, netlist, subckt_file):
    lines = []
    for level in LEVELS:
        lines.append(f"alter vinsrc dc = {level:g}")
        for current in IV_CURRENTS:
            lines += [f"alter iload dc = {current:g}", "op",
                      "let pout = v(xdut.out)",
                      "let pdiff = (v(hold) - v(vin))*1e6",
                      f'echo "iv {level:g} {current:g} $&pout $&pdiff" >> write.txt']
            if current in AC_CURRENTS:
                stem = f"ota_{level:g}_{label(current)}".replace(".", "v")
                lines += ["ac dec 40 100k 3g",
                          "let a = v(xdut.out)/v(lgbrk)",
                          "let are = real(a)", "let aim = imag(a)",
                          f"wrdata {stem}.dat are aim"]
    lines += [f"alter vinsrc dc = {Z_LEVEL:g}", f"alter iload dc = {Z_CURRENT:g}",
              "alter @vac[acmag] = 0", "alter @iinj[acmag] = 1",
              "ac dec 40 100k 3g",
              "let zre = real(v(hold))", "let zim = imag(v(hold))",
              "wrdata hold_z.dat zre zim"]
    control = "\n".join(lines)
    return f"""{deck_head("Model fit: OTA open loop in WRITE, M1 against its gate, hold network",
                          header, netlist, subckt_file)}
vinsrc src 0 0.8
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 {{vdd}}
vwg wg 0 {{vdd}}
vrs rs 0 0
vos os 0 0
{loopgain.instance_line(broken, {"hold": "hold", loopgain.NEW_NET: loopgain.NEW_NET})}
cadc pdd_out 0 3p

* DC through 1 GH from hold to the OTA input gates, AC drive through 1 F
lbreak hold {loopgain.NEW_NET} 1g
cinj {loopgain.NEW_NET} ac 1
vac ac 0 dc 0 ac 1
iload hold 0 1n
iinj 0 hold dc 0 ac 0

.save v(xdut.out) v(hold) v(vin) v(lgbrk)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{control}
.endc
.end
"""


def read_deck(broken, header, netlist, subckt_file, vdd):
    lines = []
    for level in LEVELS:
        lines += [f"alter vhold dc = {level:g}",
                  "alter vwi dc = 0", "alter vwg dc = 0", f"alter vinsrc dc = {BASELINE:g}",
                  "op",
                  "let pout = (v(xdut.out) - v(hold))*1e6",
                  "let pleak = i(vhold)*1e15",
                  f'echo "read {level:g} $&pout $&pleak" >> read.txt',
                  f"alter vwi dc = {vdd:g}",
                  f"alter vinsrc dc = {level - 0.05:g}", "op", "let phigh = v(xdut.out)",
                  f'echo "rail_high {level:g} $&phigh" >> read.txt',
                  f"alter vinsrc dc = {level + 0.05:g}", "op", "let plow = v(xdut.out)",
                  f'echo "rail_low {level:g} $&plow" >> read.txt']
    control = "\n".join(lines)
    return f"""{deck_head("Model fit: READ offset, leakage into hold and the OTA's rails",
                          header, netlist, subckt_file)}
vinsrc src 0 {BASELINE:g}
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 0
vwg wg 0 0
vrs rs 0 0
vos os 0 0
vhold hold 0 0.8
{loopgain.instance_line(broken, {"hold": "hold", loopgain.NEW_NET: "hold"})}
cadc pdd_out 0 3p

.control
set wr_singlescale
option numdgt=7
{control}
.endc
.end
"""


def raised_cosine(t0, t1, v0, v1, points=40):
    rows = []
    for k in range(points + 1):
        share = k / points
        rows.append((t0 + share * (t1 - t0), v0 + (v1 - v0) * 0.5 * (1 - math.cos(math.pi * share))))
    return rows


def pwl(points):
    text = " ".join(f"{t * 1e-9:.6g} {v:.6g}" for t, v in points)
    return f"pwl({text})"


def turn_sources():
    """PWL points of vin, iload and the phases for the turn run, one segment a level."""
    vin, load, rs, wi, wg, os_ = [(0, BASELINE)], [(0, HOLD_CURRENT)], [], [], [], []
    high, low = 1.0, 0.0
    rs.append((0, high))
    wi.append((0, high))
    wg.append((0, low))
    os_.append((0, low))
    for index, level in enumerate(LEVELS):
        s = index * SEGMENT_NS
        rs += [(s + ARM_NS, high), (s + ARM_NS + 1, low)]
        wg += [(s + ARM_NS + 20, low), (s + ARM_NS + 21, high)]
        vin += raised_cosine(s + RAMP_NS[0], s + RAMP_NS[1], BASELINE, level)
        vin += [(s + DROP_NS, level), (s + DROP_NS + 20, level - DROP_V)]
        load += [(s + DROP_NS, HOLD_CURRENT), (s + DROP_NS + 1, 0.0)]
        wg += [(s + TURN_NS, high), (s + TURN_NS + 1, low)]
        wi += [(s + TURN_NS + 20, high), (s + TURN_NS + 21, low)]
        os_ += [(s + OS_NS[0], low), (s + OS_NS[0] + 1, high),
                (s + OS_NS[1], high), (s + OS_NS[1] + 1, low)]
        rs += [(s + RESET_NS, low), (s + RESET_NS + 1, high)]
        vin += [(s + RESET_NS, level - DROP_V), (s + RESET_NS + 100, BASELINE)]
        wi += [(s + WRITE_AGAIN_NS, low), (s + WRITE_AGAIN_NS + 1, high)]
        load += [(s + SEGMENT_NS - 1, 0.0), (s + SEGMENT_NS, HOLD_CURRENT)]
    return vin, load, rs, wi, wg, os_


def logic_pwl(points, vdd):
    return pwl([(t, v * vdd) for t, v in points])


def turn_deck(broken, header, netlist, subckt_file, vdd):
    vin, load, rs, wi, wg, os_ = turn_sources()
    stop = len(LEVELS) * SEGMENT_NS
    return f"""{deck_head("Model fit: static WRITE, the turn to READ, a read into 3 pF, reset",
                          header, netlist, subckt_file)}
vinsrc src 0 {pwl(vin)}
rsrc src vin 2k
vth vthsrc 0 0.25
rvth vthsrc vth 1k
vrs rs 0 {logic_pwl(rs, vdd)}
vwi wi 0 {logic_pwl(wi, vdd)}
vwg wg 0 {logic_pwl(wg, vdd)}
vos os 0 {logic_pwl(os_, vdd)}
iload hold 0 {pwl(load)}
{loopgain.instance_line(broken, {"hold": "hold", loopgain.NEW_NET: "hold"})}
cadc pdd_out 0 3p
cwvin vin 0 30f

.save v(src) v(hold) v(xdut.out) v(pdd_out) v(wi)
.tran 0.5n {stop}n 0 2n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata turn.dat v(src) v(hold) v(xdut.out) v(pdd_out) v(wi)
.endc
.end
"""


def comparator_deck(broken, header, netlist, subckt_file, vdd):
    points = [(0, 0.8)]
    t = 200.0
    for rate in RAMP_RATES:
        span = 1.0 / rate * 1e9       # ns for 1 V
        points += [(t, 0.8), (t + span, 1.8), (t + span + 300, 1.8), (t + span + 301, 0.8)]
        t += span + 600
    return f"""{deck_head("Model fit: comparator threshold and delay on the OTA output",
                          header, netlist, subckt_file)}
vinsrc src 0 {BASELINE:g}
rsrc src vin 2k
vth vth 0 0.25
* empty, so the hold node is tied to vth while the OTA output rests high
vwi wi 0 {{vdd}}
vwg wg 0 0
vrs rs 0 {{vdd}}
vos os 0 0
vdrive drive 0 {pwl(points)}
rdrive drive cmp 2k
{loopgain.instance_line(broken, {"out": "out", loopgain.NEW_NET: "cmp"})}
cadc pdd_out 0 3p

.save v(cmp) v(pk)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vdrive 0.8 1.8 5m
let half = {vdd / 2:g}
meas dc coarse when v(pk)=half rise=1
let low = coarse - 0.01
let high = coarse + 0.01
dc vdrive $&low $&high 0.05m
wrdata comparator_dc.dat v(cmp) v(pk)
tran 0.2n {t:g}n
wrdata comparator_tran.dat v(cmp) v(pk)
.endc
.end
"""


def peak_deck(header, netlist):
    """benches/peak.sp with its cell includes replaced by the corner's header and netlist."""
    text = (ROOT / "benches" / "peak.sp").read_text()
    lines, replaced = [], 0
    for line in text.splitlines():
        if re.match(r"\s*\.include\s+\S*cells/", line, re.I):
            if replaced == 0:
                lines += [f'.include "{header}"', f'.include "{netlist}"']
            replaced += 1
            continue
        lines.append(line)
    if replaced != 2:
        raise FitError(f"benches/peak.sp has {replaced} cell includes, expected 2")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------
# reading the runs


def echo_rows(path, tag, count):
    """Rows of numbers that a deck's control block echoed into a file after a tag."""
    if not Path(path).is_file():
        raise FitError(f"{Path(path).name} was not written")
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                values = [float(v) for v in fields[1:]]
            except ValueError:
                raise FitError(f"{Path(path).name}: unparsed line {line!r}") from None
            if len(values) != count or not all(math.isfinite(v) for v in values):
                raise FitError(f"{Path(path).name}: unparsed line {line!r}")
            rows.append(values)
    if not rows:
        raise FitError(f"{Path(path).name}: no '{tag}' lines")
    return np.array(rows)


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise FitError(f"{path.name} is empty")
    header = [loopgain_name(n) for n in lines[0].split()]
    for name in names:
        if name not in header:
            raise FitError(f"{path.name} has no column {name} ({' '.join(header)})")
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path.name} holds a value that is no number") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(header):
        raise FitError(f"{path.name}: rows do not match its {len(header)} columns")
    if not np.isfinite(data).all():
        raise FitError(f"{path.name} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in header}


def loopgain_name(name):
    name = name.strip().lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# ---------------------------------------------------------------------------------------
# fitting


def levenberg(residual, start, iterations=300, tolerance=1e-12):
    """Least squares over the logarithms of positive parameters (Levenberg-Marquardt)."""
    p = np.array(start, float)
    if (p <= 0).any():
        raise FitError("a start value is not positive")
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            moved = p.copy()
            moved[k] *= 1 + 1e-6
            jacobian[:, k] = (residual(moved) - r) / math.log(1 + 1e-6)
        gradient = jacobian.T @ r
        normal = jacobian.T @ jacobian
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p * np.exp(np.clip(step, -5, 5))
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if math.isfinite(cost_trial) and cost_trial < cost:
                done = cost - cost_trial < tolerance * cost
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or done:
            break
    return p, cost


def ota_response(params, frequency):
    """Integrator with its zero and a pole pair: ft/jf (1 + jf/fz)/(1 + jf/(q fp) - (f/fp)^2)."""
    ft, fz, fp, q = params
    s = 1j * np.asarray(frequency) 
    return (ft / s) * (1 + s / fz) / (1 + s / (q * fp) + (s / fp) ** 2)


def fit_ota(frequency, response, band=AC_BAND):
    """ft, fz, fp and q of the OTA's open loop over the band, and the rms misfit (neper)."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8:
        raise FitError("fewer than eight points of the OTA response in the fit band")
    f, a = frequency[inside], response[inside]
    if not np.isfinite(a).all() or (a == 0).any():
        raise FitError("the OTA response holds a zero or a value that is not finite")

    # start: the integrator from the lowest points, the zero where |A| f doubles
    ft0 = float(np.median(np.abs(a[:5]) * f[:5]))
    flat = np.abs(a) * f > 2 * ft0
    fz0 = float(f[np.argmax(flat)]) if flat.any() else band[1] / 3
    def residual(p):
        ratio = np.log(ota_response(p, f) / a)
        return np.r_[ratio.real, ratio.imag]
    best = None
    for fp0 in (2 * band[1], 4 * band[1]):
        for q0 in (0.7, 1.5):
            p, cost = levenberg(residual, [ft0, fz0, fp0, q0])
            if best is None or cost < best[1]:
                best = (p, cost)
    p, cost = best
    rms = math.sqrt(cost / (2 * f.size))
    return {"ft": p[0], "fz": p[1], "fp": p[2], "q": p[3]}, rms


def loop_held(level, gate, diff, vlow, vhigh, band=2e-3, margin=0.05):
    """Operating points at which the WRITE loop held hold at vin plus its own offset.

    The OTA output must sit inside its rails, and hold - vin within band of the level's
    median over those points. The offset itself is not bounded, since the fit carries it.
    """
    level, gate, diff = (np.asarray(v, float) for v in (level, gate, diff))
    inside = (gate > vlow + margin) & (gate < vhigh - margin)
    held = np.zeros(level.shape, bool)
    for lv in np.unique(level):
        rows = inside & (level == lv)
        if rows.any():
            held |= rows & (np.abs(diff - np.median(diff[rows])) < band)
    return held


def m1_table(level, current, gate, good, levels=LEVELS, least=8):
    """M1's gate voltage at each current on each level, as fit entries.

    Only the currents at which every level's loop held hold at vin are kept, and the gate
    voltage must fall as the current rises.
    """
    level, current, gate, good = (np.asarray(v) for v in (level, current, gate, good))
    kept = [c for c in sorted(set(current[good]))
            if all(((level == lv) & (current == c) & good).any() for lv in levels)]
    if len(kept) < least:
        raise FitError(f"only {len(kept)} currents of M1 hold at every level")
    table = {"m1_points": len(kept)}
    for k, c in enumerate(kept):
        table[f"m1_current_{k}"] = float(c)
    for i, lv in enumerate(levels):
        gates = [float(gate[(level == lv) & (current == c) & good][0]) for c in kept]
        if any(b >= a for a, b in zip(gates, gates[1:])):
            raise FitError(f"M1's gate voltage does not fall as its current rises at {lv:g} V")
        for k, g in enumerate(gates):
            table[f"m1_gate_{i}_{k}"] = g
    return table


def hold_impedance(params, frequency):
    cp, ch, rh = params
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (s * cp + 1 / (rh + 1 / (s * ch)))


def fit_hold(frequency, impedance, band=(1e5, 1e9)):
    """c_p, c_h and r_h of the hold node from its impedance, and the rms misfit (neper)."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8:
        raise FitError("fewer than eight points of the hold impedance in the fit band")
    f, z = frequency[inside], impedance[inside]
    if not np.isfinite(z).all() or (z == 0).any():
        raise FitError("the hold impedance holds a zero or a value that is not finite")
    s = 2j * np.pi * f
    total = float(np.median((1 / (z[:3] * s[:3])).real))
    fast = float((1 / (z[-1] * s[-1])).real)
    conductance = float((1 / z[-1]).real)
    if total <= 0 or fast <= 0 or conductance <= 0 or fast >= total:
        raise FitError("the hold impedance is not that of two capacitors and a resistor")
    def residual(p):
        ratio = np.log(hold_impedance(p, f) / z)
        return np.r_[ratio.real, ratio.imag]
    p, cost = levenberg(residual, [fast, total - fast, 1 / conductance])
    return {"c_p": p[0], "c_h": p[1], "r_h": p[2]}, math.sqrt(cost / (2 * f.size))


def first_crossing(time, values, level, rising, after=0.0):
    above = values >= level
    index = np.flatnonzero((time[:-1] >= after) & ((~above[:-1] & above[1:]) if rising
                                                   else (above[:-1] & ~above[1:])))
    if not index.size:
        return None
    i = index[0]
    return time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])


def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise FitError(f"no sample at {t * 1e9:.1f} ns")
    return float(np.interp(t, time, values))


def settle_fit(time, values, start, stop, final):
    """Slew rate and time constant of a settling waveform between start and stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    if t.size < 10:
        raise FitError("too few samples of a settling waveform")
    error = np.abs(v - final)
    slope = np.abs(np.diff(v) / np.diff(t))
    slew = float(slope.max())
    # the exponential tail, between 30 mV and 0.3 mV from the final value
    tail = (error < 0.03) & (error > 3e-4)
    first = np.argmax(tail) if tail.any() else None
    if first is None or tail.sum() < 5:
        raise FitError("the settling waveform has no exponential tail")
    t_tail, e_tail = t[tail], np.log(error[tail])
    fit = np.polyfit(t_tail - t_tail[0], e_tail, 1)
    if fit[0] >= 0:
        raise FitError("the settling waveform does not settle")
    return slew, -1.0 / fit[0]


def fit_turn(wave, vdd, c_total):
    """Per level: gate-drain coupling, hold step at the turn, READ settling and reset."""
    time = wave["time"]
    hold, out, pdd, src = wave["hold"], wave["xdut.out"], wave["pdd_out"], wave["src"]
    rows = []
    for index, level in enumerate(LEVELS):
        s = index * SEGMENT_NS * 1e-9
        at = lambda ns: s + ns * 1e-9  # noqa: E731
        hold_static = value_at(time, hold, at(DROP_NS - 1))
        out_static = value_at(time, out, at(DROP_NS - 1))
        vin_static = value_at(time, src, at(DROP_NS - 1))
        hold_before = value_at(time, hold, at(TURN_NS - 1))
        out_before = value_at(time, out, at(TURN_NS - 1))
        hold_after = value_at(time, hold, at(OS_NS[1] - 1))
        out_after = value_at(time, pdd, at(OS_NS[1] - 1))
        if out_before - out_static < 0.05:
            raise FitError(f"level {level:g}: the OTA output did not rise when vin stepped down")
        coupling = (hold_before - hold_static) / (out_before - out_static) * c_total
        read_slew, read_tau = settle_fit(time, pdd, at(OS_NS[0]), at(OS_NS[1] - 1),
                                         value_at(time, pdd, at(OS_NS[1] - 1)))
        # reset: from rs rising to within 1 mV of vth
        start = at(RESET_NS)
        reset_error = np.abs(hold - 0.25)
        late = (time > start + 2e-9) & (time < at(SEGMENT_NS))
        inside = np.flatnonzero(late & (reset_error < 1e-3))
        if not inside.size:
            raise FitError(f"level {level:g}: hold not reset to within 1 mV of vth")
        reset_time = time[inside[0]] - start
        initial = abs(hold_after - 0.25)
        reset_ohm = reset_time / (c_total * math.log(max(initial, 2e-3) / 1e-3))
        # the OTA's upward slew in WRITE after the cell is freed
        freed = (time > at(WRITE_AGAIN_NS)) & (time < at(WRITE_AGAIN_NS) + 150e-9)
        slope = np.diff(out[freed]) / np.diff(time[freed])
        rows.append({
            "level": level, "hold_static": hold_static, "out_static": out_static,
            "vin_static": vin_static, "out_rail": out_before, "coupling": coupling,
            "step": hold_after - hold_before, "read_offset": out_after - hold_after,
            "read_slew": read_slew, "read_tau": read_tau, "reset_ohm": reset_ohm,
            "write_slew": float(slope.max()) if slope.size else float("nan"),
        })
    return rows


def fit_comparator(dc, tran, vdd):
    half = vdd / 2
    # cmp rises with the sweep, so it serves as the sweep's axis
    trip = first_crossing(dc["cmp"], dc["pk"], half, True)
    if trip is None:
        raise FitError("the comparator never trips in the DC sweep")
    time, cmp, pk = tran["time"], tran["cmp"], tran["pk"]
    delays = {}
    after = 0.0
    for rate in RAMP_RATES:
        cross = first_crossing(time, cmp, trip, True, after)
        edge = first_crossing(time, pk, half, True, after)
        if cross is None or edge is None:
            raise FitError(f"no comparator edge on the {rate / 1e6:g} V/us ramp")
        delays[rate] = edge - cross
        after = first_crossing(time, cmp, trip, False, cross) or cross
    return trip, delays


# ---------------------------------------------------------------------------------------
# the fit file


def fit_file_text(fit):
    lines = []
    for name, value in fit.items():
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def build_fit(vdd, write_log, ota_files, z_file, read_log, turn_wave, cmp_dc, cmp_tran):
    """Every model parameter from the block runs; returns (fit, notes)."""
    notes = []
    fit = {"vdd": vdd}

    # M1 and the WRITE offset from the operating points
    iv = echo_rows(write_log, "iv", 4)          # level, current, out, hold - vin (uV)
    gate, current, level, diff = iv[:, 2], iv[:, 1], iv[:, 0], iv[:, 3] * 1e-6
    vlow = float(echo_rows(read_log, "rail_low", 2)[:, 1].max())
    vhigh = float(echo_rows(read_log, "rail_high", 2)[:, 1].min())
    good = loop_held(level, gate, diff, vlow, vhigh)
    if good.sum() < 10:
        raise FitError(f"only {good.sum()} operating points of M1 have the loop closed")
    table = m1_table(level, current, gate, good)
    fit.update(table)
    kept = [table[f"m1_current_{k}"] for k in range(table["m1_points"])]
    slope = (table["m1_gate_2_0"] - table["m1_gate_2_1"]) / math.log(kept[1] / kept[0])
    notes.append(f"M1: {len(kept)} currents from {kept[0]:g} to {kept[-1]:g} A, "
                 f"{slope * 1e3:.1f} mV a neper at the lowest at 0.8 V")
    fit.update({"ota_vlow": vlow, "ota_vhigh": vhigh})

    # DC gain and WRITE offset at each level, from the lowest currents (out near the peak)
    fit["levels"] = len(LEVELS)
    for i, lv in enumerate(LEVELS):
        rows = good & (level == lv)
        if rows.sum() < 3:
            raise FitError(f"level {lv:g}: too few operating points")
        slope = np.polyfit(diff[rows], gate[rows], 1)[0]
        a0 = abs(slope)
        if not math.isfinite(a0) or a0 < 100:
            raise FitError(f"level {lv:g}: DC gain {a0:.3g} from the operating points")
        low = rows & (current <= 1e-8)
        # out = a0 (hold - vin + vos)
        vos = float(np.mean(gate[low] / a0 - diff[low])) if low.any() else float(
            np.mean(gate[rows] / a0 - diff[rows]))
        fit[f"level_{i}"] = lv
        fit[f"ota_a0_{i}"] = a0
        fit[f"write_vos_{i}"] = vos
    offsets = [-fit[f"write_vos_{i}"] * 1e3 for i in range(len(LEVELS))]
    notes.append("WRITE: hold - vin = " + ", ".join(f"{v:+.2f}" for v in offsets)
                 + f" mV at {', '.join(f'{lv:g}' for lv in LEVELS)} V")

    # OTA open loop, per level and current
    fit["ota_points"] = len(AC_CURRENTS)
    worst = 0.0
    for i, lv in enumerate(LEVELS):
        outs = []
        for j, cur in enumerate(AC_CURRENTS):
            path = ota_files[(lv, cur)]
            data = read_columns(path, ["frequency", "are", "aim"])
            params, rms = fit_ota(data["frequency"], data["are"] + 1j * data["aim"])
            worst = max(worst, rms)
            row = np.flatnonzero((level == lv) & (current == cur))
            if not row.size:
                raise FitError(f"no operating point at {lv:g} V, {cur:g} A")
            outs.append((float(gate[row[0]]), params))
        outs.sort(key=lambda item: item[0])
        for j, (out, params) in enumerate(outs):
            fit[f"ota_out_{i}_{j}"] = out
            for key in ("ft", "fz", "fp", "q"):
                fit[f"ota_{key}_{i}_{j}"] = params[key]
    notes.append(f"OTA: worst rms misfit {worst:.3f} neper over {AC_BAND[0]:g} to {AC_BAND[1]:g} Hz")

    # hold network
    z = read_columns(z_file, ["frequency", "zre", "zim"])
    hold, hold_rms = fit_hold(z["frequency"], z["zre"] + 1j * z["zim"])
    fit.update(hold)
    c_total = hold["c_p"] + hold["c_h"]
    notes.append(f"hold network: rms misfit {hold_rms:.3f} neper, {c_total * 1e12:.3f} pF in all")

    # READ offset and leakage
    read = echo_rows(read_log, "read", 3)       # level, out - hold (uV), i(vhold) (fA)
    for i, lv in enumerate(LEVELS):
        row = np.flatnonzero(np.isclose(read[:, 0], lv))
        if not row.size:
            raise FitError(f"no READ point at {lv:g} V")
        offset = read[row[0], 1] * 1e-6
        a0 = fit[f"ota_a0_{i}"]
        # out = a0/(1 + a0) (hold + vos)
        fit[f"read_vos_{i}"] = (lv + offset) * (1 + a0) / a0 - lv
    middle = np.flatnonzero(np.isclose(read[:, 0], 0.8))
    # i(vhold) flows from hold into the source: the cell pushes hold up by that current
    fit["leak_v_per_s"] = float(read[middle[0], 2]) * 1e-15 / c_total

    # turn to READ, settling and reset
    turn = fit_turn(turn_wave, vdd, c_total)
    coupling = float(np.median([row["coupling"] for row in turn]))
    if not 0 < coupling < 0.2 * hold["c_p"]:
        raise FitError(f"gate-drain coupling of {coupling * 1e15:.2f} fF is not plausible")
    fit["c_gd"] = coupling
    for i, row in enumerate(turn):
        fit[f"step_{i}"] = row["step"]
    fit["read_tau"] = float(np.median([row["read_tau"] for row in turn]))
    fit["read_slew"] = float(np.median([row["read_slew"] for row in turn]))
    fit["reset_ohm"] = float(np.median([row["reset_ohm"] for row in turn]))
    slews = [row["write_slew"] for row in turn if math.isfinite(row["write_slew"])]
    if not slews:
        raise FitError("no WRITE slew after the reset")
    fit["ota_slew"] = float(np.median(slews))

    # comparator
    trip, delays = fit_comparator(cmp_dc, cmp_tran, vdd)
    fit["cmp_vth"] = trip
    fit["cmp_delay"] = delays[DELAY_RATE]
    notes.append("comparator delay " + ", ".join(f"{d * 1e9:.2f} ns at {r / 1e6:g} V/us"
                                                 for r, d in delays.items()))
    return fit, notes, turn


# ---------------------------------------------------------------------------------------
# the model in Icarus


def model_testbench():
    """Testbench of the model with the peak deck's pulses and phase timing."""
    tp = TPEAK * 1e9
    lines = ["`timescale 1ns/1ps", "module model_peak;", "    wire real vin, vout, hold;",
             "    real vth = 0.25;", "    logic wi, wg, rs, os;", "    wire pk;",
             "    shaper_source source(.vin(vin));",
             "    pdh_model pdh(.vin(vin), .vth(vth), .wi(wi), .wg(wg), .rs(rs), .os(os),",
             "                   .pk(pk), .vout(vout), .hold(hold));",
             "    initial begin",
             f"        source.tpeak = {tp:.1f};",
             "        wi = 1; wg = 0; rs = 1; os = 0;"]
    for start, amplitude in zip(STARTS, AMPLITUDES):
        lines.append(f"        source.add_pulse({start * 1e9 + tp:.1f}, {amplitude:g});")
    lines.append("    end")
    # the deck's 1 ns edges cross mid-level half a nanosecond after they start
    lines.append("    initial begin")
    for index, start in enumerate(STARTS):
        s = start * 1e9
        lines += [
            f"        #({s - 300 + 0.5:.1f} - $realtime) rs = 0;",
            f"        #({s - 280 + 0.5:.1f} - $realtime) wg = 1;",
            f"        #({s + tp + 100 + 0.5:.1f} - $realtime) wg = 0;",
            f"        #({s + tp + 120 + 0.5:.1f} - $realtime) wi = 0;",
            f"        #({s + tp + 2000 + 0.5:.1f} - $realtime) os = 1;",
            f"        #({s + tp + 2000 + 0.5 + SAMPLE_DELAY * 1e9:.1f} - $realtime);",
            f'        $display("read {index} %.9f %.9f", vout, source.true_peak({s + tp:.1f}));',
            f"        #({s + tp + 2600 + 0.5:.1f} - $realtime) begin os = 0; rs = 1; end",
            f"        #({s + tp + 2700 + 0.5:.1f} - $realtime) wi = 1;",
        ]
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_model(folder, fit_path):
    bench = folder / "model_peak.sv"
    bench.write_text(model_testbench())
    binary = folder / "model_peak.vvp"
    sources = [ROOT / "model" / "pdh_model.sv", ROOT / "model" / "shaper.sv", bench]
    for source in sources:
        if not source.is_file():
            raise FitError(f"{source} is missing")
    log = folder / "model_peak.log"
    with open(log, "w") as stream:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                               stdout=stream, stderr=subprocess.STDOUT)
        if build.returncode != 0:
            raise FitError(f"iverilog failed; see {log}")
        run = subprocess.run(["vvp", "-n", str(binary), f"+pdh_fit={fit_path}"], cwd=folder,
                             stdout=stream, stderr=subprocess.STDOUT, timeout=ICARUS_TIMEOUT_S)
    text = log.read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M | re.I):
        raise FitError(f"the model run failed; see {log}")
    reads = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "read":
            try:
                reads[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except (ValueError, IndexError):
                raise FitError(f"model_peak.log: unparsed line {line!r}") from None
    if sorted(reads) != list(range(len(AMPLITUDES))):
        raise FitError(f"the model read {len(reads)} pulses of {len(AMPLITUDES)}")
    return [(reads[k][0] - reads[k][1]) for k in range(len(AMPLITUDES))]


def run_peak(folder, header, netlist):
    deck = folder / "peak.sp"
    deck.write_text(peak_deck(header, netlist))
    data = folder / "peak.dat"
    if data.exists():
        data.unlink()
    loopgain.run_ngspice(deck, folder, "peak")
    try:
        wave = read_waveform(data, ["src", "pk", "out", "os"])
        figures, rows = measure_peak(wave, SAMPLE_DELAY)
    except MeasureError as error:
        raise FitError(f"peak deck: {error}") from None
    if len(rows) != len(AMPLITUDES):
        raise FitError(f"peak deck gave {len(rows)} pulses")
    # the model's testbench repeats the deck's pulses, so they must be the same
    for row, amplitude in zip(rows, AMPLITUDES):
        if abs(row["truth_v"] - BASELINE - amplitude) > 1e-3:
            raise FitError(f"benches/peak.sp has a {row['truth_v']:.3f} V peak where the model "
                           f"bench expects {BASELINE + amplitude:.3f} V")
    return [row["error_mv"] * 1e-3 for row in rows], [row["truth_v"] for row in rows]


# ---------------------------------------------------------------------------------------
# bench


def agreement(transistor, model):
    """Largest absolute difference of the per-amplitude errors; equal lengths required."""
    if len(transistor) != len(model) or not transistor:
        raise FitError("the transistor and model errors differ in count")
    values = [abs(t - m) for t, m in zip(transistor, model)]
    if not all(math.isfinite(v) for v in values):
        raise FitError("an error is not finite")
    return max(values)


def run(args):
    header = loopgain.environment_path(args.header, "SIGNOFF_HEADER", "header")
    netlist = loopgain.environment_path(args.netlist, "SIGNOFF_NETLIST", "netlist")
    folder = loopgain.environment_path(args.dir, "SIGNOFF_DIR", "run folder")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    for path in (header, netlist):
        if not path.is_file():
            raise FitError(f"{path} is missing")

    text = netlist.read_text()
    schematic = loopgain.schematic_text(str(ROOT / "cells" / "*.spice"))
    write_cell = loopgain.rewrite(text, "hold", ["hold"], schematic, new_name="pdh_fit_hold")
    cmp_cell = loopgain.rewrite(text, "out", ["out"], schematic, ota="comparator",
                                new_name="pdh_fit_out")
    (folder / "pdh_fit_hold.spice").write_text(write_cell.text)
    (folder / "pdh_fit_out.spice").write_text(cmp_cell.text)

    for stale in list(folder.glob("ota_*.dat")) + [folder / n for n in (
            "hold_z.dat", "turn.dat", "comparator_dc.dat", "comparator_tran.dat",
            "write.txt", "read.txt",
            "pdh_fit.txt", "model_agreement.csv", "record.log", "record_errors.csv")]:
        if stale.exists():
            stale.unlink()

    decks = {
        "turn": turn_deck(write_cell, header, netlist, "pdh_fit_hold.spice", vdd),
        "write": write_deck(write_cell, header, netlist, "pdh_fit_hold.spice"),
        "read": read_deck(write_cell, header, netlist, "pdh_fit_hold.spice", vdd),
        "comparator": comparator_deck(cmp_cell, header, netlist, "pdh_fit_out.spice", vdd),
    }
    for stem, deck in decks.items():
        (folder / f"{stem}.sp").write_text(deck)

    # two ngspice runs at a time, one thread each; the peak deck starts first, being longest
    jobs = ["peak", "turn", "write", "read", "comparator"]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for job in jobs:
            if job == "peak":
                futures[job] = pool.submit(run_peak, folder, header, netlist)
            else:
                futures[job] = pool.submit(loopgain.run_ngspice, folder / f"{job}.sp", folder, job)
        failures = []
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (LoopError, FitError, MeasureError, OSError, subprocess.SubprocessError) as error:
                failures.append(f"{job}: {error}")
    if failures:
        raise FitError("; ".join(failures))

    ota_files = {}
    for lv in LEVELS:
        for cur in AC_CURRENTS:
            ota_files[(lv, cur)] = folder / (f"ota_{lv:g}_{label(cur)}".replace(".", "v") + ".dat")
    turn_wave = read_columns(folder / "turn.dat",
                             ["time", "src", "hold", "xdut.out", "pdd_out", "wi"])
    cmp_dc = read_columns(folder / "comparator_dc.dat", ["cmp", "pk"])
    cmp_tran = read_columns(folder / "comparator_tran.dat", ["time", "cmp", "pk"])
    fit, notes, turn = build_fit(vdd, folder / "write.txt", ota_files, folder / "hold_z.dat",
                                 folder / "read.txt", turn_wave, cmp_dc, cmp_tran)
    fit_path = folder / "pdh_fit.txt"
    fit_path.write_text(fit_file_text(fit))
    for note in notes:
        print(note)

    transistor, truths = results["peak"]
    model = run_model(folder, fit_path)
    figure = agreement(transistor, model)

    with open(folder / "model_agreement.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["amplitude_v", "transistor_error_mv", "model_error_mv", "difference_mv"])
        for truth, t, m in zip(truths, transistor, model):
            writer.writerow([f"{truth:.4f}", f"{t * 1e3:.4f}", f"{m * 1e3:.4f}",
                             f"{(m - t) * 1e3:.4f}"])
    for truth, t, m in zip(truths, transistor, model):
        print(f"peak {truth:.2f} V: transistors {t * 1e3:+.3f} mV, model {m * 1e3:+.3f} mV")
    print(f"agreement_mv = {figure * 1e3:.4f}")

    print_figures(run_record(folder, fit_path))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/model.py",
        description="Fit the pdh model from block runs and compare it with the transistor "
                    "peak deck (a signoff command bench).")
    parser.add_argument("--netlist", help="cells with pdh and bias (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply when $SIGNOFF_VDD is unset")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (LoopError, FitError, MeasureError, RecordError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
