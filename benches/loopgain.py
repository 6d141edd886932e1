"""Loop gain of the WRITE loop and of the READ follower on pdh as one netlist.

A command bench: signoff runs it with cell = ["pdh", "bias"] from the project's root, once
for each corner and sample, with $SIGNOFF_HEADER (models, corner, options), $SIGNOFF_NETLIST
(the cells) and $SIGNOFF_DIR (the run folder) set.

The loop is broken at the gates of the OTA input devices, so it can be broken in the drawn,
extracted pdh, which is flat and has no place between instances:

    write     the devices whose gate is hold (the OTA's plus input) move onto a new net
    follower  the devices whose gate is inn (the OTA's minus input) move onto a new net

Every other terminal, wire and capacitor stays on hold or inn. The new net becomes a port of a
copy of pdh, together with hold and inn, and the bench joins the two sides through 1 GH at DC
and drives the new net through 1 F at AC, as the schematic-level decks did between the OTA
and rectifier instances.

In the schematic pdh the OTA is an instance, and moving the node of its input port is the
same as moving the gates inside, as long as that port reaches only gates. In either form the
moved devices are compared with the OTA input devices of the project's schematic (model and
length, total width within 1 %, at least as many devices, since an extraction may split
fingers), and a mismatch stops the bench.

Printed figures (name = number):
    write     pm_25u_deg, pm_2u5_deg, pm_250n_deg, pm_30n_deg at each M1 current set by a
              bench current sink on hold; phase_margin_deg is the worst of 25 uA and 2.5 uA
    follower  phase_margin_deg, the worst of held levels 0.3, 0.8 and 1.3 V into outsel and
              the 3 pF adc; open_phase_margin_deg, the same with the output switch open, as a
              held cell waits in the FIFO

The exit status is 1 when the rewrite fails its check, a simulation fails or a margin cannot
be measured; no figure stands in for a missing one.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

NEW_NET = "lgbrk"
OTA = "ota"
CELL = "pdh"
WIDTH_TOLERANCE = 0.01
NGSPICE_TIMEOUT_S = 1800

# the bench's node for each pdh port; pdh's own order comes from the netlist
BENCH_NODES = {
    "vdd": "vdd", "vss": "0", "vin": "vin", "vth": "vth", "pdd_out": "pdd_out", "pk": "pk",
    "wi": "wi", "wg": "wg", "rs": "rs", "os": "os", "ib": "ota0", "tail": "tail0", "ref": "ref0",
}

# M1 current (A) and figure name, WRITE loop; the row takes the worst of the first two
WRITE_POINTS = [(25e-6, "pm_25u_deg"), (2.5e-6, "pm_2u5_deg"),
                (0.25e-6, "pm_250n_deg"), (0.03e-6, "pm_30n_deg")]
WRITE_ROW = ("pm_25u_deg", "pm_2u5_deg")
# held level (V), READ follower
FOLLOWER_LEVELS = [0.3, 0.8, 1.3]


class LoopError(Exception):
    """The netlist cannot be broken as asked, or a run gave no margin."""


# ---------------------------------------------------------------------------------------
# netlist


@dataclass
class Element:
    """One element line of a subcircuit, with its nodes and model where it has them."""
    text: str
    name: str = ""
    nodes: list = field(default_factory=list)
    model: str = ""
    params: dict = field(default_factory=dict)
    head: list = field(default_factory=list)   # tokens before the nodes (the name)
    tail: list = field(default_factory=list)   # tokens after the nodes (model, parameters)


@dataclass
class Subckt:
    name: str
    ports: list
    body: list          # Element, in order
    header_tail: list = field(default_factory=list)   # params on the .subckt line


@dataclass
class Device:
    """A MOSFET whose gate moved, with its path below the broken cell."""
    path: str
    model: str
    w: float
    l: float
    m: float

    @property
    def width(self):
        return self.w * self.m


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix ('8', '0.5u', '2meg'); None if it is no number."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # inline comments: ngspice's ' $ ' and ';'
        line = re.split(r"\s\$\s|;", line, maxsplit=1)[0].rstrip()
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.strip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def tokens_of(line):
    # 'w = 8' and 'w= 8' become 'w=8'
    return re.sub(r"\s*=\s*", "=", line).split()


def is_mos_model(model):
    return bool(re.search(r"(^|_)[np](fet|mos)", model.lower()))


def parse_element(line):
    tokens = tokens_of(line)
    name = tokens[0]
    plain = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for t in tokens[1:]:
        if "=" in t:
            key, _, value = t.partition("=")
            params[key.lower()] = value
    first = name[0].lower()
    element = Element(text=line, name=name, params=params, head=[name])
    if first == "x":
        if not plain:
            raise LoopError(f"instance with no subcircuit: {line!r}")
        element.nodes = plain[:-1]
        element.model = plain[-1]
    elif first == "m":
        element.nodes = plain[:4]
        element.model = plain[4] if len(plain) > 4 else ""
    elif first in "rclvi":
        element.nodes = plain[:2]
    elif first in "d":
        element.nodes = plain[:2]
        element.model = plain[2] if len(plain) > 2 else ""
    else:
        # other elements keep their text; their nodes are taken as all plain tokens but
        # the last, which is enough to find a net's users
        element.nodes = plain[:-1]
    node_end = 1 + len(element.nodes)
    element.tail = tokens[node_end:]
    return element


def parse_netlist(text):
    """The subcircuits of a SPICE netlist, by lower-case name."""
    lines = logical_lines(text)
    subckts = {}
    current = None
    for line in lines:
        tokens = tokens_of(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"nested .subckt {tokens[1]} in {current.name}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports, [], [t for t in tokens[2:] if "=" in t])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends with no .subckt")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            if keyword.startswith("."):
                current.body.append(Element(text=line))
            else:
                current.body.append(parse_element(line))
    if current is not None:
        raise LoopError(f".subckt {current.name} has no .ends")
    return subckts


def gate_index(element, subckts):
    """Position of the gate among the element's nodes, or None when it is no MOSFET."""
    if not element.name:
        return None
    first = element.name[0].lower()
    if first == "m":
        return 1
    if first == "x" and element.model.lower() not in subckts and is_mos_model(element.model):
        if len(element.nodes) < 4:
            raise LoopError(f"MOSFET with fewer than four nodes: {element.text!r}")
        return 1
    return None


def device_of(element, path):
    def number(key, default):
        if key not in element.params:
            return default
        value = spice_number(element.params[key])
        if value is None:
            raise LoopError(f"{path}: {key}={element.params[key]} is no number")
        return value
    if "w" not in element.params or "l" not in element.params:
        raise LoopError(f"{path}: a moved gate needs w and l: {element.text!r}")
    return Device(path=path, model=element.model.lower(), w=number("w", None),
                  l=number("l", None), m=number("m", 1.0))


def port_use(subckts, name, port, prefix, seen=()):
    """The MOSFETs gated by a subcircuit's port, and the other elements that it reaches."""
    sub = subckts[name.lower()]
    if name.lower() in seen:
        raise LoopError(f"subcircuit {name} instantiates itself")
    gates, others = [], []
    for element in sub.body:
        if not element.name:
            continue
        gate = gate_index(element, subckts)
        for index, node in enumerate(element.nodes):
            if node.lower() != port.lower():
                continue
            path = f"{prefix}.{element.name}".lower()
            if gate is not None:
                if index == gate:
                    gates.append(device_of(element, path))
                else:
                    others.append(path)
            elif element.model.lower() in subckts and element.name[0].lower() == "x":
                child = subckts[element.model.lower()]
                if len(child.ports) != len(element.nodes):
                    raise LoopError(f"{path} has {len(element.nodes)} nodes for the "
                                    f"{len(child.ports)} ports of {child.name}")
                inner_gates, inner_others = port_use(
                    subckts, child.name, child.ports[index], path, seen + (name.lower(),))
                gates += inner_gates
                others += inner_others
            else:
                others.append(path)
    return gates, others


@dataclass
class Broken:
    """pdh with the gates of one net moved onto a new port."""
    name: str
    ports: list
    text: str
    moved: list        # Device
    form: str          # "hierarchical" or "flat"
    instances: list    # instance paths whose port node moved (hierarchical form)


def nets_of(sub):
    nets = {p.lower() for p in sub.ports}
    for element in sub.body:
        nets.update(n.lower() for n in element.nodes)
    return nets


def break_loop(subckts, net, new_net=NEW_NET, cell=CELL, new_name=None, expose=()):
    """Copy `cell` with every MOSFET gate on `net` moved onto `new_net`.

    In the hierarchical form an instance's node moves where the port that it feeds reaches
    only gates; a port that reaches gates and anything else cannot be moved and stops the
    rewrite. The copy has the ports of `cell`, then each net of `expose` that is not one of
    them, then `new_net`.
    """
    net = net.lower()
    new_net = new_net.lower()
    if cell.lower() not in subckts:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    sub = subckts[cell.lower()]
    nets = nets_of(sub)
    if net not in nets:
        raise LoopError(f"{cell} has no net {net}")
    if new_net in nets:
        raise LoopError(f"{cell} already has a net {new_net}")
    for extra in expose:
        if extra.lower() not in nets:
            raise LoopError(f"{cell} has no net {extra} to bring out")

    moved, instances, lines = [], [], []
    hierarchical = False
    for element in sub.body:
        if not element.name:
            lines.append(element.text)
            continue
        gate = gate_index(element, subckts)
        is_instance = (gate is None and element.name[0].lower() == "x"
                       and element.model.lower() in subckts)
        hierarchical |= is_instance
        nodes = list(element.nodes)
        changed = False
        for index, node in enumerate(nodes):
            if node.lower() != net:
                continue
            path = element.name.lower()
            if gate is not None:
                if index == gate:
                    moved.append(device_of(element, path))
                    nodes[index] = new_net
                    changed = True
            elif is_instance:
                child = subckts[element.model.lower()]
                if len(child.ports) != len(nodes):
                    raise LoopError(f"{path} has {len(nodes)} nodes for the "
                                    f"{len(child.ports)} ports of {child.name}")
                port = child.ports[index]
                gates, others = port_use(subckts, child.name, port, path)
                if gates and others:
                    raise LoopError(
                        f"port {port} of {child.name} ({path}) on {net} reaches gates "
                        f"({', '.join(d.path for d in gates)}) and other terminals "
                        f"({', '.join(others)}); it cannot be moved whole")
                if gates:
                    moved += gates
                    instances.append(f"{path}:{port.lower()}")
                    nodes[index] = new_net
                    changed = True
        if changed:
            lines.append(" ".join(element.head + nodes + element.tail))
        else:
            lines.append(element.text)

    ports = list(sub.ports)
    lower = [p.lower() for p in ports]
    for extra in expose:
        if extra.lower() not in lower:
            ports.append(extra.lower())
            lower.append(extra.lower())
    ports.append(new_net)
    name = new_name or f"{sub.name}_{new_net}"
    header = " ".join([".subckt", name] + ports + sub.header_tail)
    comment = (f"* {sub.name} with the gates on {net} moved onto port {new_net} "
               f"({len(moved)} devices)")
    text = "\n".join([comment, header] + lines + [f".ends {name}", ""])
    form = "hierarchical" if hierarchical else "flat"
    return Broken(name, ports, text, moved, form, instances)


def expected_gates(subckts, net, cell=CELL, ota=OTA):
    """The OTA input devices on `net` in the schematic: every gate on it, all in the OTA."""
    sub = subckts.get(cell.lower())
    if sub is None:
        raise LoopError(f"the schematic has no subcircuit {cell}")
    ota_instances = {e.name.lower() for e in sub.body
                     if e.name and e.name[0].lower() == "x" and e.model.lower() == ota.lower()}
    if not ota_instances:
        raise LoopError(f"the schematic {cell} has no instance of {ota}")
    broken = break_loop(subckts, net, cell=cell)
    if broken.form != "hierarchical":
        raise LoopError(f"the schematic {cell} is flat; the OTA cannot be told apart")
    outside = [d.path for d in broken.moved if d.path.split(".")[0] not in ota_instances]
    if outside:
        raise LoopError(f"gates on {net} outside the {ota} in the schematic: "
                        f"{', '.join(outside)}")
    if not broken.moved:
        raise LoopError(f"no gate on {net} in the schematic {cell}")
    return broken.moved


def group(devices):
    groups = {}
    for d in devices:
        key = (d.model, round(d.l, 6))
        count, width = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, width + d.width)
    return groups


def check_moved(moved, expected, net):
    """The moved gates are the expected devices, whole: model, length, total width, count."""
    if not moved:
        raise LoopError(f"no gate found on {net}")
    got, want = group(moved), group(expected)

    def describe(groups):
        return "; ".join(f"{model} l={l:g}: {count} devices, w={width:g}"
                         for (model, l), (count, width) in sorted(groups.items()))
    problems = []
    for key in sorted(set(got) | set(want)):
        count, width = got.get(key, (0, 0.0))
        want_count, want_width = want.get(key, (0, 0.0))
        if not want_count:
            problems.append(f"{key[0]} l={key[1]:g} is no OTA input device")
        elif not count:
            problems.append(f"{key[0]} l={key[1]:g} did not move")
        elif count < want_count:
            problems.append(f"{key[0]} l={key[1]:g}: {count} devices moved, "
                            f"expected at least {want_count}")
        elif abs(width - want_width) > WIDTH_TOLERANCE * want_width:
            problems.append(f"{key[0]} l={key[1]:g}: total width {width:g} moved, "
                            f"expected {want_width:g}")
    if problems:
        raise LoopError(f"the gates moved off {net} are not the OTA input devices: "
                        + "; ".join(problems)
                        + f" (moved: {describe(got)}; expected: {describe(want)})")


def rewrite(netlist_text, net, expose, schematic_text=None, cell=CELL, ota=OTA,
            new_name=None):
    """Break `cell` at the gates on `net` and check them against the schematic's OTA inputs.

    schematic_text holds the project's schematic cells; without it, the netlist itself
    serves, which must then be the hierarchical schematic.
    """
    subckts = parse_netlist(netlist_text)
    broken = break_loop(subckts, net, cell=cell, new_name=new_name, expose=expose)
    if schematic_text is None:
        if broken.form != "hierarchical":
            raise LoopError(f"{cell} is flat and no schematic was given to check it against")
        reference = subckts
    else:
        reference = parse_netlist(schematic_text)
    expected = expected_gates(reference, net, cell=cell, ota=ota)
    check_moved(broken.moved, expected, net)
    return broken


# ---------------------------------------------------------------------------------------
# benches


def bias_block():
    return """\
vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
rota1 vdd ota1 100k
rtail1 vdd tail1 200k
rref1 vdd ref1 2meg
"""


def instance_line(broken, extra_nodes):
    nodes = []
    for port in broken.ports:
        key = port.lower()
        if key in extra_nodes:
            nodes.append(extra_nodes[key])
        elif key in BENCH_NODES:
            nodes.append(BENCH_NODES[key])
        else:
            raise LoopError(f"the bench has no node for port {port} of {CELL}")
    return " ".join(["xdut"] + nodes + [broken.name])


def loop_gain_control(node, stop, data_file):
    """The AC run and the loop gain from the kept side (node) to the moved gates."""
    return f"""\
.control
set num_threads=1
ac dec 20 10k {stop}
let lg = -v({node})/v({NEW_NET})
let gdb = db(lg)
let ph = 180*cph(lg)/pi
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {data_file} gdb ph
.endc
.end
"""


def write_deck(broken, header, netlist, subckt_file, current, data_file):
    return f"""\
WRITE loop gain of pdh with M1 carrying {current:g} A, broken at the OTA input gates on hold
* M1's current is set by a bench current sink on hold, as a rising pulse would; the output
* switch is open (os low) with the 3 pF adc on pdd_out
.include "{header}"
.include "{netlist}"
.include "{subckt_file}"
{bias_block()}
vinsrc src 0 0.8
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 {{vdd}}
vwg wg 0 {{vdd}}
vrs rs 0 0
vos os 0 0
{instance_line(broken, {"hold": "hold", NEW_NET: NEW_NET})}
cadc pdd_out 0 3p
cwpdd pdd_out 0 30f

* DC through 1 GH from hold to the OTA input gates, AC drive through 1 F
lbreak hold {NEW_NET} 1g
cinj {NEW_NET} ac 1
vac ac 0 dc 0 ac 1
iload hold 0 {current:g}

{loop_gain_control("hold", "3g", data_file)}"""


def follower_deck(broken, header, netlist, subckt_file, point, data_file):
    level, output_open = point
    load = "with its output switch open" if output_open else "into outsel and the 3 pF adc"
    return f"""\
READ follower loop gain of pdh held at {level:g} V {load}, broken at the OTA input gates on inn
.include "{header}"
.include "{netlist}"
.include "{subckt_file}"
{bias_block()}
* held level, brought onto the hold node through a large resistor for the operating point
vhold hsrc 0 {level:g}
rhold hsrc hold 1g
vinsrc src 0 0.2
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 0
vwg wg 0 0
vrs rs 0 0
vos os 0 {"0" if output_open else "{vdd}"}
{instance_line(broken, {"hold": "hold", "inn": "inn", NEW_NET: NEW_NET})}
cadc pdd_out 0 3p
cwpdd pdd_out 0 30f

* DC through 1 GH from inn to the OTA input gates, AC drive through 1 F
lbreak inn {NEW_NET} 1g
cinj {NEW_NET} ac 1
vac ac 0 dc 0 ac 1

{loop_gain_control("inn", "2g", data_file)}"""


# ---------------------------------------------------------------------------------------
# results


ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (subckt|model|device)", re.I),
    # an operating point found only by the transient fallback is not trusted
    re.compile(r"source stepping failed", re.I),
    re.compile(r"transient op started", re.I),
]


def log_errors(text):
    return [line.strip() for line in text.splitlines()
            if any(p.search(line) for p in ERROR_PATTERNS)]


def read_ac(path):
    """frequency, gain in dB and phase in degrees from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    header = rows[0].split() if rows else []
    if "gdb" not in header or "ph" not in header:
        raise LoopError(f"{path.name} has no gdb and ph columns: {rows[0]!r}")
    frequency, gain, phase = [], [], []
    for row in rows[1:]:
        if not row.strip():
            continue
        values = row.split()
        if len(values) != len(header):
            raise LoopError(f"{path.name}: row of {len(values)} values "
                            f"for {len(header)} columns")
        try:
            numbers = [float(v) for v in values]
        except ValueError as error:
            raise LoopError(f"{path.name}: {error}") from None
        if not all(math.isfinite(v) for v in numbers):
            raise LoopError(f"{path.name}: a value is not finite: {row.strip()!r}")
        frequency.append(numbers[0])
        gain.append(numbers[header.index("gdb")])
        phase.append(numbers[header.index("ph")])
    if len(frequency) < 2:
        raise LoopError(f"{path.name} holds fewer than two points")
    return frequency, gain, phase


def wrap_margin(margin):
    """A margin in (-180, 180], whatever turn the continuous phase started on."""
    return margin - 360.0 * math.ceil((margin - 180.0) / 360.0)


def phase_margin(frequency, gain, phase):
    """Worst margin over the loop gain's downward crossings of 0 dB, and the first crossing.

    Crossing and phase are interpolated linearly in frequency between points, as ngspice's
    meas does. The gain must start above 0 dB.
    """
    if gain[0] <= 0:
        raise LoopError(f"the loop gain is {gain[0]:.1f} dB at {frequency[0]:g} Hz, "
                        "below unity from the start: no crossover")
    crossings = []
    for i in range(len(gain) - 1):
        if gain[i] >= 0 > gain[i + 1]:
            share = gain[i] / (gain[i] - gain[i + 1])
            f = frequency[i] + share * (frequency[i + 1] - frequency[i])
            p = phase[i] + share * (phase[i + 1] - phase[i])
            crossings.append((wrap_margin(180.0 + p), f))
    if not crossings:
        raise LoopError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    margin = min(m for m, _ in crossings)
    return margin, crossings[0][1], len(crossings)


def run_ngspice(deck, folder, stem):
    log = folder / f"{stem}.log"
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        # one thread and the kit's dialect, as signoff's own start-up file sets them
        init = folder / ".spiceinit"
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                        "set ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice on {deck.name} ran past {NGSPICE_TIMEOUT_S} s") from None
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0:
        raise LoopError(f"ngspice on {deck.name} exited with {result.returncode}; see {log}")
    if errors:
        raise LoopError(f"ngspice on {deck.name}: {errors[0]} ({len(errors)} error lines; "
                        f"see {log})")


def label(value, unit):
    """Run file names: 25e-6 A -> 25u, 2.5e-6 A -> 2u5, 3e-8 A -> 30n, 0.3 V -> 0v3."""
    if unit == "V":
        return f"{value:g}".replace(".", "v")
    scale, prefix = (1e-6, "u") if value >= 1e-6 else (1e-9, "n")
    text = f"{round(value / scale, 6):g}"
    return text.replace(".", prefix) if "." in text else text + prefix


def environment_path(value, variable, what):
    text = value or os.environ.get(variable)
    if not text:
        raise LoopError(f"no {what}: ${variable} is not set and no option gave it")
    return Path(text).resolve()


def schematic_text(pattern):
    files = sorted(glob.glob(pattern))
    if not files:
        raise LoopError(f"no schematic file matches {pattern}")
    return "\n".join(Path(f).read_text() for f in files)


def run(loop, args):
    header = environment_path(args.header, "SIGNOFF_HEADER", "header")
    netlist = environment_path(args.netlist, "SIGNOFF_NETLIST", "netlist")
    folder = environment_path(args.dir, "SIGNOFF_DIR", "run folder")
    folder.mkdir(parents=True, exist_ok=True)
    net, expose = ("hold", ["hold"]) if loop == "write" else ("inn", ["hold", "inn"])

    text = netlist.read_text()
    broken = break_loop(parse_netlist(text), net, expose=expose)
    # a flat (extracted) pdh is checked against the project's schematic
    schematic = None if broken.form == "hierarchical" else schematic_text(args.schematic)
    broken = rewrite(text, net, expose, schematic, new_name=f"{CELL}_{loop}loop")
    where = (f"ports {', '.join(broken.instances)}" if broken.instances
             else "devices " + ", ".join(d.path for d in broken.moved))
    print(f"{loop} loop: {broken.form} {CELL}, {len(broken.moved)} gates on {net} moved "
          f"onto {NEW_NET} ({where})")
    subckt_file = folder / f"{CELL}_{loop}loop.spice"
    subckt_file.write_text(broken.text)

    if loop == "write":
        points = [(current, name, f"M1 at {current * 1e6:g} uA") for current, name in WRITE_POINTS]
    else:
        points = [((level, output_open), None,
                   f"held at {level:g} V" + (", output open" if output_open else ""))
                  for output_open in (False, True) for level in FOLLOWER_LEVELS]

    margins, failures = {}, []
    for value, name, what in points:
        if loop == "write":
            stem = f"writeloop_{label(value, 'A')}"
        else:
            stem = f"followerloop_{label(value[0], 'V')}" + ("_open" if value[1] else "")
        data = folder / f"{stem}.dat"
        if data.exists():
            data.unlink()
        deck = folder / f"{stem}.sp"
        make = write_deck if loop == "write" else follower_deck
        deck.write_text(make(broken, header, netlist, subckt_file.name, value, data.name))
        try:
            run_ngspice(deck, folder, stem)
            margin, crossover, count = phase_margin(*read_ac(data))
        except LoopError as error:
            failures.append(f"{what}: {error}")
            print(f"{what}: no margin ({error})", flush=True)
            continue
        margins[value] = margin
        more = f", {count} crossings, worst taken" if count > 1 else ""
        print(f"{what}: unity at {crossover / 1e6:.4g} MHz, margin {margin:.4f} deg{more}",
              flush=True)
        if name:
            print(f"{name} = {margin:.4f}", flush=True)

    if loop == "write":
        row = [margins.get(current) for current, name in WRITE_POINTS if name in WRITE_ROW]
    else:
        row = [margins.get((level, False)) for level in FOLLOWER_LEVELS]
    if failures:
        for failure in failures:
            print(f"loopgain {loop}: {failure}", file=sys.stderr)
        return 1
    if any(value is None for value in row):
        print(f"loopgain {loop}: a margin of the row is missing", file=sys.stderr)
        return 1
    if loop == "follower":
        opened = [margins[(level, True)] for level in FOLLOWER_LEVELS]
        print(f"open_phase_margin_deg = {min(opened):.4f}")
    print(f"phase_margin_deg = {min(row):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/loopgain.py",
        description="Loop gain of pdh's WRITE loop or READ follower, broken at the OTA "
                    "input gates (a signoff command bench).")
    parser.add_argument("loop", choices=["write", "follower"])
    parser.add_argument("--netlist", help="cells with pdh (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--schematic", default="cells/*.spice",
                        help="the schematic cells that a flat pdh is checked against "
                             "(default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        return run(args.loop, args)
    except LoopError as error:
        print(f"loopgain {args.loop}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
