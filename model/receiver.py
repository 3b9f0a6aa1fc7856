"""Behavioural model of the Visoran receiver, with parameters from block simulations."""

import math
from dataclasses import dataclass

from model import trim

BOLTZMANN = 1.380649e-23
MIDBAND_HZ = 100e3
FULL_SCALE = 10e-6
CODES = 32
ZERO_CODES = 8
UNIT_CAPACITANCE = 0.667e-12
NOMINAL_OHM = 100e3
PAIRS = ("tia", "pd_in", "pd_fb", "replica")
OTRAS = ("tia", "pd", "replica")


class ModelError(ValueError):
    """A parameter that is missing, garbled or out of its physical range, or an equation without a solution."""


def _number(figures, name, positive=False):
    if name not in figures:
        raise ModelError(f"parameter {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    if positive and value <= 0.0:
        raise ModelError(f"parameter {name} = {value:g} must be positive")
    return value


def _complex(figures, name):
    return complex(_number(figures, f"{name}_re"), _number(figures, f"{name}_im"))


def _indexed(figures, name):
    """Values name_0, name_1, ... up to the first index that is missing."""
    values = []
    while f"{name}_{len(values)}" in figures:
        values.append(_number(figures, f"{name}_{len(values)}"))
    return values


def _rising(values, name):
    if len(values) < 2:
        raise ModelError(f"parameter {name} needs two points or more, has {len(values)}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"parameter {name} does not rise")
    return tuple(values)


def _between(grid, value):
    """Index of the grid interval that holds value, and the share of the way across it."""
    if not grid[0] <= value <= grid[-1]:
        raise ModelError(f"{value:.6g} lies outside the table, {grid[0]:.6g} to {grid[-1]:.6g}")
    for index in range(len(grid) - 1):
        if value <= grid[index + 1]:
            return index, (value - grid[index]) / (grid[index + 1] - grid[index])
    return len(grid) - 2, 1.0


def solve_linear(matrix, vector):
    """x of matrix x = vector, by Gaussian elimination with partial pivoting (complex entries allowed)."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0.0:
            raise ModelError("singular network: the stage equations have no single solution")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def bisect(function, low, high, tolerance=1e-9, steps=200):
    """Root of a function that changes sign between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low == 0.0:
        return low
    if f_high == 0.0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no root between {low:.6g} and {high:.6g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


# triode pair

@dataclass(frozen=True)
class Pair:
    """Device currents of a lone mos_pair with ya and yb held at vx and x at vx - swing.

    current_a[j][k] is the current of Ma from ya into x at gap j (Va - Vb) and swing k,
    current_b[j][k] that of Mb from yb.
    """

    vx: float
    va: float
    gaps: tuple
    swings: tuple
    current_a: tuple
    current_b: tuple

    def __post_init__(self):
        if 0.0 in self.swings:
            raise ModelError("pair swing grid holds 0, where a chord is undefined")
        if not (self.swings[0] < 0.0 < self.swings[-1]):
            raise ModelError("pair swing grid must span both sides of vx")
        for name in ("current_a", "current_b"):
            table = getattr(self, name)
            if len(table) != len(self.gaps) or any(len(row) != len(self.swings) for row in table):
                raise ModelError(f"pair table {name} is not {len(self.gaps)} by {len(self.swings)}")
            for row in table:
                for swing, current in zip(self.swings, row):
                    if current * swing <= 0.0:
                        raise ModelError(f"pair table {name} has a current against its swing at {swing:g} V")

    def _chord(self, table, gap, swing):
        """Chord conductance current/swing, linear in gap and swing between table points.

        At zero swing the chord is the incremental conductance, taken across the two points
        either side of vx.
        """
        row, share = _between(self.gaps, gap)
        if swing == 0.0:
            lower = max(index for index, value in enumerate(self.swings) if value < 0.0)
            column, across = lower, -self.swings[lower] / (self.swings[lower + 1] - self.swings[lower])
        else:
            column, across = _between(self.swings, swing)

        def at(j):
            left = table[j][column] / self.swings[column]
            right = table[j][column + 1] / self.swings[column + 1]
            return left + across * (right - left)

        return at(row) + share * (at(row + 1) - at(row))

    def device_currents(self, gap, swing_a, swing_b):
        """Currents of Ma and Mb, each at its own swing, from its y end into x."""
        return (swing_a * self._chord(self.current_a, gap, swing_a),
                swing_b * self._chord(self.current_b, gap, swing_b))

    def small_signal(self, gap):
        """Incremental conductances ga and gb of the two devices at vx."""
        return self._chord(self.current_a, gap, 0.0), self._chord(self.current_b, gap, 0.0)

    def conductance(self, gap):
        """Difference conductance G = ga - gb at vx, so that R = 1/G."""
        ga, gb = self.small_signal(gap)
        return ga - gb

    def chord_resistance(self, gap, swing):
        """Large-signal resistance swing/(Ia - Ib) with both y ends at vx."""
        current_a, current_b = self.device_currents(gap, swing, swing)
        return swing / (current_a - current_b)

    @classmethod
    def from_figures(cls, figures, prefix="pair"):
        gaps = _rising(_indexed(figures, f"{prefix}_gap"), f"{prefix}_gap")
        swings = _rising(_indexed(figures, f"{prefix}_swing"), f"{prefix}_swing")
        tables = {}
        for device in ("a", "b"):
            tables[device] = tuple(tuple(_number(figures, f"{prefix}_i{device}_{j}_{k}") for k in range(len(swings)))
                                   for j in range(len(gaps)))
        return cls(vx=_number(figures, f"{prefix}_vx", positive=True), va=_number(figures, f"{prefix}_va", positive=True),
                   gaps=gaps, swings=swings, current_a=tables["a"], current_b=tables["b"])


# otra

@dataclass(frozen=True)
class Otra:
    """An OTRA at one frequency: v_out = zm (i_p - k i_n), [v_p, v_n] = z_in [i_p, i_n].

    Currents flow into the input pins. k = 1/(1 + e): the loop balances at i_n = (1 + e) i_p.
    At DC each input sits at vx plus rin_dc times its current, and the loop balances at
    i_n = (1 + e_dc) i_p + i_os, from the dark to the full-scale pair current.
    """

    zm: complex
    k: complex
    z_in: tuple
    vx_p: float
    vx_n: float
    rin_dc_p: float
    rin_dc_n: float
    e_dc: float
    i_os: float

    @property
    def e(self):
        return (1.0 / self.k - 1.0).real

    @classmethod
    def from_figures(cls, figures, prefix="otra"):
        z_in = ((_complex(figures, f"{prefix}_zpp"), _complex(figures, f"{prefix}_zpn")),
                (_complex(figures, f"{prefix}_znp"), _complex(figures, f"{prefix}_znn")))
        otra = cls(zm=_complex(figures, f"{prefix}_zm"), k=_complex(figures, f"{prefix}_k"), z_in=z_in,
                   vx_p=_number(figures, f"{prefix}_vx_p", positive=True),
                   vx_n=_number(figures, f"{prefix}_vx_n", positive=True),
                   rin_dc_p=_number(figures, f"{prefix}_rin_dc_p"), rin_dc_n=_number(figures, f"{prefix}_rin_dc_n"),
                   e_dc=_number(figures, f"{prefix}_e_dc"), i_os=_number(figures, f"{prefix}_i_os"))
        if abs(otra.i_os) > 20e-6:
            raise ModelError(f"{prefix} offset current {otra.i_os:.4g} A is beyond 20 uA")
        if abs(otra.k - 1.0) > 0.1 or abs(otra.e_dc) > 0.1:
            raise ModelError(f"{prefix} differencing weight {otra.k:.4g} or e_dc {otra.e_dc:.4g} is not within 10% of 1 and 0")
        if abs(otra.zm) < 1e4:
            raise ModelError(f"{prefix} transresistance {abs(otra.zm):.4g} ohm is too low for an OTRA")
        for name in ("rin_dc_p", "rin_dc_n"):
            if not 0.0 < getattr(otra, name) < 10e3:
                raise ModelError(f"{prefix} {name} = {getattr(otra, name):.4g} ohm is not an OTRA input resistance")
        return otra


# reference string and zero array

@dataclass(frozen=True)
class Reference:
    """trim_ref: resistance of the whole string, and from its top to the tap of each code."""

    string: float
    top: tuple

    def beta(self, code):
        return self.top[code] / self.string

    @classmethod
    def from_figures(cls, figures):
        string = _number(figures, "ref_string_ohm", positive=True)
        top = tuple(_number(figures, f"ref_top_ohm_{code}", positive=True) for code in range(CODES))
        beyond = [code for code, value in enumerate(top) if value >= string]
        if beyond:
            raise ModelError(f"the tap of code {beyond[0]} lies beyond the string")
        return cls(string=string, top=top)


@dataclass(frozen=True)
class ZeroArray:
    """zero_cap: capacitance from a to b at each zero code, 0 being the off array's own."""

    capacitance: tuple

    @classmethod
    def from_figures(cls, figures):
        values = tuple(_number(figures, f"zero_c_{code}", positive=True) for code in range(ZERO_CODES))
        if any(b <= a for a, b in zip(values, values[1:])):
            raise ModelError("zero_c does not rise with the code")
        return cls(capacitance=values)


@dataclass(frozen=True)
class Noise:
    """Input-referred current densities (A/rtHz) on one frequency grid.

    stage: one otra with its feedback pair and the bench photodiode on p; open: the same
    without the photodiode; pair: a lone pair's two devices at vx.
    """

    frequencies: tuple
    stage: tuple
    open: tuple
    pair: tuple

    @classmethod
    def from_figures(cls, figures):
        frequencies = _rising(_indexed(figures, "noise_f"), "noise_f")
        columns = {}
        for name in ("stage", "open", "pair"):
            values = _indexed(figures, f"noise_{name}")
            if len(values) != len(frequencies):
                raise ModelError(f"noise_{name} has {len(values)} points for {len(frequencies)} frequencies")
            if any(value <= 0.0 for value in values):
                raise ModelError(f"noise_{name} holds a density that is not positive")
            columns[name] = tuple(values)
        return cls(frequencies=frequencies, **columns)


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes, each from a block simulation at one corner and temperature."""

    temp: float
    pairs: dict
    otras: dict
    reference: Reference
    zero: ZeroArray
    noise: Noise = None

    def __post_init__(self):
        for name in PAIRS:
            if name not in self.pairs:
                raise ModelError(f"no pair {name}")
        for name in OTRAS:
            if name not in self.otras:
                raise ModelError(f"no otra {name}")

    @classmethod
    def from_figures(cls, figures, noise=True):
        """Parameters of a nominal receiver: every pair and every otra alike."""
        pair = Pair.from_figures(figures)
        otra = Otra.from_figures(figures)
        return cls(temp=_number(figures, "temp"), pairs={name: pair for name in PAIRS},
                   otras={name: otra for name in OTRAS}, reference=Reference.from_figures(figures),
                   zero=ZeroArray.from_figures(figures), noise=Noise.from_figures(figures) if noise else None)

    def with_otras(self, otras):
        return Parameters(temp=self.temp, pairs=self.pairs, otras=dict(self.otras, **otras), reference=self.reference,
                          zero=self.zero, noise=self.noise)


# dc: tuning loop and transimpedance

def _balance(otra, pair, gap, current, vout, settle=8):
    """Residual of an OTRA's DC balance with a feedback pair from vout and current drawn from p.

    Ma runs from n to vout and Mb from p to vout. The pins source the device currents and
    the drawn current, and the loop balances at i_n = (1 + e_dc) i_p + i_os.
    """
    vp, vn = otra.vx_p, otra.vx_n
    for _ in range(settle):
        current_a, current_b = pair.device_currents(gap, vn - vout, vp - vout)
        vp = otra.vx_p - otra.rin_dc_p * (current_b + current)
        vn = otra.vx_n - otra.rin_dc_n * current_a
    return current_a - (1.0 + otra.e_dc) * (current_b + current) + otra.i_os, vp


class OutOfTable(ModelError):
    """An output that would lie beyond the swings of the pair table."""

    def __init__(self, message, below):
        super().__init__(message)
        self.below = below


def _output_range(otra, pair, margin=0.01):
    low = max(otra.vx_p, otra.vx_n) - pair.swings[-1] + margin
    high = min(otra.vx_p, otra.vx_n) - pair.swings[0] - margin
    return low, high


def _output(otra, pair, gap, current):
    """Output of an OTRA with a feedback pair, with current drawn from p."""
    low, high = _output_range(otra, pair)
    if _balance(otra, pair, gap, current, low)[0] < 0.0:
        raise OutOfTable(f"the output lies below the pair table at gap {gap:.4g} V", below=True)
    if _balance(otra, pair, gap, current, high)[0] > 0.0:
        raise OutOfTable(f"the output lies above the pair table at gap {gap:.4g} V", below=False)
    return bisect(lambda vout: _balance(otra, pair, gap, current, vout)[0], low, high)


def replica_gap(parameters, code):
    """Va - Vb at which the replica output meets the tap of its string.

    The string runs from the replica's p input to VSS and so draws v_p/R_string, and the
    tap sits at v_p (1 - beta). The tuning loop moves Vb until the replica output is there.
    """
    otra, pair, reference = parameters.otras["replica"], parameters.pairs["replica"], parameters.reference
    beta = reference.beta(code)

    def miss(gap):
        vp = otra.vx_p
        try:
            for _ in range(4):
                drawn = vp / reference.string
                vout = _output(otra, pair, gap, drawn)
                vp = _balance(otra, pair, gap, drawn, vout)[1]
        except OutOfTable as error:
            return -1.0 if error.below else 1.0
        return vout - vp * (1.0 - beta)

    return bisect(miss, pair.gaps[0], pair.gaps[-1], tolerance=1e-8)


def replica_swing(parameters, code):
    """Swing at which the replica is tuned, v_p beta."""
    return parameters.otras["replica"].vx_p * parameters.reference.beta(code)


def _stage_two_output(parameters, gap, vo1):
    """OUT of the proportional-derivative OTRA for a VO1 level, at DC.

    The input pair has Ma from VO1 to p and Mb to n, the feedback pair Ma from OUT to n and
    Mb to p.
    """
    otra, pair_in, pair_fb = parameters.otras["pd"], parameters.pairs["pd_in"], parameters.pairs["pd_fb"]

    def miss(vout):
        vp, vn = otra.vx_p, otra.vx_n
        for _ in range(8):
            in_a, in_b = pair_in.device_currents(gap, vp - vo1, vn - vo1)
            fb_a, fb_b = pair_fb.device_currents(gap, vn - vout, vp - vout)
            vp = otra.vx_p - otra.rin_dc_p * (in_a + fb_b)
            vn = otra.vx_n - otra.rin_dc_n * (in_b + fb_a)
        return (in_b + fb_a) - (1.0 + otra.e_dc) * (in_a + fb_b) + otra.i_os

    low, high = _output_range(otra, pair_fb)
    return bisect(miss, low, high)


def dc_outputs(parameters, code, current=FULL_SCALE):
    """OUT in the dark and with a photocurrent (or the injected current), at DC."""
    gap = replica_gap(parameters, code)
    otra, pair = parameters.otras["tia"], parameters.pairs["tia"]
    outputs = []
    for drawn in (0.0, current):
        vo1 = _output(otra, pair, gap, drawn)
        outputs.append(_stage_two_output(parameters, gap, vo1))
    return outputs[0], outputs[1]


def dc_transimpedance(parameters, code, current=FULL_SCALE):
    """DC transimpedance from dark to a photocurrent: (OUT dark - OUT lit)/current."""
    dark, lit = dc_outputs(parameters, code, current)
    return (dark - lit) / current


# mid-band

def _otra_equations(otra, terms_p, terms_n):
    """Rows of [v_out, i_p, i_n] for the two input-current equations and the OTRA's own.

    terms_p and terms_n give each input current as (coefficient of v_out, constant,
    admittance to the input node), so that i = c v_out + d - y v_node, with v_node from z_in.
    """
    (zpp, zpn), (znp, znn) = otra.z_in
    (cp, dp, yp), (cn, dn, yn) = terms_p, terms_n
    matrix = [[-cp, 1.0 + yp * zpp, yp * zpn],
              [-cn, yn * znp, 1.0 + yn * znn],
              [1.0, -otra.zm, otra.zm * otra.k]]
    return matrix, [dp, dn, 0.0]


def stage_one(otra, ga, gb):
    """VO1 per ampere of photocurrent: the feedback pair from VO1, Ma into n and Mb into p."""
    matrix, vector = _otra_equations(otra, (gb, -1.0, gb), (ga, 0.0, ga))
    return solve_linear(matrix, vector)[0]


def stage_two(otra, pair_in, pair_fb, zero=0.0):
    """OUT per volt of VO1, each pair given as its (ga, gb), zero the admittance of the zero array.

    The input pair has Ma into p and Mb into n, the feedback pair Ma into n and Mb into p,
    and the zero array runs from VO1 into p.
    """
    (ga_in, gb_in), (ga_fb, gb_fb) = pair_in, pair_fb
    matrix, vector = _otra_equations(otra, (gb_fb, ga_in + zero, ga_in + gb_fb + zero),
                                     (ga_fb, gb_in, gb_in + ga_fb))
    return solve_linear(matrix, vector)[0]


def zero_admittance(parameters, zero_code, frequency):
    return 2j * math.pi * frequency * parameters.zero.capacitance[zero_code]


def midband(parameters, code=16, zero_code=0, frequency=MIDBAND_HZ):
    """Magnitude of OUT per ampere of photocurrent at one frequency, in the dark.

    Each pair takes its incremental ga and gb at vx, at the gap that the replica sets.
    """
    gap = replica_gap(parameters, code)
    vo1 = stage_one(parameters.otras["tia"], *parameters.pairs["tia"].small_signal(gap))
    gain = stage_two(parameters.otras["pd"], parameters.pairs["pd_in"].small_signal(gap),
                     parameters.pairs["pd_fb"].small_signal(gap), zero_admittance(parameters, zero_code, frequency))
    return abs(vo1 * gain)


def chord_factor(parameters, code=16):
    """Replica chord over the small-signal resistance, at the replica's gap and swing."""
    gap = replica_gap(parameters, code)
    pair = parameters.pairs["replica"]
    return pair.chord_resistance(gap, replica_swing(parameters, code)) * pair.conductance(gap)


# trim

def reference_range(reference):
    """Reference resistance at codes 0 and 31 against code 16, in percent."""
    top = reference.top
    return 100.0 * (top[0] / top[16] - 1.0), 100.0 * (top[CODES - 1] / top[16] - 1.0)


def readings(parameters, vdd, injected=FULL_SCALE):
    """The four test-mode readings of the trim procedure, OUT dark and injected at codes A and B."""
    values = {}
    for suffix, code in (("a", trim.CODE_A), ("b", trim.CODE_B)):
        values[f"dark_{suffix}"], values[f"inj_{suffix}"] = dc_outputs(parameters, code, injected)
    return trim.Readings(iinj=injected, vdd=vdd, **values)


# noise

def noise_density(parameters, frequency):
    """Input-referred current density (A/rtHz) at IN, interpolated in log frequency.

    Three terms: each OTRA's own input current noise (the open block less its pair), the
    first OTRA's voltage noise on the photodiode (the stage block less the open one), and
    three pairs. The second stage refers to IN with R/R, which is 1.
    """
    noise = parameters.noise
    if noise is None:
        raise ModelError("no noise parameters")
    index, share = _between([math.log(value) for value in noise.frequencies], math.log(frequency))

    def power(column):
        low, high = column[index] ** 2, column[index + 1] ** 2
        return low + share * (high - low)

    pair = power(noise.pair)
    otra_current = power(noise.open) - pair
    on_photodiode = power(noise.stage) - power(noise.open)
    if otra_current < 0.0:
        raise ModelError(f"open block noise lies below its pair's at {frequency:.4g} Hz")
    return math.sqrt(max(on_photodiode, 0.0) + 2.0 * otra_current + 3.0 * pair)


def noise_rms(parameters, low=10e3, high=5e6, points_per_decade=50):
    """RMS input-referred current from low to high, trapezoids on the density squared."""
    count = max(2, int(math.ceil(math.log10(high / low) * points_per_decade)))
    grid = [low * (high / low) ** (index / count) for index in range(count + 1)]
    powers = [noise_density(parameters, frequency) ** 2 for frequency in grid]
    return math.sqrt(sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(grid, grid[1:], powers, powers[1:])))


def pair_noise_ratio(parameters, frequency, code=16):
    """A pair's density against 4kT/R, the excess of its two devices over one resistor."""
    if parameters.noise is None:
        raise ModelError("no noise parameters")
    gap = replica_gap(parameters, code)
    conductance = parameters.pairs["tia"].conductance(gap)
    kelvin = parameters.temp + 273.15
    index, share = _between([math.log(value) for value in parameters.noise.frequencies], math.log(frequency))
    low, high = parameters.noise.pair[index] ** 2, parameters.noise.pair[index + 1] ** 2
    return math.sqrt((low + share * (high - low)) / (4.0 * BOLTZMANN * kelvin * conductance))


# zero

def zero_frequency(parameters, zero_code, code=16):
    """Lead zero 1/(2 pi C R) with the zero array's capacitance at its code and R = 1/G of the input pair."""
    if not 1 <= zero_code < ZERO_CODES:
        raise ModelError(f"zero code {zero_code} is not 1 to 7")
    gap = replica_gap(parameters, code)
    resistance = 1.0 / parameters.pairs["pd_in"].conductance(gap)
    return 1.0 / (2.0 * math.pi * parameters.zero.capacitance[zero_code] * resistance)


def nominal_zero(zero_code):
    return 1.0 / (2.0 * math.pi * (1 + zero_code) * UNIT_CAPACITANCE * NOMINAL_OHM)
