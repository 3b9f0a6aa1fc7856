"""Loop gain of the four feedback loops by Tian's double injection."""

import re

from benches import sim

# parent, instance, terminal, and whether that instance drives the break (else it is fed by it)
BREAKS = {
    "tia": ("cells/tia.spice", "xfb", 0, False),
    "pd": ("cells/pd_stage.spice", "xfb", 0, False),
    "replica": ("cells/tune_loop.spice", "xrep", 2, True),
    "tune": ("cells/tune_loop.spice", "xotab", 2, True),
}


def broken(text, loop, instance, terminal, drives):
    """A copy of a parent with the loop broken at one terminal of one instance."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance:
            node = fields[1 + terminal]
            fields[1 + terminal] = f"brk_{loop}"
            lines[number] = " ".join(fields)
            break
    else:
        raise sim.SimError(f"no instance {instance} to break the {loop} loop")
    fed, driven = (node, f"brk_{loop}") if drives else (f"brk_{loop}", node)
    probe = [f"vbrk_{loop} {fed} {driven} dc 0 ac {{vinj_{loop}}}", f"ibrk_{loop} 0 {fed} dc 0 ac {{iinj_{loop}}}"]
    for number, line in enumerate(lines):
        if line.lower().startswith(".ends"):
            lines[number:number] = probe
            return "\n".join(lines) + "\n", fed
    raise sim.SimError(f"no .ends after {instance}")


def instrumented(corner):
    """Parents with every break in place, standing in for the committed ones in this deck."""
    texts = {}
    nodes = {}
    for loop, (path, instance, terminal, drives) in BREAKS.items():
        text = texts.get(path) or (sim.ROOT / path).read_text()
        texts[path], nodes[loop] = broken(text, loop, instance, terminal, drives)
    return texts, nodes


def ports(text):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[2:]
    raise sim.SimError("no .subckt line in a parent")


SCOPES = {"tia": "xb.xdut.xtia", "pd": "xb.xdut.xpd", "replica": "xb.xdut.xtune", "tune": "xb.xdut.xtune"}


def hierarchical(loop, node, parent_ports):
    """Flattened names of the fed node and the break source; a port takes the macro's net name."""
    scope = SCOPES[loop]
    net = f"xb.xdut.{node}" if node in parent_ports else f"{scope}.{node}"
    return net, f"v.{scope}.vbrk_{loop}"


def break_nodesets(nodesets, nodes, texts):
    """.nodeset lines that start each break's own node at the level of the node it was cut from.

    Newton failed from a settled state with the replica's break at the otra output and
    that node left at zero.
    """
    levels = dict(re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", nodesets))
    lines = []
    for loop in BREAKS:
        text = texts[BREAKS[loop][0]]
        source = re.search(rf"(?m)^vbrk_{loop} (\S+) (\S+) ", text)
        if not source:
            raise sim.SimError(f"no break source of the {loop} loop")
        cut = next(node for node in source.groups() if node != f"brk_{loop}")
        net = hierarchical(loop, cut, ports(text))[0]
        if net in levels:
            lines.append(f".nodeset v({SCOPES[loop]}.brk_{loop})={levels[net]}")
    return "\n".join(lines)


def margin(loop, first, second, node, source):
    """Loop gain from a voltage-injection plot and a current-injection plot, and its margin.

    node is the break's fed side, source the break's voltage source.
    """
    return [
        f"setplot {second}",
        f"let v1 = {first}.v({node})",
        f"let i1 = {first}.i({source})",
        f"let v2 = {second}.v({node})",
        f"let i2 = {second}.i({source})",
        "let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))",
        "let gain_mag = mag(loop_gain)",
        "let gain_ph = cph(loop_gain) * 180 / pi",
        f"meas ac f_{loop} when gain_mag=1 fall=1",
        f"meas ac ph_{loop} find gain_ph at=f_{loop}",
        f"let fu_{loop}_mhz = f_{loop} / 1e6",
        f'echo "phase_{loop}_deg = $&ph_{loop}"',
        f'echo "fu_{loop}_mhz = $&fu_{loop}_mhz"',
    ]


def phase_margin(phase):
    """Margin from the loop-gain phase at unity, whatever turn the phase was unwrapped to.

    The phase is taken into [-270, 90) degrees, so a lag of up to 270 degrees reads as a
    negative margin and a lead as a margin above 180 degrees.
    """
    return 180.0 + (phase + 270.0) % 360.0 - 270.0


def injections(source):
    """Two sweeps, one driven by the break's voltage source and one by its current source.

    The sources' ac magnitudes are altered in place, because alterparam needs a reset, which
    expands the whole netlist again for every sweep.
    """
    current = "i" + source[1:].replace(".vbrk_", ".ibrk_")
    return [f"alter @{source}[acmag]=1", SWEEP, f"alter @{source}[acmag]=0",
            f"alter @{current}[acmag]=1", SWEEP, f"alter @{current}[acmag]=0"]


SWEEP = "ac dec 20 10k 300meg"


def control(nodes, texts):
    lines = ["op"]
    for loop in BREAKS:
        lines += injections(hierarchical(loop, nodes[loop], ports(texts[BREAKS[loop][0]]))[1])
    plot = 1
    for loop in BREAKS:
        node, source = hierarchical(loop, nodes[loop], ports(texts[BREAKS[loop][0]]))
        lines += margin(loop, f"ac{plot}", f"ac{plot + 1}", node, source)
        plot += 2
    return "\n".join(lines)


def main():
    corner = sim.Corner()
    texts, nodes = instrumented(corner)
    params = sim.pin_state(corner)
    injections = ".param " + " ".join(f"vinj_{loop}=0 iinj_{loop}=0" for loop in BREAKS) + "\n"
    wanted = [f"phase_{loop}_deg" for loop in BREAKS] + [f"fu_{loop}_mhz" for loop in BREAKS]

    def attempt(state):
        body = injections + state.nodesets + "\n" + break_nodesets(state.nodesets, nodes, texts) + "\n" + \
            sim.receiver(params, control(nodes, texts), held=state.lines)
        text = sim.deck(corner, body, title="visoran loop gain", parents=texts, channel=True)
        return sim.run(corner, "loop", text, wanted)

    figures = sim.settled(corner, params, attempt, channel=True)
    for loop in BREAKS:
        print(f"pm_{loop}_deg = {phase_margin(figures[f'phase_{loop}_deg']):.3f}")
        print(f"fu_{loop}_mhz = {figures[f'fu_{loop}_mhz']:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "loop")
