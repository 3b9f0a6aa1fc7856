"""Least gate overdrive of each triode pair at full scale, at the code-16 operating point."""

import re

from benches import sim

FULL_SCALE = 10e-6

# the pair terminal where mb meets an otra input, and the probe of each level
PAIRS = {"tia": "in", "pd_in": "xb.xdut.xpd.n", "pd_fb": "xb.xdut.xpd.p", "replica": "xb.xdut.xtune.rp"}
PROBES = ("xb.xdut.vb", "xb.xdut.va", "xb.xdut.vx", "xb.xdut.vo1", "out") + tuple(PAIRS.values())


def label(probe):
    return probe.replace(".", "_")


def pair_size(text=None):
    """Width and length of the pair's devices, from the schematic of mos_pair."""
    text = (sim.ROOT / "cells/mos_pair.spice").read_text() if text is None else text
    match = re.search(r"(?im)^xma\s.*?\bw=(\S+)\s+l=(\S+)", text)
    if not match:
        raise sim.SimError("mos_pair has no xma line with w and l")
    return match.group(1), match.group(2)


def sense_deck(corner, levels, size=None):
    """A diode-connected device of the pair's size at 100 nA x W/L for each pair, its source held at
    that pair's level and its bulk at vss, in a deck of its own at the corner.

    A deck can't read a device's threshold from an extracted netlist, and in the macro's deck the
    25 nA diodes left Newton without a start, so the thresholds come from this one.
    """
    lines = ["visoran overdrive sense", sim.header(corner),
             ".subckt vt_sense gate s vdd vss params: w=1u l=1u",
             "isense vdd gate {100n * w / l}",
             "xm gate gate s vss sg13_hv_nmos w={w} l={l} ng=1 as={w * 0.34u} ad={w * 0.34u}"
             " ps={2 * (w + 0.34u)} pd={2 * (w + 0.34u)}",
             ".ends",
             "vdd vdd 0 {vdd}"]
    width, length = size or pair_size()
    for name, level in levels.items():
        lines += [f"vs_{name} s_{name} 0 {level:.6g}",
                  f"xs_{name} g_{name} s_{name} vdd 0 vt_sense w={width} l={length}"]
    lines += [".control", "op"]
    lines += [f"let vt_{name} = v(g_{name}) - v(s_{name})" for name in levels]
    lines += [sim.echo(*(f"vt_{name}" for name in levels)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def overdrives(lit, thresholds):
    """Overdrive of each pair's mb, and of the first pair's ma, in mV, from the lit state's levels
    and the threshold at each pair's level."""
    vb, va = lit["xb.xdut.vb"], lit["xb.xdut.va"]
    figures = {f"{name}_mv": 1e3 * (vb - lit[probe] - thresholds[name]) for name, probe in PAIRS.items()}
    figures["ma_tia_mv"] = 1e3 * (va - lit["in"] - thresholds["tia"])
    figures["ga_over_g"] = (va - lit["in"] - thresholds["tia"]) / (va - vb)
    return figures


def main():
    corner = sim.Corner()
    pairs = [({"trim": 16}, {"trim": 16, "iph": FULL_SCALE})]
    values = sim.step_points(corner, pairs, PROBES, name="ovd", title="visoran overdrive",
                             names={probe: label(probe) for probe in PROBES})
    lit = {probe: values[f"{label(probe)}_1"] for probe in PROBES}
    levels = {name: lit[probe] for name, probe in PAIRS.items()}
    sensed = sim.run(corner, "sense", sense_deck(corner, levels), [f"vt_{name}" for name in PAIRS])
    thresholds = {name: sensed[f"vt_{name}"] for name in PAIRS}
    for name, probe in (("va_v", "xb.xdut.va"), ("vb_v", "xb.xdut.vb"), ("vx_v", "in"),
                        ("vx_copy_v", "xb.xdut.vx"), ("vo1_v", "xb.xdut.vo1"), ("out_v", "out")):
        print(f"{name} = {lit[probe]:.4f}")
    for name, value in overdrives(lit, thresholds).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "ovd")
