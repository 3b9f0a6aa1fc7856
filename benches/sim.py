"""Deck assembly and ngspice runs for the command benches."""

import fcntl
import hashlib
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
SHARED = ROOT / "build" / "shared_runs"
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


def channelled(text):
    """A parent whose pair instances use mos_pair_channel."""
    return re.sub(r"(?im)^(x\S+\s.*\s)mos_pair[ \t]*$", r"\1mos_pair_channel", text)


def header(corner, temp=None, supplies=None, nominal=False):
    """The corner's model lines, with the deck's own temperature and supplies.

    The run's comment and parameter lines are left out, so that runs of one corner at other
    temperatures or pin states give the same text. nominal drops the mismatch sections, for
    a state that only seeds operating points.
    """
    lines = []
    for line in corner.header.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(("*", ".temp", ".param")):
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
         nominal=False):
    """A whole deck: the corner's header and cells, the parents and fixtures, then the body.

    temp and supplies (a dict such as {"vdd": 3.3, "vddd": 1.2}) override the corner's,
    parents maps a parent's path to text that stands in for it, and channel puts
    segmented pairs in every parent.
    """
    # the netlist's comment lines name the bench, and would keep benches from sharing a run
    netlist = "\n".join(line for line in corner.netlist.read_text().splitlines() if not line.startswith("*"))
    parts = [title, header(corner, temp, supplies, nominal), netlist]
    parents = parents or {}
    texts = [parents.get(name) or (ROOT / name).read_text() for name in PARENTS]
    if channel:
        parts.append(channel_pair(netlist))
        texts = [channelled(text) for text in texts]
    parts += texts + [(ROOT / name).read_text() for name in FIXTURES]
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


def shared_folder(corner, name, text):
    """Run a deck that other runs of the same sign-off build word for word, once, and return its folder.

    The folder is named by the text's hash, and a lock makes the other runs wait for the
    first. The run's own folder gets a note of where the deck ran.
    """
    key = hashlib.sha256(text.encode()).hexdigest()[:24]
    folder = SHARED / f"{name}_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "done").exists():
            _ngspice(folder, name, text)
            (folder / "done").write_text("")
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / f"{name}.where").write_text(f"{folder}\n")
    return folder


def shared_run(corner, name, text, wanted):
    """run() for a deck that other runs share word for word."""
    folder = shared_folder(corner, name, text)
    return figures_of((folder / f"{name}.log").read_text(), wanted, folder / f"{name}.log")


RTL_MODEL = f'.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rx_ctrl.vvp"]'
CONTROL_LINES = ("t0", "t1", "t2", "t3", "t4", "zon", "z0", "z1", "z2", "tap", "inj")


def receiver(params, control, diffusion=0.3, rshunt="100meg", acmag=0, held=None, stepped=None, light=None):
    """Body of a deck with the macro on its bench, its controls, and a control block.

    The controls come from rx_ctrl behind static pins, or, for operating points, from
    held, the line levels (0 or 1, or parameter expressions) that rx_ctrl gave, or from
    stepped, a (before, after, time) change of the held levels. light is a transient source
    function of the light about its operating point, for held lines.
    """
    values = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}
    values.update(params)
    if held is not None:
        # operating points, and transients from them, keep the supplies
        sources = ["vdd vdd 0 dc {vdd}", "vddd vddd 0 dc {vddd}", ("vlight light 0 dc {iph} " + (light or "")).strip()]
    elif stepped is None:
        sources = ["vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})",
                   "vddd vddd 0 dc {vddd} pwl(0 0 1u 0 2u {vddd})",
                   "vlight light 0 dc {iph} pwl(0 0 5u 0 6u {iph})"]
    else:
        # a transient from the operating point keeps the supplies, and steps the light with the lines
        before, after, time = stepped
        lit = values.get("iph_after", values["iph"])
        sources = ["vdd vdd 0 dc {vdd}", "vddd vddd 0 dc {vddd}",
                   f"vlight light 0 dc {{iph}} pwl(0 {{iph}} {time:.9g} {{iph}} {time + 50e-9:.9g} {lit})"]
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             ".option method=gear reltol=1e-4"] + sources + [
             # the macro comes first, so that a mismatch sample draws the same devices in every deck
             "xb in out atb vdd 0 vddd light " + " ".join(CONTROL_LINES) + " receiver_bench"
             f" test={{test}} diffusion={diffusion} acmag={acmag} rshunt={rshunt}"]
    if stepped is not None:
        lines.append("xctl " + " ".join(CONTROL_LINES) + " vddd 0 stepped_lines " +
                     " ".join(f"b_{line}={before[line]} a_{line}={after[line]}" for line in CONTROL_LINES) +
                     f" at={time:.9g}")
    elif held is not None:
        lines.append("xctl " + " ".join(CONTROL_LINES) + " vddd 0 held_lines " +
                     " ".join(f"b_{line}={held[line]}" for line in CONTROL_LINES))
    else:
        lines += [RTL_MODEL,
                  "xctl " + " ".join(CONTROL_LINES) + " vddd 0 static_controls"
                  " trim={trim} zcode={zcode} test={test} start=2u"]
    lines += [".control", control.strip(), ".endc"]
    return "\n".join(lines)


class State:
    """A powered-up state: .nodeset lines for the analog nodes, and the control line levels."""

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


# Nodes set by the control lines get no .nodeset: a level-shifter latch held at its old state
# while its input has flipped leaves Newton nowhere to go, and so does a switch tree or the
# tap whose code has changed.
CONTROLLED = re.compile(r"^(atb|xb\.xdut\.(xls_\w+\..*|c_\w+|t[0-4]b?|zonb?|z[0-2]b?|tenb?|ienb?"
                        r"|xinj\.[st]|xtune\.xref\..*|xpd\.xzero\..*))$")


def power_up(corner, temp=None, supplies=None, nominal=True):
    """.nodeset lines of the macro powered up dark at code 16, nominal devices.

    The whole macro has no operating point that Newton finds from zero, so every operating
    point starts from the state that a 20 us power-up transient reaches. The transient is
    shared by every run at the same corner, temperature and supplies, samples included.
    nominal=False powers up the run's own devices, mismatch included.
    """
    params = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}
    control = "\n".join(["tran 10n 20u 19.95u 10n", "set wr_singlescale", "set wr_vecnames",
                          "wrdata settle.txt all"])
    text = deck(corner, receiver(params, control), temp=temp, supplies=supplies, title="visoran power-up",
                nominal=nominal)
    folder = shared_folder(corner, "settle", text)
    rows = [line.split() for line in (folder / "settle.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SimError(f"{folder} wrote no state")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise SimError(f"{folder} wrote a garbled state")
    values = {node: float(value) for node, value in zip(names, last)}
    lines = [f".nodeset v({node})={value:.6g}" for node, value in values.items()
             if node != "time" and "#" not in node and not node.startswith("xctl.") and node not in CONTROL_LINES
             and not CONTROLLED.match(node)]
    if not any(line.startswith(".nodeset v(xb.xdut.vb)") for line in lines):
        raise SimError(f"{folder} state has no Vb")
    return "\n".join(lines)


def decode(corner, states):
    """The control-line levels that rx_ctrl gives for each pin state, from one logic transient.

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
    control.append(".endc")
    wanted = [f"{line}_{index}" for index in range(len(states)) for line in CONTROL_LINES + ("vddd",)]
    text = "visoran control decode\n" + header(corner, temp=27, nominal=True) + "\n" + \
        (ROOT / "benches/controls.spice").read_text() + "\n".join(lines + control) + "\n.end\n"
    figures = shared_run(corner, "decode", text, wanted)
    return [line_levels({line: figures[f"{line}_{index}"] for line in CONTROL_LINES},
                        figures[f"vddd_{index}"]) for index in range(len(states))]


def seeded(corner, attempt, temp=None, supplies=None):
    """attempt(nodesets) from the nominal power-up, and once more from the run's own.

    A mismatch sample's operating point can lie out of reach of the nominal state (one of 20
    test-mode samples at the slow corner), so a failed attempt is repeated from a power-up of
    the sample itself. A run without mismatch has no other state to try.
    """
    try:
        return attempt(power_up(corner, temp, supplies))
    except SimError as error:
        if header(corner, temp, supplies) == header(corner, temp, supplies, nominal=True):
            raise
        print(f"note: {error}; repeated from the run's own power-up", file=sys.stderr)
        return attempt(power_up(corner, temp, supplies, nominal=False))


def settled(corner, params, attempt, temp=None, supplies=None):
    """attempt(State) for one pin state: its control lines, and a power-up that reaches its point."""
    lines = decode(corner, [params])[0]
    return seeded(corner, lambda nodesets: attempt(State(nodesets, lines)), temp, supplies)


STEP_AT = 1e-6
# the light moves the pairs' channels under their gates, and Vb takes about 8 us to recover to 0.01%
STEP_READ = 10e-6


def step_points(corner, pairs, probes, name="steps", temp=None, supplies=None, title="visoran readings",
                rshunt="100meg", shared=False, names=None):
    """Probe voltages of pin-state pairs, each a dark state and the lit or injected state at its code.

    A lit state's operating point takes OUT or ATB to the end of its range, where Newton can fail
    from the power-up state, so each pair is one transient from the dark operating point: the
    light and the lines step at 1 us, and each state is averaged over the microsecond before
    its end. The photodiode has no diffusion lag here. The values print as PROBE_K for state K.
    names maps a probe to the name that its values print under, in place of its last part.
    """
    values = {}
    for number, (dark, lit) in enumerate(pairs):
        before, after = decode(corner, [dark, lit])
        params = dict(dark, iph_after=lit.get("iph", 0.0))
        stop = STEP_AT + STEP_READ + 1e-6
        control = [f"tran 10n {stop:.9g} 0 10n"]
        labels = []
        for index, (start, end) in ((2 * number, (STEP_AT - 0.5e-6, STEP_AT)),
                                    (2 * number + 1, (stop - 1e-6, stop))):
            for probe in probes:
                label = f"{(names or {}).get(probe, probe.split('.')[-1])}_{index}"
                labels.append(label)
                control += [f"meas tran {label} avg v({probe}) from={start:.9g} to={end:.9g}",
                            f'echo "{label} = $&{label}"']
        def attempt(nodesets, number=number, params=params, control=control, before=before, after=after,
                    labels=labels):
            body = nodesets + "\n" + receiver(params, "\n".join(control), diffusion=0, rshunt=rshunt,
                                               stepped=(before, after, STEP_AT))
            text = deck(corner, body, temp=temp, supplies=supplies, title=title)
            return (shared_run if shared else run)(corner, f"{name}_{number}", text, labels)

        values.update(seeded(corner, attempt, temp, supplies))
    return values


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

    figures = settled(corner, params, attempt)
    for key in names:
        print(f"{key} = {figures[key]:.4f}")


def bench_main(function, label, *errors):
    """Run a command bench, and exit non-zero with the reason when a simulation or a figure fails."""
    try:
        sys.exit(function())
    except (SimError,) + errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
