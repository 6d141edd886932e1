"""Tests of the loop break of benches/loopgain.py on small netlists, and of its margin."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("loopgain", ROOT / "benches" / "loopgain.py")
loopgain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loopgain)
LoopError = loopgain.LoopError

HIER = (CASES / "loopgain_hier.spice").read_text()
FLAT = (CASES / "loopgain_flat.spice").read_text()


def body(broken):
    """The element lines of the rewritten subcircuit, lower case, without comment and ends."""
    return [line.lower() for line in broken.text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends"))]


def element(broken, name):
    matches = [line.split() for line in body(broken) if line.split()[0] == name.lower()]
    assert len(matches) == 1, name
    return matches[0]


# ---------------------------------------------------------------------------------------
# hierarchical form


def test_hierarchical_write_moves_the_ota_plus_input_port():
    broken = loopgain.rewrite(HIER, "hold", ["hold"])
    assert broken.form == "hierarchical"
    assert broken.instances == ["xota:inp"]
    assert sorted(d.path for d in broken.moved) == ["xota.xn2", "xota.xp2"]
    assert element(broken, "xota")[1:8] == ["vdd", "vss", "lgbrk", "inn", "out", "ib", "wi"]
    # the rectifier, the wire load and the output switch keep hold and out
    assert element(broken, "xrect")[6] == "hold"
    assert element(broken, "cwhold")[1] == "hold"
    assert broken.ports == ["vdd", "vss", "vin", "pdd_out", "wi", "ib", "hold", "lgbrk"]


def test_hierarchical_follower_moves_the_ota_minus_input_port():
    broken = loopgain.rewrite(HIER, "inn", ["hold", "inn"])
    assert broken.instances == ["xota:inn"]
    assert sorted(d.path for d in broken.moved) == ["xota.xn1", "xota.xp1"]
    assert element(broken, "xota")[3:5] == ["hold", "lgbrk"]
    assert element(broken, "xrect")[4] == "inn"
    assert element(broken, "cwinn")[1] == "inn"
    assert broken.ports[-3:] == ["hold", "inn", "lgbrk"]


def test_rewrite_leaves_the_children_alone():
    # only pdh is copied; ota and rectifier are used as the netlist defines them
    broken = loopgain.rewrite(HIER, "hold", ["hold"], new_name="pdh_writeloop")
    assert broken.text.count(".subckt") == 1
    assert ".subckt pdh_writeloop " in broken.text
    assert broken.text.rstrip().endswith(".ends pdh_writeloop")


def test_a_port_reaching_gates_and_drains_cannot_move():
    text = HIER.replace("XSO out wrt ro vss", "XSO out wrt inp vss")
    with pytest.raises(LoopError, match="cannot be moved whole"):
        loopgain.rewrite(text, "hold", ["hold"])


def test_a_gate_on_hold_outside_the_ota_is_refused():
    # a MOS capacitor on hold would be broken off with the OTA's inputs: at pdh level it is
    # named as outside the OTA, inside the rectifier its port reaches other terminals too
    device = "XMC vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=20.6 ps=20.6"
    text = HIER.replace("cwhold hold vss 10f", device + "\ncwhold hold vss 10f")
    with pytest.raises(LoopError, match="outside the ota in the schematic: xmc"):
        loopgain.rewrite(text, "hold", ["hold"])
    text = HIER.replace(".ends rectifier", device + "\n.ends rectifier")
    with pytest.raises(LoopError, match="xrect.xmc.*cannot be moved whole"):
        loopgain.rewrite(text, "hold", ["hold"])


def test_the_project_schematic_breaks_at_the_ota_inputs():
    cells = "\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.spice")))
    write = loopgain.rewrite(cells, "hold", ["hold"])
    follower = loopgain.rewrite(cells, "inn", ["hold", "inn"])
    assert write.instances == ["xota:inp"]
    assert follower.instances == ["xota:inn"]
    # every pdh port has a bench node
    line = loopgain.instance_line(write, {"hold": "hold", "lgbrk": "lgbrk"})
    assert line.split()[-1] == write.name


# ---------------------------------------------------------------------------------------
# flat form


def test_flat_write_moves_every_finger_of_the_plus_input_devices():
    broken = loopgain.rewrite(FLAT, "hold", ["hold"], schematic_text=HIER)
    assert broken.form == "flat"
    assert sorted(d.path for d in broken.moved) == ["x3", "x4", "x8", "x9"]
    for name in ("x3", "x4", "x8"):
        assert element(broken, name)[2] == "lgbrk"
    # drains, plates, the reset switch and every capacitor stay on hold
    assert element(broken, "x13")[1] == "hold"
    assert element(broken, "x15")[1] == "hold"
    assert element(broken, "x19")[1] == "hold"
    for name in ("c0", "c1", "c2"):
        assert element(broken, name)[1] == "hold"
    assert element(broken, "c6")[2] == "hold"
    assert broken.ports[-2:] == ["hold", "lgbrk"]


def test_flat_continuation_line_is_rewritten_whole():
    broken = loopgain.rewrite(FLAT, "hold", ["hold"], schematic_text=HIER)
    x9 = element(broken, "x9")
    assert x9[1:6] == ["xota_tp", "lgbrk", "xota_fd", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert "w=8" in x9 and "l=0.5" in x9


def test_flat_follower_moves_the_minus_input_devices():
    broken = loopgain.rewrite(FLAT, "inn", ["hold", "inn"], schematic_text=HIER)
    assert sorted(d.path for d in broken.moved) == ["x1", "x2", "x6", "x7"]
    assert element(broken, "x16")[1] == "inn"
    assert element(broken, "c3")[1] == "inn"
    assert broken.ports[-3:] == ["hold", "inn", "lgbrk"]


def test_flat_needs_a_schematic():
    with pytest.raises(LoopError, match="flat and no schematic"):
        loopgain.rewrite(FLAT, "hold", ["hold"])


def test_flat_with_no_gate_on_hold_fails():
    text = FLAT.replace(" hold xota_tn ", " xota_x xota_tn ").replace(
        " hold xota_fb ", " xota_x xota_fb ").replace(
        " hold xota_tp ", " xota_x xota_tp ").replace(" hold xota_fd ", " xota_x xota_fd ")
    with pytest.raises(LoopError, match="no gate found on hold"):
        loopgain.rewrite(text, "hold", ["hold"], schematic_text=HIER)


def test_flat_with_a_finger_missing_fails():
    text = FLAT.replace("X4 xota_tn hold xota_fb", "X4 xota_tn xota_x xota_fb")
    with pytest.raises(LoopError, match="nfet_01v8_lvt l=0.5: total width 4 moved, expected 8"):
        loopgain.rewrite(text, "hold", ["hold"], schematic_text=HIER)


def test_flat_with_one_input_device_missing_fails():
    text = FLAT.replace("X8 xota_fd hold", "X8 xota_fd xota_x").replace(
        "X9 xota_tp hold", "X9 xota_tp xota_x")
    with pytest.raises(LoopError, match="pfet_01v8_lvt l=0.5 did not move"):
        loopgain.rewrite(text, "hold", ["hold"], schematic_text=HIER)


def test_flat_with_an_extra_gate_of_the_same_kind_fails():
    # one more finger-sized device gated by hold: the count is fine, the width is not
    text = FLAT.replace("C0 hold", "X21 xrect_n hold vss vss sky130_fd_pr__nfet_01v8_lvt "
                        "ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=0.5\nC0 hold")
    with pytest.raises(LoopError, match="total width 12 moved, expected 8"):
        loopgain.rewrite(text, "hold", ["hold"], schematic_text=HIER)


def test_flat_with_a_gate_of_another_kind_fails():
    text = FLAT.replace("C0 hold", "X21 vss hold vss vss sky130_fd_pr__nfet_01v8 "
                        "ad=3 pd=20.6 as=3 ps=20.6 w=10 l=10\nC0 hold")
    with pytest.raises(LoopError, match="nfet_01v8 l=10 is no OTA input device"):
        loopgain.rewrite(text, "hold", ["hold"], schematic_text=HIER)


def test_too_few_devices_fail_even_at_the_right_width():
    merged = FLAT.replace("X4 xota_tn hold xota_fb", "X4 xota_tn xota_x xota_fb").replace(
        "X3 xota_fb hold xota_tn vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4",
        "X3 xota_fb hold xota_tn vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=8")
    # one device of width 8 is the schematic's one device: accepted
    loopgain.rewrite(merged, "hold", ["hold"], schematic_text=HIER)
    fewer = HIER.replace("XN2 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=8",
                         "XN2 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=4").replace(
        ".ends ota", "XN3 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5\n.ends ota")
    with pytest.raises(LoopError, match="1 devices moved, expected at least 2"):
        loopgain.rewrite(merged, "hold", ["hold"], schematic_text=fewer)


def test_missing_net_and_taken_net_fail():
    with pytest.raises(LoopError, match="has no net hold"):
        loopgain.rewrite(FLAT.replace("hold", "hnode"), "hold", ["hold"], schematic_text=HIER)
    with pytest.raises(LoopError, match="already has a net lgbrk"):
        loopgain.rewrite(FLAT.replace("xota_tn", "lgbrk"), "hold", ["hold"],
                         schematic_text=HIER)


# ---------------------------------------------------------------------------------------
# margin


def one_pole_two_poles(f0=1e3, gain_db=100.0, poles=(1e7,)):
    frequency = [10 ** (3 + k / 20) for k in range(0, 121)]
    gain, phase = [], []
    for f in frequency:
        h = 10 ** (gain_db / 20) / complex(1, f / f0)
        for p in poles:
            h /= complex(1, f / p)
        gain.append(20 * math.log10(abs(h)))
        phase.append(math.degrees(math.atan2(h.imag, h.real)))
    return frequency, gain, phase


def test_margin_of_a_two_pole_loop():
    # unity near 100 MHz with the second pole at 100 MHz: about 45 degrees
    frequency, gain, phase = one_pole_two_poles(f0=1e3, gain_db=100.0, poles=(1e8,))
    margin, crossover, count = loopgain.phase_margin(frequency, gain, phase)
    assert count == 1
    assert 70e6 < crossover < 90e6
    # exact margin at the exact crossover, within the linear interpolation's error
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossover / 1e8)), abs=0.2)


def test_margin_takes_any_turn_of_the_phase():
    frequency, gain, phase = one_pole_two_poles(poles=(1e8,))
    shifted = [p - 360 for p in phase]
    assert loopgain.phase_margin(frequency, gain, shifted)[0] == pytest.approx(
        loopgain.phase_margin(frequency, gain, phase)[0])


def test_no_margin_below_unity_from_the_start_or_never_crossing():
    frequency, gain, phase = one_pole_two_poles(gain_db=-10.0)
    with pytest.raises(LoopError, match="below unity from the start"):
        loopgain.phase_margin(frequency, gain, phase)
    frequency, gain, phase = one_pole_two_poles(f0=1e12, gain_db=20.0, poles=())
    with pytest.raises(LoopError, match="stays above 0 dB"):
        loopgain.phase_margin(frequency, gain, phase)


def test_read_ac_refuses_missing_and_broken_files(tmp_path):
    with pytest.raises(LoopError, match="was not written"):
        loopgain.read_ac(tmp_path / "none.dat")
    path = tmp_path / "lg.dat"
    path.write_text(" frequency gdb ph\n 1.0e4 1.0e2 -1.0e1\n 2.0e4 nan -2.0e1\n")
    with pytest.raises(LoopError, match="not finite"):
        loopgain.read_ac(path)
    path.write_text(" frequency gdb\n 1.0e4 1.0e2\n")
    with pytest.raises(LoopError, match="no gdb and ph"):
        loopgain.read_ac(path)


def test_log_errors_finds_ngspice_failures():
    log = ("Note: Starting dynamic gmin stepping\nWarning: source stepping failed\n"
           "Note: Transient op started\nError: measure fc out of interval\n")
    assert len(loopgain.log_errors(log)) == 3
    assert loopgain.log_errors("Note: Dynamic gmin stepping completed\n") == []


def test_main_without_netlist_prints_no_figure(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loopgain.main(["write"]) == 1
    out = capsys.readouterr()
    assert "=" not in out.out
    assert "SIGNOFF_HEADER" in out.err


def test_main_stops_before_simulating_a_bad_break(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.replace(" hold xota_tn ", " xota_x xota_tn "))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(HIER)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    status = loopgain.main(["write", "--netlist", str(netlist), "--header", str(header),
                            "--dir", str(tmp_path / "run"), "--schematic", str(schematic)])
    assert status == 1
    out = capsys.readouterr()
    assert "=" not in out.out
    assert "not the OTA input devices" in out.err
    assert not list((tmp_path / "run").glob("*.sp"))
