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
    frequency is missed. Outer junctions keep their areas, inner ones get none.
    """
    lines = subcircuit(text, "mos_pair").splitlines()
    ports = lines[0].split()[2:]
    body = [".subckt mos_pair_channel " + " ".join(ports)]
    devices = 0
    for line in lines[1:-1]:
        fields = line.split("$")[0].split(";")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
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
        devices += 1
    if devices != 2:
        raise SimError(f"mos_pair has {devices} devices, not two")
    body.append(".ends mos_pair_channel")
    return "\n".join(body)


def channelled(text):
    """A parent whose pair instances use mos_pair_channel."""
    return re.sub(r"(?im)^(x\S+\s.*\s)mos_pair[ \t]*$", r"\1mos_pair_channel", text)


def deck(corner, body, temp=None, supplies=None, title="visoran command bench", parents=None, channel=False):
    """A whole deck: the corner's header and cells, the parents and fixtures, then the body.

    temp and supplies (a dict such as {"vdd": 3.3, "vddd": 1.2}) override the corner's,
    parents maps a parent's path to text that stands in for it, and channel puts
    segmented pairs in every parent.
    """
    netlist = corner.netlist.read_text()
    parts = [title, corner.header.read_text(), netlist]
    parents = parents or {}
    texts = [parents.get(name) or (ROOT / name).read_text() for name in PARENTS]
    if channel:
        parts.append(channel_pair(netlist))
        texts = [channelled(text) for text in texts]
    parts += texts + [(ROOT / name).read_text() for name in FIXTURES]
    if temp is not None:
        parts.append(f".temp {temp}")
    for name, value in (supplies or {}).items():
        parts.append(f".param {name}={value}")
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(corner, name, text, wanted):
    """Run one deck in the corner's folder and return the wanted figures."""
    folder = corner.folder / name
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
            raise SimError(f"{name} printed no value for {key}, see {folder / (name + '.log')}")
    return {key: figures[key] for key in wanted}


RTL_MODEL = f'.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rx_ctrl.vvp"]'
CONTROL_LINES = ("t0", "t1", "t2", "t3", "t4", "zon", "z0", "z1", "z2", "tap", "inj")


def receiver(params, control, diffusion=0.3, rshunt="100meg", acmag=0, held=None):
    """Body of a deck with the macro on its bench, its controls, and a control block.

    The controls come from rx_ctrl behind static pins, or, for operating points, from
    held, the line levels (0 or 1) that a transient of rx_ctrl left.
    """
    values = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}
    values.update(params)
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             ".option method=gear reltol=1e-4",
             "vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})",
             "vddd vddd 0 dc {vddd} pwl(0 0 1u 0 2u {vddd})",
             "vlight light 0 dc {iph} pwl(0 0 5u 0 6u {iph})"]
    if held is None:
        lines += [RTL_MODEL,
                  "xctl " + " ".join(CONTROL_LINES) + " vddd 0 static_controls"
                  " trim={trim} zcode={zcode} test={test} start=2u"]
    else:
        lines.append("xctl " + " ".join(CONTROL_LINES) + " vddd 0 held_lines " +
                     " ".join(f"b_{line}={held[line]}" for line in CONTROL_LINES))
    lines += ["xb in out atb vdd 0 vddd light " + " ".join(CONTROL_LINES) + " receiver_bench"
              f" test={{test}} diffusion={diffusion} acmag={acmag} rshunt={rshunt}",
              ".control",
              control.strip(),
              ".endc"]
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


def settle(corner, params, name="settle", temp=None, supplies=None, parents=None, body_head="", channel=False):
    """The macro powered up in a transient with rx_ctrl, as a State.

    The whole macro has no operating point that Newton finds from zero, so every
    operating point of a command bench starts from the state that a power-up reaches.
    """
    control = "\n".join(["tran 10n 20u 19.95u 10n", "set wr_singlescale", "set wr_vecnames",
                          "wrdata settle.txt all"])
    text = deck(corner, body_head + receiver(params, control), temp=temp, supplies=supplies,
                title="visoran power-up", parents=parents, channel=channel)
    run(corner, name, text, ())
    rows = [line.split() for line in (corner.folder / name / "settle.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SimError(f"{name} wrote no state")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise SimError(f"{name} wrote a garbled state")
    values = {node: float(value) for node, value in zip(names, last)}
    lines = [f".nodeset v({node})={value:.6g}" for node, value in values.items()
             if node != "time" and "#" not in node and not node.startswith("xctl.")]
    if not any(line.startswith(".nodeset v(xb.xdut.vb)") for line in lines):
        raise SimError(f"{name} state has no Vb")
    if not values.get("vddd", 0.0) > 0.0:
        raise SimError(f"{name} state has no VDDD to judge the control lines by")
    return State("\n".join(lines), line_levels(values, values["vddd"]))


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


def schedule(steps, probes, end_guard=0.2e-6, window=1.0e-6, step=20e-9, rshunt="100meg"):
    """Body of a transient that powers the macro up and then walks through pin states.

    steps is a list of (start time, state) with the first at 0; state holds trim, zcode, test
    and iph. The pins go through rx_ctrl, which a clock loads after each change. Each probe
    is averaged over the last window of each state, as a tester reads it once the state has
    settled, and printed as NAME_K for state K.
    """
    ends = [start for start, _ in steps[1:]]
    stop = ends[-1] + 4e-6 if ends else 20e-6
    ends.append(stop)
    light = [(0.0, 0)]
    patterns = {pin: [(0.0, pin_levels(**steps[0][1])[pin])] for pin in PINS}
    reset = [(0.0, 0), (VDDD_UP + 0.2e-6, 0), (VDDD_UP + 0.21e-6, 1), (VDDD_UP + 0.4e-6, 1),
             (VDDD_UP + 0.41e-6, 0), (VDDD_UP + 0.6e-6, 0), (VDDD_UP + 0.61e-6, 1)]
    clock = [(0.0, 0)]
    for start, state in steps:
        edge = max(start, VDDD_UP + 0.5e-6) + CLOCK_DELAY
        clock += [(edge, 0), (edge + 1e-9, 1), (edge + 100e-9, 1), (edge + 101e-9, 0)]
        if start > 0:
            for pin in PINS:
                previous = patterns[pin][-1][1]
                patterns[pin] += [(start, previous), (start + EDGE, pin_levels(**state)[pin])]
        previous = light[-1][1]
        light += [(max(start, 5e-6), previous), (max(start, 5e-6) + 50e-9, state.get("iph", 0))]
    lines = [".option method=gear reltol=1e-4",
             "vdd vdd 0 pwl(0 0 2u {vdd})",
             f"vddd vddd 0 pwl(0 0 {VDDD_UP:.3g} {{vddd}})",
             f"vlight light 0 {_pwl(light)}",
             RTL_MODEL]
    for pin, points in list(patterns.items()) + [("clk", clock), ("rst_n", reset)]:
        lines += [f"vlevel_{pin} level_{pin} 0 {_pwl(points)}",
                  f"xpin_{pin} {pin} level_{pin} vddd 0 tester_pin"]
    lines.append("xrtl " + " ".join(PINS) + " clk rst_n " + " ".join(CONTROL_LINES) + " vddd 0 controller")
    # the schedule gives the light itself, so the photodiode takes no test-mode share off it
    lines.append("xb in out atb vdd 0 vddd light " + " ".join(CONTROL_LINES) +
                 f" receiver_bench test=0 diffusion=0.3 rshunt={rshunt}")
    control = [".control", "save " + " ".join(f"v({probe})" for probe in probes),
               f"tran {step:.3g} {stop:.9g} 0 {step:.3g}"]
    for index, end in enumerate(ends):
        for probe in probes:
            name = f"{probe.split('.')[-1]}_{index}"
            control += [f"meas tran {name} avg v({probe}) from={end - end_guard - window:.9g} to={end - end_guard:.9g}",
                        f'echo "{name} = $&{name}"']
    control.append(".endc")
    return "\n".join(lines + control)


def pin_state(corner):
    """The deck parameters that a corner's run sets, with their defaults."""
    return {key: corner.param(key, default) for key, default in
            (("trim", 16), ("zcode", 0), ("test", 0), ("iph", 0.0))}


def small_signal(name, control, names, extra="", channel=False):
    """Print the figures of a small-signal analysis about the powered-up operating point."""
    corner = Corner()
    params = pin_state(corner)
    state = settle(corner, params, channel=channel)
    body = state.nodesets + "\n" + extra + receiver(params, control + echo(*names), diffusion=0, acmag=1,
                                                    held=state.lines)
    figures = run(corner, name, deck(corner, body, title=f"visoran {name}", channel=channel), names)
    for key in names:
        print(f"{key} = {figures[key]:.4f}")


def bench_main(function, label, *errors):
    """Run a command bench, and exit non-zero with the reason when a simulation or a figure fails."""
    try:
        sys.exit(function())
    except (SimError,) + errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
