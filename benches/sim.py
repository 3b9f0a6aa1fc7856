"""Deck assembly and ngspice runs for the command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("cells/tia.spice", "cells/pd_stage.spice", "cells/tune_loop.spice", "cells/visoran.spice")
FIXTURES = ("benches/photodiode.spice", "benches/controls.spice", "benches/receiver.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice goes on after a failed operating point with whatever source stepping left behind
OP_FAILURES = ("source stepping failed", "Transient op failed", "could not be simulated", "timestep too small",
               "Timestep too small")
CHANNEL_SEGMENTS = 8
LEVELS = "benches/levels.spice"
# the run's own cpu time, printed into its log
CPU_TIME = f"shell exec sh {ROOT}/benches/cputime.sh"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimError(RuntimeError):
    """An ngspice run that failed or printed no value where one was due."""


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDDD") if not env.get(name)]
        if missing:
            raise SimError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.name = env.get("SIGNOFF_CORNER", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.params = {key[len("SIGNOFF_"):].lower(): value for key, value in env.items()
                       if key.startswith("SIGNOFF_")}

    def param(self, name, default):
        value = self.params.get(name)
        return default if value in (None, "") else float(value)


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def subcircuit(text, name):
    """The lines of one subcircuit in a netlist, from .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SimError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def channel_pair(text, segments=CHANNEL_SEGMENTS):
    """mos_pair_channel: each device of mos_pair split into series segments along its channel.

    A lumped PSP device is quasi-static, so the phase lag of a 40 um channel at high
    frequency is missed. Outer junctions keep their areas, inner ones get none. A drawn pair
    has each device in parts and its wiring capacitors, which are kept as they are.
    """
    lines = subcircuit(text, "mos_pair").splitlines()
    ports = lines[0].split()[2:]
    body = [".subckt mos_pair_channel " + " ".join(ports)]
    gates = {}
    for line in lines[1:-1]:
        fields = line.split("$")[0].split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower().startswith("c"):
            body.append(" ".join(fields))
            continue
        if not fields[0].lower().startswith("x"):
            raise SimError(f"mos_pair line is neither a device nor a capacitor: {line.strip()!r}")
        try:
            name, drain, gate, source, bulk, model = fields[:6]
            values = dict(field.split("=", 1) for field in fields[6:])
            length = values["l"].lower()
        except (ValueError, KeyError):
            raise SimError(f"mos_pair line is not a device with a length: {line.strip()!r}") from None
        if not length.endswith("u"):
            raise SimError(f"mos_pair device {name} has a length {length} not in um")
        segment = float(length[:-1]) / segments
        nodes = [drain] + [f"{name}_c{index}" for index in range(1, segments)] + [source]
        for index in range(segments):
            sizes = dict(values, l=f"{segment:.6g}u")
            if index > 0:
                sizes.update(ad="1e-30", pd="0")
            if index < segments - 1:
                sizes.update(**{"as": "1e-30", "ps": "0"})
            body.append(f"{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} " +
                        " ".join(f"{key}={value}" for key, value in sizes.items()))
        gates[gate] = gates.get(gate, 0) + 1
    counts = [gates.get(port, 0) for port in ports[3:5]]
    if sorted(gates) != sorted(ports[3:5]) or counts[0] != counts[1]:
        raise SimError(f"mos_pair has {sum(gates.values())} devices, "
                       f"{counts[0]} on {ports[3]} and {counts[1]} on {ports[4]}")
    body.append(".ends mos_pair_channel")
    return "\n".join(body)


def _instances(text):
    """Instance lines of a netlist text: name, nodes and the subcircuit, comments cut."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        fields = [field for field in fields if "=" not in field and field.lower() != "params:"]
        if len(fields) > 2 and fields[0].lower().startswith("x"):
            found.append((fields[0].lower(), [node.lower() for node in fields[1:-1]], fields[-1].lower()))
    return found


def _ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise SimError(f"no subcircuit {name}")
    return [field.lower() for field in match.group(1).split() if "=" not in field and field.lower() != "params:"]


def channel_nodesets(netlist, values, segments=CHANNEL_SEGMENTS):
    """.nodeset lines of the inner nodes of every segmented pair, spread evenly between each device's ends.

    values are the node voltages of a settled state of lumped pairs, whose flattened names
    these lines follow from the bench (xb) through the macro (xdut) to each parent.
    """
    bench = (ROOT / "benches/receiver.spice").read_text()
    macro = (ROOT / "cells/visoran.spice").read_text()
    top_nodes = ["in", "out", "atb", "vdd", "0", "vddd", "light"] + list(CONTROL_LINES)
    top = dict(zip(_ports(bench, "receiver_bench"), top_nodes))
    dut = next(nodes for name, nodes, kind in _instances(bench) if kind == "visoran")
    macro_net = {}
    for port, net in zip(_ports(macro, "visoran"), dut):
        macro_net[port] = top.get(net, f"xb.{net}")

    def in_macro(net):
        return macro_net.get(net, f"xb.xdut.{net}")

    pair = subcircuit(netlist, "mos_pair")
    pair_ports = _ports(pair, "mos_pair")
    devices = []
    for line in pair.splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            devices.append((fields[0], fields[1].lower(), fields[3].lower()))
    lines = []
    for instance, nodes, kind in _instances(macro):
        if kind not in ("tia", "pd_stage", "tune_loop"):
            continue
        text = next((ROOT / path).read_text() for path in PARENTS if f".subckt {kind} " in (ROOT / path).read_text())
        parent_net = dict(zip(_ports(text, kind), (in_macro(node) for node in nodes)))
        for name, pair_nodes, subckt in _instances(text):
            if subckt != "mos_pair":
                continue
            path = f"xb.xdut.{instance}.{name}"
            net = dict(zip(pair_ports, (parent_net.get(node, f"xb.xdut.{instance}.{node}") for node in pair_nodes)))
            for device, drain, source in devices:
                ends = [values.get(net.get(node, f"{path}.{node}")) for node in (drain, source)]
                if None in ends:
                    raise SimError(f"the settled state has no level at the ends of {path}.{device}")
                lines += [f".nodeset v({path}.{device}_c{index})={ends[0] + (ends[1] - ends[0]) * index / segments:.6g}"
                          for index in range(1, segments)]
    return "\n".join(lines)


def channelled(text):
    """A parent whose pair instances use mos_pair_channel."""
    return re.sub(r"(?im)^(x\S+\s.*\s)mos_pair[ \t]*$", r"\1mos_pair_channel", text)


def header(corner, temp=None, supplies=None, nominal=False):
    """The corner's model lines, with the deck's own temperature and supplies.

    The run's comment and parameter lines are left out, and the deck states its own
    temperature and supplies. nominal drops the mismatch sections, for block runs that draw
    their own samples.
    """
    lines = []
    for line in corner.header.read_text().splitlines():
        if line.strip().lower().startswith(("*", ".temp", ".param")):
            continue
        if nominal:
            line = re.sub(r"_mismatch\b", "", line)
            line = re.sub(r"\bseed=\d+\s*", "", line)
        lines.append(line)
    lines.append(f".temp {corner.temp if temp is None else temp:g}")
    values = {"vdd": corner.vdd, "vddd": corner.vddd}
    values.update(supplies or {})
    lines += [f".param {name}={value:g}" for name, value in values.items()]
    return "\n".join(lines)


def deck(corner, body, temp=None, supplies=None, title="visoran command bench", parents=None, channel=False,
         levels=False):
    """A whole deck: the corner's header and cells, the parents and fixtures, then the body.

    temp and supplies (a dict such as {"vdd": 3.3, "vddd": 1.2}) override the corner's,
    parents maps a parent's path to text that stands in for it, and channel puts
    segmented pairs in every parent. levels adds the .ic lines that start a transient near
    the operating point.
    """
    netlist = corner.netlist.read_text()
    parts = [title, header(corner, temp, supplies), netlist]
    parents = parents or {}
    texts = [parents.get(name) or (ROOT / name).read_text() for name in PARENTS]
    if channel:
        parts.append(channel_pair(netlist))
        texts = [channelled(text) for text in texts]
    parts += texts + [(ROOT / name).read_text() for name in FIXTURES]
    if levels:
        parts.append((ROOT / LEVELS).read_text())
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def _ngspice(folder, name, text):
    """Run one deck in a folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / f"{name}.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    for symptom in OP_FAILURES:
        if symptom in log:
            raise SimError(f"{name}: an operating point failed ({symptom}), see {folder / (name + '.log')}")
    return log


def figures_of(log, wanted, where):
    """The wanted "name = value" figures of a log, each finite."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for key in wanted:
        if key not in figures or not math.isfinite(figures[key]):
            raise SimError(f"printed no value for {key}, see {where}")
    return {key: figures[key] for key in wanted}


def run(corner, name, text, wanted):
    """Run one deck in the corner's folder and return the wanted figures."""
    folder = corner.folder / name
    return figures_of(_ngspice(folder, name, text), wanted, folder / f"{name}.log")


RTL_MODEL = f'.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rx_ctrl.vvp"]'
CONTROL_LINES = ("t0", "t1", "t2", "t3", "t4", "zon", "z0", "z1", "z2", "tap", "inj")


def receiver(params, control, diffusion=0.3, rshunt="100meg", acmag=0, held=None, schedule=None, light=None):
    """Body of a deck with the macro on its bench and its control lines.

    held gives the line levels (0 or 1) of one pin state, for an operating point or a
    transient at that state, and light a transient source function of the light about its
    operating point. schedule is a list of (time, levels, iph), each pin state from its
    time on, for a transient that steps the lines and the light together.
    """
    values = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}
    values.update({key: value for key, value in params.items() if key in values})
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             ".option method=gear reltol=1e-4",
             "vdd vdd 0 dc {vdd}",
             "vddd vddd 0 dc {vddd}"]
    if schedule is None:
        lines.append(("vlight light 0 dc {iph} " + (light or "")).strip())
    else:
        lines.append(f"vlight light 0 dc {schedule[0][2]:g} " + _steps([(time, iph) for time, _, iph in schedule]))
    # the macro comes first, so that a mismatch sample draws the same devices in every deck
    lines.append("xb in out atb vdd 0 vddd light " + " ".join(CONTROL_LINES) + " receiver_bench"
                 f" test={{test}} diffusion={diffusion} acmag={acmag} rshunt={rshunt}")
    if schedule is None:
        lines.append("xctl " + " ".join(CONTROL_LINES) + " vddd 0 held_lines " +
                     " ".join(f"b_{line}={held[line]}" for line in CONTROL_LINES))
    else:
        for line in CONTROL_LINES:
            points = [(time, levels[line]) for time, levels, _ in schedule]
            lines += [f"vline_{line} level_{line} 0 dc {points[0][1]} {_steps(points)}",
                      f"xline_{line} {line} level_{line} vddd 0 tester_pin"]
    # a failed operating point stops the run whatever follows, so ngspice's transient operating
    # point after failed source stepping is cut to 2 ns instead of running for minutes
    lines += [".control", "optran 1 1 1 1n 2n 0", control.strip(), CPU_TIME, ".endc"]
    return "\n".join(lines)


def _steps(points, edge=1e-9):
    """A pwl source that holds each value from its time on and moves to the next within edge."""
    pairs = [(0.0, points[0][1])]
    for time, value in points[1:]:
        pairs += [(time, pairs[-1][1]), (time + edge, value)]
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in pairs) + ")"


class State:
    """An operating point's .nodeset lines, and the control line levels of its pin state."""

    def __init__(self, nodesets, lines):
        self.nodesets = nodesets
        self.lines = lines


def line_levels(values, vddd):
    """Logic levels of the control lines, each within 10% of a rail."""
    levels = {}
    for line in CONTROL_LINES:
        if line not in values:
            raise SimError(f"the state has no control line {line}")
        share = values[line] / vddd
        if 0.1 < share < 0.9:
            raise SimError(f"control line {line} sits at {values[line]:.3g} V, between the rails")
        levels[line] = int(share >= 0.9)
    return levels


# the macro sits near its levels after about 12 us and within 0.3 mV of Vb after 20 us
SETTLE = 20e-6
SETTLE_STEP = 100e-9
# zero codes and light make a start from the levels ring, so a run starts at BASE with its
# own trim code and takes its own pin state at SWITCH
BASE = {"zcode": 0, "test": 0, "iph": 0.0}
SWITCH = 12e-6


def settle(corner, params, lines, base_lines=None, temp=None, supplies=None, name="settle"):
    """Node voltages of the run's own macro at a pin state, from a transient that starts at the levels.

    Newton finds no operating point of the whole macro from the levels alone, so the run
    settles its own devices at its own temperature and supplies first. The transient starts
    from an operating point with the levels held, because with uic ngspice gives .ic values to
    its own capacitors only and the kit's devices would start from 0 V. base_lines are the
    line levels of the BASE state, which holds until SWITCH.
    """
    start = SETTLE - SETTLE_STEP if base_lines is None else SWITCH - SETTLE_STEP
    control = "\n".join([f"tran 10n {SETTLE:.9g} {start:.9g} {SETTLE_STEP:.9g}",
                          "set wr_singlescale", "set wr_vecnames", "wrdata state.txt all"])
    if base_lines is None:
        body = receiver(params, control, held=lines)
    else:
        schedule = [(0.0, base_lines, 0.0), (SWITCH, lines, float(params.get("iph", 0.0)))]
        body = receiver(params, control, schedule=schedule)
    text = deck(corner, body, temp=temp, supplies=supplies, title="visoran settle", levels=True)
    folder = corner.folder / name
    _ngspice(folder, name, text)
    return state_of(folder / "state.txt")


def base_state(corner, name="settle"):
    """Node voltages of a settle run's first row, the BASE state just before the switch."""
    return state_of(corner.folder / name / "state.txt", row=1)


def state_of(path, row=-1):
    """Node voltages of one row of a wrdata record of every vector, the last unless row says."""
    if not path.is_file():
        raise SimError(f"no state record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SimError(f"{path} holds no state")
    names, last = rows[0], rows[row]
    if len(names) != len(last):
        raise SimError(f"{path} holds a garbled state")
    try:
        values = {node: float(value) for node, value in zip(names, last)}
    except ValueError:
        raise SimError(f"{path} holds a value that is not a number") from None
    values = {node: value for node, value in values.items()
              if node != "time" and "#" not in node and math.isfinite(value)}
    if "xb.xdut.vb" not in values:
        raise SimError(f"{path} state has no Vb")
    return values


def nodesets(values):
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in values.items())


def nodesets_of(path):
    """.nodeset lines of every node voltage in the last row of a wrdata record."""
    return nodesets(state_of(path))


def decode(corner, states, name="decode"):
    """The control-line levels that rx_ctrl gives for each pin state, from a logic transient of its own.

    Each state is loaded by a clock 1 us after the one before, and its lines are read
    just before the next.
    """
    period = 1e-6
    start = VDDD_UP + 1e-6
    reset = [(0.0, 0), (VDDD_UP + 0.2e-6, 0), (VDDD_UP + 0.21e-6, 1), (VDDD_UP + 0.4e-6, 1),
             (VDDD_UP + 0.41e-6, 0), (VDDD_UP + 0.6e-6, 0), (VDDD_UP + 0.61e-6, 1)]
    patterns = {pin: [(0.0, pin_levels(**states[0])[pin])] for pin in PINS}
    clock = [(0.0, 0)]
    reads = []
    for index, state in enumerate(states):
        begin = start + index * period
        if index > 0:
            for pin in PINS:
                previous = patterns[pin][-1][1]
                patterns[pin] += [(begin, previous), (begin + EDGE, pin_levels(**state)[pin])]
        edge = begin + CLOCK_DELAY
        clock += [(edge, 0), (edge + 1e-9, 1), (edge + 100e-9, 1), (edge + 101e-9, 0)]
        reads.append(begin + period - 50e-9)
    lines = [f"vddd vddd 0 pwl(0 0 {VDDD_UP:.3g} {{vddd}})", RTL_MODEL]
    for pin, points in list(patterns.items()) + [("clk", clock), ("rst_n", reset)]:
        lines += [f"vlevel_{pin} level_{pin} 0 {_pwl(points)}",
                  f"xpin_{pin} {pin} level_{pin} vddd 0 tester_pin"]
    lines.append("xrtl " + " ".join(PINS) + " clk rst_n " + " ".join(CONTROL_LINES) + " vddd 0 controller")
    control = [".control", f"tran 10n {reads[-1] + 50e-9:.9g} 0 10n"]
    for index, time in enumerate(reads):
        for line in CONTROL_LINES + ("vddd",):
            control += [f"meas tran {line}_{index} find v({line}) at={time:.9g}",
                        f'echo "{line}_{index} = $&{line}_{index}"']
    control += [CPU_TIME, ".endc"]
    wanted = [f"{line}_{index}" for index in range(len(states)) for line in CONTROL_LINES + ("vddd",)]
    text = "visoran control decode\n" + header(corner, temp=27) + "\n" + \
        (ROOT / "benches/controls.spice").read_text() + "\n".join(lines + control) + "\n.end\n"
    figures = run(corner, name, text, wanted)
    return [line_levels({line: figures[f"{line}_{index}"] for line in CONTROL_LINES},
                        figures[f"vddd_{index}"]) for index in range(len(states))]


# Nodes set by the control lines get no .nodeset from the BASE state: a level-shifter latch held
# at its old state while its input has flipped leaves Newton nowhere to go, and so does a switch
# tree or the tap whose code has changed.
CONTROLLED = re.compile(r"^(atb|xctl\..*|xline_.*|level_.*|(t[0-4]|zon|z[0-2]|tap|inj)"
                        r"|xb\.xdut\.(xls_\w+\..*|c_\w+|t[0-4]b?|zonb?|z[0-2]b?|tenb?|ienb?"
                        r"|xinj\.[st]|xtune\.xtrim\..*|xpd\.xzero\..*))$")


def settled(corner, params, attempt, temp=None, supplies=None, channel=False):
    """attempt(State) for one pin state: its control lines, and the run's own settled state at it.

    The state is settled with lumped pairs, because segmented ones stopped the first time step
    from the levels at the slow corner, and channel adds .nodeset lines for their inner nodes.
    Where the operating point from the state at the end of the transient fails (zero code 7
    rings at the fast corner), it is sought once more from the BASE state before the switch,
    with the nodes that the lines set left free.
    """
    base = dict(params, **BASE)

    def state(values):
        text = nodesets(values)
        if channel:
            text += "\n" + channel_nodesets(corner.netlist.read_text(), values)
        return text

    if all(float(base[key]) == float(params.get(key, base[key])) for key in BASE):
        lines = decode(corner, [params])[0]
        return attempt(State(state(settle(corner, params, lines, temp=temp, supplies=supplies)), lines))
    base_lines, lines = decode(corner, [base, params])
    values = settle(corner, params, lines, base_lines, temp, supplies)
    try:
        return attempt(State(state(values), lines))
    except SimError as error:
        print(f"note: {error}; sought again from the state before the switch", file=sys.stderr)
    values = {node: value for node, value in base_state(corner).items() if not CONTROLLED.match(node)}
    return attempt(State(state(values), lines))


# a light step moves the pairs' channels under their gates, and Vb takes about 8 us to
# recover to 0.01%; a code change moves Vb by up to 40 mV and takes twice that
HOLD = 10e-6
CODE_HOLD = 20e-6
READ = 0.5e-6


def step_points(corner, states, probes, name="steps", temp=None, supplies=None, title="visoran readings",
                rshunt="100meg", names=None):
    """Probe voltages of a sequence of pin states in one transient from the levels.

    The first state settles for SETTLE, and each later one holds for HOLD, or CODE_HOLD when
    its trim code differs from the one before. Each state is averaged over the READ before
    its end, and prints as PROBE_K for state K. names maps a probe to the name that its
    values print under, in place of its last part. The photodiode has no diffusion lag here.
    """
    levels = decode(corner, states, name=f"{name}_decode")
    schedule = []
    ends = []
    time = 0.0
    for index, state in enumerate(states):
        if index == 0:
            hold = SETTLE
        elif int(state.get("trim", 16)) != int(states[index - 1].get("trim", 16)):
            hold = CODE_HOLD
        else:
            hold = HOLD
        schedule.append((time, levels[index], float(state.get("iph", 0.0))))
        time += hold
        ends.append(time)
    control = ["save " + " ".join(f"v({probe})" for probe in probes),
               f"tran 10n {ends[-1]:.9g} 0 {SETTLE_STEP:.9g}"]
    labels = []
    for index, end in enumerate(ends):
        for probe in probes:
            label = f"{(names or {}).get(probe, probe.split('.')[-1])}_{index}"
            labels.append(label)
            control += [f"meas tran {label} avg v({probe}) from={end - READ:.9g} to={end:.9g}",
                        f'echo "{label} = $&{label}"']
    params = dict(states[0])
    body = receiver(params, "\n".join(control), diffusion=0, rshunt=rshunt, schedule=schedule)
    text = deck(corner, body, temp=temp, supplies=supplies, title=title, levels=True)
    return run(corner, name, text, labels)


def echo(*names):
    """Control lines that print vectors as figures."""
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


EDGE = 100e-9
PINS = ("test", "trim4", "trim3", "trim2", "trim1", "trim0", "zsel2", "zsel1", "zsel0")
VDDD_UP = 1e-6
CLOCK_DELAY = 300e-9


def pin_levels(trim=16, zcode=0, test=0, **_):
    """Tester pin levels (0 or 1) for a pin state."""
    trim, zcode, test = int(trim), int(zcode), int(test)
    levels = {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}
    levels.update({f"zsel{bit}": (zcode >> bit) & 1 for bit in range(3)})
    levels["test"] = test
    return levels


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def pin_state(corner):
    """The deck parameters that a corner's run sets, with their defaults."""
    return {key: corner.param(key, default) for key, default in
            (("trim", 16), ("zcode", 0), ("test", 0), ("iph", 0.0))}


def small_signal(name, control, names, extra="", channel=False):
    """Print the figures of a small-signal analysis about the powered-up operating point."""
    corner = Corner()
    params = pin_state(corner)

    def attempt(state):
        body = state.nodesets + "\n" + extra + receiver(params, control + echo(*names), diffusion=0, acmag=1,
                                                        held=state.lines)
        return run(corner, name, deck(corner, body, title=f"visoran {name}", channel=channel), names)

    figures = settled(corner, params, attempt, channel=channel)
    for key in names:
        print(f"{key} = {figures[key]:.4f}")


def bench_main(function, label, *errors):
    """Run a command bench, and exit non-zero with the reason when a simulation or a figure fails."""
    try:
        sys.exit(function())
    except (SimError,) + errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
