"""Block simulations that fill the parameters of the receiver model."""

import re

from benches import sim
from model import receiver

IB = 10e-6
GAPS = tuple(round(0.08 + 0.02 * index, 4) for index in range(21))
SWINGS = (-0.3, -0.2, -0.1, -0.05, -0.02, -0.01, 0.01, 0.02) + tuple(round(0.05 * index, 4) for index in range(1, 31))
SWEEP_STEP = 0.005
SWEEP_SPAN = (-0.3, 1.5)
NOISE_DECADES = (10e3, 10e6)
NOISE_PER_DECADE = 10
OTRA_SEED = 13
TIA_DUMMY = "xdummy n 0 cap_cmim w=36u l=36u"
PHOTODIODE = "vdark dark 0 0\nxpd p 0 dark photodiode diffusion=0"


class Conditions:
    """Temperature, supply and model lines of one set of block runs."""

    def __init__(self, corner, temp=None, vdd=None, seed=None):
        self.corner = corner
        self.temp = corner.temp if temp is None else temp
        self.vdd = corner.vdd if vdd is None else vdd
        self.seed = seed

    @property
    def tag(self):
        tag = f"t{self.temp:g}_v{self.vdd:g}".replace("-", "m").replace(".", "p")
        return tag if self.seed is None else f"{tag}_s{self.seed}"

    def header(self):
        text = sim.header(self.corner, temp=self.temp, supplies={"vdd": self.vdd}, nominal=True)
        if self.seed is None:
            return text
        return mismatched(text, self.seed)


def mismatched(header, seed):
    """A nominal header with the kit's mismatch sections of MOS, resistors and capacitors, and a fixed seed."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".lib"):
            line = re.sub(r"\b((?:mos|res|cap)_[a-z]+)\s*$", r"\1_mismatch", line)
        lines.append(line)
    lines.append(f".option seed={seed}")
    if not any("_mismatch" in line for line in lines):
        raise sim.SimError("the corner's header names no MOS, resistor or capacitor section to draw mismatch from")
    return "\n".join(lines)


def block_deck(conditions, title, body):
    netlist = "\n".join(line for line in conditions.corner.netlist.read_text().splitlines() if not line.startswith("*"))
    parts = [f"visoran model block: {title}", conditions.header(), netlist, body, ".end"]
    return "\n".join(parts) + "\n"


def control(*lines):
    return "\n".join([".control", "set numdgt=12"] + list(lines) + [sim.CPU_TIME, ".endc"])


def prints(*names):
    return "\n".join(f"print {name}" for name in names)


def run(conditions, name, body, wanted):
    return sim.run(conditions.corner, f"{name}_{conditions.tag}", block_deck(conditions, name, body), wanted)


# otra with its feedback pair, as in tia

def otra_body(va, vb, ib, current=0.0, photodiode=True, analyses=""):
    lines = [".param acp=0 acn=0",
             "vdd vdd 0 {vdd}",
             f"iib ib 0 {ib:.9g}",
             "xamp pin_p pin_n out ib vdd 0 otra",
             "xfb out n p va vb 0 mos_pair",
             "vap p pin_p 0",
             "van n pin_n 0",
             TIA_DUMMY,
             f"isp p 0 dc {current:.9g} ac {{acp}}",
             "isn n 0 dc 0 ac {acn}",
             f"vva va 0 {va:.9g}",
             f"vvb vb 0 {vb:.9g}"]
    if photodiode:
        lines.append(PHOTODIODE)
        lines.append((sim.ROOT / "benches/photodiode.spice").read_text())
    return "\n".join(lines) + "\n" + analyses


def otra_levels(conditions, ib):
    """Input levels of a dark OTRA, which its pair does not move."""
    body = otra_body(conditions.vdd - 0.4, conditions.vdd - 0.6, ib, photodiode=False,
                     analyses=control("op", "let vx_p = v(pin_p)", "let vx_n = v(pin_n)", prints("vx_p", "vx_n")))
    return run(conditions, "otra_levels", body, ("vx_p", "vx_n"))


# labelled nets of the OTRA, which a mismatch sample starts from
OTRA_NETS = ("ap", "an", "g1", "r", "nb", "bc", "sp", "sn", "fp", "fn", "cp", "cn", "kp", "kn", "z", "d4", "h4", "h5",
             "e4", "e5", "m")
AC_NODES = {"out": "v(out)", "vp": "v(pin_p)", "vn": "v(pin_n)", "ip": "i(vap)", "in": "i(van)"}


def otra_block(conditions, va, vb, ib, current=receiver.FULL_SCALE, ac=True, nodesets=None):
    """Dark levels, DC at a photocurrent, and two excitations at the mid-band frequency."""
    wanted = ["vx_p", "vx_n", "ip_dark", "in_dark"]
    nets = [f"net_{net}" for net in OTRA_NETS] + ["net_out"]
    steps = ["op", "let vx_p = v(pin_p)", "let vx_n = v(pin_n)", "let ip_dark = i(vap)", "let in_dark = i(van)",
             "let net_out = v(out)"] + [f"let net_{net} = v(xamp.{net})" for net in OTRA_NETS] + [prints(*wanted, *nets)]
    wanted += nets
    if ac:
        for excitation, (acp, acn) in (("p", (1, 0)), ("n", (0, 1))):
            steps += [f"alterparam acp={acp}", f"alterparam acn={acn}", "reset",
                      f"ac lin 1 {receiver.MIDBAND_HZ:g} {receiver.MIDBAND_HZ:g}"]
            names = []
            for label, vector in AC_NODES.items():
                steps += [f"let {label}_{excitation}_re = real({vector})", f"let {label}_{excitation}_im = imag({vector})"]
                names += [f"{label}_{excitation}_re", f"{label}_{excitation}_im"]
            steps.append(prints(*names))
            wanted += names
    steps += ["alterparam acp=0", "alterparam acn=0", f"alter isp dc = {current:.9g}", "op",
              "let vp_lit = v(pin_p)", "let vn_lit = v(pin_n)", "let ip_lit = i(vap)", "let in_lit = i(van)",
              "let out_lit = v(out)"]
    lit = ["vp_lit", "vn_lit", "ip_lit", "in_lit", "out_lit"]
    steps.append(prints(*lit))
    wanted += lit
    lines = []
    if nodesets:
        lines = [f".nodeset v(xamp.{net})={nodesets[f'net_{net}']:.6g}" for net in OTRA_NETS]
        lines += [f".nodeset v({node})={nodesets[f'net_{net}']:.6g}" for node, net in
                  (("out", "out"), ("pin_p", "out"), ("pin_n", "out"), ("p", "out"), ("n", "out"))]
    body = "\n".join(lines + [otra_body(va, vb, ib, analyses=control(*steps))])
    values = run(conditions, "otra" if conditions.seed is None else "otra_sample", body, wanted)
    figures = otra_figures(values, ac)
    if conditions.seed is None:
        figures.update({name: values[name] for name in nets})
    return figures


def otra_figures(values, ac=True):
    """OTRA parameters from the block's readings.

    Two excitations give v_out = zm (i_p - k i_n) and the input impedance matrix. The dark and
    lit DC points give each input's resistance and its level at no current, e_dc from the
    change of the two input currents, and the offset current i_os that the dark balance leaves.
    """
    figures = {}
    steps = {}
    for side in ("p", "n"):
        steps[side] = values[f"i{side}_lit"] - values[f"i{side}_dark"]
        if steps[side] == 0.0:
            raise sim.SimError(f"the OTRA's {side} input carried no current at the lit point")
        resistance = (values[f"v{side}_lit"] - values[f"vx_{side}"]) / steps[side]
        figures[f"otra_rin_dc_{side}"] = resistance
        figures[f"otra_vx_{side}"] = values[f"vx_{side}"] - resistance * values[f"i{side}_dark"]
    e_dc = steps["n"] / steps["p"] - 1.0
    figures["otra_e_dc"] = e_dc
    figures["otra_i_os"] = values["in_dark"] - (1.0 + e_dc) * values["ip_dark"]
    if not ac:
        return figures

    def phasor(label, excitation):
        return complex(values[f"{label}_{excitation}_re"], values[f"{label}_{excitation}_im"])

    currents = [[phasor("ip", "p"), phasor("ip", "n")], [phasor("in", "p"), phasor("in", "n")]]
    determinant = currents[0][0] * currents[1][1] - currents[0][1] * currents[1][0]
    if abs(determinant) == 0.0:
        raise sim.SimError("the two excitations of the OTRA gave the same input currents")
    inverse = [[currents[1][1] / determinant, -currents[0][1] / determinant],
               [-currents[1][0] / determinant, currents[0][0] / determinant]]

    def row(label):
        voltages = (phasor(label, "p"), phasor(label, "n"))
        return [voltages[0] * inverse[0][column] + voltages[1] * inverse[1][column] for column in range(2)]

    zm, zm_k = row("out")
    zm_k = -zm_k
    entries = {"zm": zm, "k": zm_k / zm}
    entries["zpp"], entries["zpn"] = row("vp")
    entries["znp"], entries["znn"] = row("vn")
    for name, value in entries.items():
        figures[f"otra_{name}_re"], figures[f"otra_{name}_im"] = value.real, value.imag
    return figures


# bias block on the IREF input of test_inj

def bias(conditions):
    """The six bias sinks' currents and the vx copy, from the bench's 10 uA IREF source.

    Each sink drains a source 1.1 V below VDD, about where an OTRA's or OTA's bias diode
    holds it. The injector and the tap are off.
    """
    lines = ["vdd vdd 0 {vdd}", f"iiref 0 iref {IB:g}", "rref iref 0 100meg",
             "vien ien 0 0", "vienb ienb 0 {vdd}", "vten ten 0 0", "vtenb tenb 0 {vdd}",
             "vin in 0 1.4", "vout out 0 1.4", "ratb atb 0 10meg",
             "xinj iref in out atb ien ienb ten tenb vgn vcn vdd 0 test_inj",
             "xbias vgn vcn vx ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias"]
    lines += [f"vib{index} ib{index} 0 {{vdd - 1.1}}" for index in range(1, 7)]
    wanted = [f"ib_{index}" for index in range(1, 7)] + ["vx_copy"]
    steps = ["op"] + [f"let ib_{index} = -i(vib{index})" for index in range(1, 7)] + ["let vx_copy = v(vx)",
                                                                                     prints(*wanted)]
    values = run(conditions, "bias", "\n".join(lines) + "\n" + control(*steps), wanted)
    for index in range(1, 7):
        if not 0.5 * IB < values[f"ib_{index}"] < 1.5 * IB:
            raise sim.SimError(f"bias sink {index} carries {values[f'ib_{index}']:.4g} A, not about {IB:g} A")
    return values


def otra_samples(conditions, va, vb, ib, count, nodesets):
    """DC terms of count mismatch samples of the OTRA block, each a deck of its own seed.

    A sample keeps its draw at another temperature or supply, because its deck differs only in
    its header. One deck of several blocks fails its first operating point.
    """
    samples = []
    for index in range(count):
        seeded = Conditions(conditions.corner, conditions.temp, conditions.vdd, seed=OTRA_SEED + index)
        samples.append(otra_block(seeded, va, vb, ib, ac=False, nodesets=nodesets))
    return samples


# va_ref with the tuning OTA that buffers it

def va_level(conditions, vx, ib_ref, ib_ota):
    """Va from va_ref and the OTA that buffers it, on the bias block's vx copy."""
    body = "\n".join(["vdd vdd 0 {vdd}", f"vvx vx 0 {vx:.9g}", f"iib1 ib1 0 {ib_ref:.9g}", f"iib2 ib2 0 {ib_ota:.9g}",
                      "xref vx va vs ib1 vdd 0 va_ref", "xota vx vs va ib2 vdd 0 tune_ota",
                      control("op", "let va = v(va)", prints("va"))])
    return run(conditions, "va", body, ("va",))["va"]


# trim_ref at every code

def reference(conditions, vx):
    lines = ["vdd vdd 0 {vdd}", f"vtop top 0 {vx:.9g}", "xref top tap t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd 0 trim_ref"]
    for bit in range(5):
        lines += [f"vt{bit} t{bit} 0 0", f"vt{bit}b t{bit}b 0 {{vdd}}"]
    steps = []
    wanted = []
    for code in range(receiver.CODES):
        for bit in range(5):
            level = (code >> bit) & 1
            steps += [f"alter vt{bit} dc = {conditions.vdd * level:g}", f"alter vt{bit}b dc = {conditions.vdd * (1 - level):g}"]
        steps += ["op", f"let tap_{code} = v(tap)", f"let drawn_{code} = -i(vtop)", prints(f"tap_{code}", f"drawn_{code}")]
        wanted += [f"tap_{code}", f"drawn_{code}"]
    values = run(conditions, "trim_ref", "\n".join(lines) + "\n" + control(*steps), wanted)
    return reference_figures(values, vx)


def reference_figures(values, top):
    """String resistance, and resistance from the top to each code's tap.

    The tap carries no current, so every code reads the same string current.
    """
    figures = {}
    for code in range(receiver.CODES):
        drawn = values[f"drawn_{code}"]
        if drawn <= 0.0:
            raise sim.SimError(f"trim_ref drew no current at code {code}")
        figures[f"ref_top_ohm_{code}"] = (top - values[f"tap_{code}"]) / drawn
        if code == 16:
            figures["ref_string_ohm"] = top / drawn
    return figures


# lone pair

def pair_table(conditions, vx, va, gaps=GAPS, swings=SWINGS):
    """Device currents of a lone mos_pair at each gap and swing, ya and yb held at vx."""
    low = vx - SWEEP_SPAN[1]
    count = int(round((SWEEP_SPAN[1] - SWEEP_SPAN[0]) / SWEEP_STEP))
    lines = [f"vva va 0 {va:.9g}", f"vvb vb 0 {va - gaps[0]:.9g}", f"vx x 0 {vx:.9g}", f"vya ya 0 {vx:.9g}",
             f"vyb yb 0 {vx:.9g}", "xp x ya yb va vb 0 mos_pair"]
    steps = []
    wanted = []
    for j, gap in enumerate(gaps):
        steps += [f"alter vvb dc = {va - gap:.9g}", f"dc vx {low:.9g} {low + (count + 0.5) * SWEEP_STEP:.9g} {SWEEP_STEP:g}"]
        for k, swing in enumerate(swings):
            index = int(round((SWEEP_SPAN[1] - swing) / SWEEP_STEP))
            names = [f"ia_{j}_{k}", f"ib_{j}_{k}"]
            steps += [f"let ia_{j}_{k} = -i(vya)[{index}]", f"let ib_{j}_{k} = -i(vyb)[{index}]"]
            if j == 0:
                steps.append(f"let swing_{k} = {vx:.9g} - v(x)[{index}]")
                names.append(f"swing_{k}")
            steps.append(prints(*names))
            wanted += names
    values = run(conditions, "pair", "\n".join(lines) + "\n" + control(*steps), wanted)
    figures = {"pair_vx": vx, "pair_va": va}
    for j, gap in enumerate(gaps):
        figures[f"pair_gap_{j}"] = gap
    for k, swing in enumerate(swings):
        if abs(values[f"swing_{k}"] - swing) > 1e-6:
            raise sim.SimError(f"the pair sweep put swing {k} at {values[f'swing_{k}']:.6g} V, not {swing:g} V")
        figures[f"pair_swing_{k}"] = swing
        for j in range(len(gaps)):
            figures[f"pair_ia_{j}_{k}"] = values[f"ia_{j}_{k}"]
            figures[f"pair_ib_{j}_{k}"] = values[f"ib_{j}_{k}"]
    return figures


# zero array

def zero_array(conditions, vx):
    """Capacitance from a to b at each zero code, both plates held at vx, from the current into b."""
    lines = ["vdd vdd 0 {vdd}", f"va a 0 dc {vx:.9g} ac 1", f"vb b 0 {vx:.9g}",
             "xzero a b zon z0 z1 z2 zonb z0b z1b z2b vdd 0 zero_cap"]
    for line in ("zon", "z0", "z1", "z2"):
        lines += [f"v{line} {line} 0 0", f"v{line}b {line}b 0 {{vdd}}"]
    steps = []
    wanted = []
    for code in range(receiver.ZERO_CODES):
        levels = {"zon": int(code > 0), "z0": code & 1, "z1": (code >> 1) & 1, "z2": (code >> 2) & 1}
        for line, level in levels.items():
            steps += [f"alter v{line} dc = {conditions.vdd * level:g}", f"alter v{line}b dc = {conditions.vdd * (1 - level):g}"]
        steps += [f"ac lin 1 {receiver.MIDBAND_HZ:g} {receiver.MIDBAND_HZ:g}",
                  f"let zero_c_{code} = imag(i(vb)) / (2 * pi * {receiver.MIDBAND_HZ:g})", prints(f"zero_c_{code}")]
        wanted.append(f"zero_c_{code}")
    return run(conditions, "zero_cap", "\n".join(lines) + "\n" + control("op", *steps), wanted)


# noise

def noise_grid():
    low, high = NOISE_DECADES
    decades = 0
    while low * 10 ** decades < high * (1 - 1e-9):
        decades += 1
    return decades * NOISE_PER_DECADE + 1


def _spectrum(column, prefix, points):
    steps = ["setplot noise1"]
    for index in range(points):
        steps.append(f"let {prefix}_{index} = {column}[{index}]")
    return steps, [f"{prefix}_{index}" for index in range(points)]


def noise(conditions, va, vb, vx, ib):
    """Input-referred densities of the otra block with and without the photodiode, and of a lone pair."""
    points = noise_grid()
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_DECADES[0]:g} {NOISE_DECADES[1]:g}"
    figures = {}
    for name, photodiode in (("stage", True), ("open", False)):
        steps, wanted = _spectrum("inoise_spectrum", f"noise_{name}", points)
        frequency_steps, frequency_names = _spectrum("frequency", "noise_f", points)
        body = otra_body(va, vb, ib, photodiode=photodiode,
                         analyses=control("op", f"noise v(out) isp {sweep}", *steps, *frequency_steps[1:],
                                          prints(*wanted, *frequency_names)))
        values = run(conditions, f"noise_{name}", body, wanted + frequency_names)
        figures.update(values)

    # the two devices' currents into their held ends, as one output
    lines = [f"vva va 0 {va:.9g}", f"vvb vb 0 {vb:.9g}", f"vx x 0 dc {vx:.9g} ac 1", f"vya ya 0 {vx:.9g}",
             f"vyb yb 0 {vx:.9g}", "xp x ya yb va vb 0 mos_pair", "hsum sum 0 poly(2) vya vyb 0 1 1"]
    steps, wanted = _spectrum("onoise_spectrum", "noise_pair", points)
    values = run(conditions, "noise_pair", "\n".join(lines) + "\n" + control("op", f"noise v(sum) vx {sweep}", *steps,
                                                                              prints(*wanted)), wanted)
    figures.update(values)
    return figures

