"""Production trim of the Visoran transimpedance from four test-mode readings."""

import argparse
import math
import sys
from dataclasses import dataclass

MID_CODE = 16
CODE_SPAN = 75.0
CODE_MIN = 0
CODE_MAX = 31
CODE_A = 8
CODE_B = 24
TARGET_OHM = 99.45e3

# the pair's chord rises by about 12% a volt of swing, which the straight line through the
# two codes reads as a series term down to about -20% of Zc for readings of 1 to 1.3 V, while
# input resistance and wires add under 2% either way. A stuck trim bit gives +45% (code 24 read
# at 16) or below -50% (code 8 read at 0).
ZS_LOW = -0.30
ZS_HIGH = 0.10

READING_NAMES = ("dark_a", "inj_a", "dark_b", "inj_b")


class TrimError(ValueError):
    """A reading or result that the trim refuses."""


@dataclass
class Readings:
    dark_a: float
    inj_a: float
    dark_b: float
    inj_b: float
    iinj: float
    vdd: float
    code_a: int = CODE_A
    code_b: int = CODE_B
    target: float = TARGET_OHM


@dataclass
class TrimResult:
    code: int
    exact: float
    zc: float
    zs: float
    z_a: float
    z_b: float


def _check_reading(name, value, vdd):
    if value is None:
        raise TrimError(f"reading {name} is missing")
    if not math.isfinite(value):
        raise TrimError(f"reading {name} is not a number")
    if value < 0.0 or value > vdd:
        raise TrimError(f"reading {name} = {value:g} V lies outside 0 to VDD = {vdd:g} V")


def _transimpedance(dark_name, dark, inj_name, inj, iinj):
    if dark == inj:
        raise TrimError(f"readings {dark_name} and {inj_name} are equal")
    if dark < inj:
        raise TrimError(f"readings {dark_name} and {inj_name} are reversed: the injected reading must be the lower")
    return (dark - inj) / iinj


def scale(code):
    """Share of the mid-scale transimpedance that a code selects."""
    return 1.0 + (code - MID_CODE) / CODE_SPAN


def solve(readings):
    """Trim code from two codes' dark and injected readings.

    Each code gives Z(T) = (Vdark - Vinj)/Iinj = Zc scale(T) + Zs, so offsets of
    the amplifiers cancel in each difference and Zs keeps what the code does
    not scale.
    """
    r = readings
    if r.vdd is None or not math.isfinite(r.vdd) or r.vdd <= 0.0:
        raise TrimError("reading vdd is missing or not positive")
    if r.iinj is None or not math.isfinite(r.iinj) or r.iinj <= 0.0:
        raise TrimError("reading iinj is missing or not positive")
    if r.code_a == r.code_b:
        raise TrimError("code_a and code_b are equal")
    for name in READING_NAMES:
        _check_reading(name, getattr(r, name), r.vdd)

    z_a = _transimpedance("dark_a", r.dark_a, "inj_a", r.inj_a, r.iinj)
    z_b = _transimpedance("dark_b", r.dark_b, "inj_b", r.inj_b, r.iinj)

    zc = CODE_SPAN * (z_b - z_a) / (r.code_b - r.code_a)
    if zc <= 0.0:
        raise TrimError(f"codes {r.code_a} and {r.code_b} give reversed or equal transimpedances "
                        f"({z_a:.6g} and {z_b:.6g} ohm)")
    zs = z_a - zc * scale(r.code_a)
    if not ZS_LOW * zc <= zs <= ZS_HIGH * zc:
        raise TrimError(f"series term {zs / 1e3:.4g} kohm lies outside {ZS_LOW:.0%} to {ZS_HIGH:.0%} of the "
                        f"scaled {zc / 1e3:.4g} kohm: no receiver has it, so a reading or a code is wrong")

    exact = MID_CODE + CODE_SPAN * ((r.target - zs) / zc - 1.0)
    code = int(math.floor(exact + 0.5))
    if code < CODE_MIN or code > CODE_MAX:
        raise TrimError(f"trim code {exact:.2f} lies outside {CODE_MIN} to {CODE_MAX}")
    return TrimResult(code=code, exact=exact, zc=zc, zs=zs, z_a=z_a, z_b=z_b)


def parse_readings(text):
    """Readings from lines of 'name = value'; '#' starts a comment."""
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise TrimError(f"line {number} is not 'name = value': {raw.strip()!r}")
        name, value = (part.strip() for part in line.split("=", 1))
        if name in values:
            raise TrimError(f"reading {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise TrimError(f"reading {name} is not a number: {value!r}") from None

    known = set(READING_NAMES) | {"iinj", "vdd", "code_a", "code_b", "target"}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TrimError(f"unknown reading {unknown[0]}")
    for name in READING_NAMES + ("iinj", "vdd"):
        if name not in values:
            raise TrimError(f"reading {name} is missing")

    codes = {}
    for name, default in (("code_a", CODE_A), ("code_b", CODE_B)):
        value = values.get(name, default)
        if value != int(value) or not CODE_MIN <= value <= CODE_MAX:
            raise TrimError(f"reading {name} = {value:g} is not a code from {CODE_MIN} to {CODE_MAX}")
        codes[name] = int(value)

    return Readings(dark_a=values["dark_a"], inj_a=values["inj_a"],
                    dark_b=values["dark_b"], inj_b=values["inj_b"],
                    iinj=values["iinj"], vdd=values["vdd"],
                    target=values.get("target", TARGET_OHM), **codes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="visoran-trim",
                                     description="Visoran trim code from test-mode readings")
    parser.add_argument("readings", help="file of 'name = value' lines: dark_a inj_a dark_b inj_b (V), "
                                         "iinj (A), vdd (V), optional code_a code_b target (ohm)")
    args = parser.parse_args(argv)
    try:
        with open(args.readings, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        print(f"visoran-trim: {error}", file=sys.stderr)
        return 2
    except UnicodeDecodeError as error:
        print(f"visoran-trim: {args.readings} is not UTF-8 text (byte 0x{error.object[error.start]:02x} "
              f"at offset {error.start})", file=sys.stderr)
        return 2
    try:
        result = solve(parse_readings(text))
    except TrimError as error:
        print(f"visoran-trim: {error}", file=sys.stderr)
        return 1
    print(f"trim = {result.code}")
    print(f"zc_kohm = {result.zc / 1e3:.4f}")
    print(f"zs_kohm = {result.zs / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
