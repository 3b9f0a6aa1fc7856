"""The receiver model from block simulations at the corner, against the whole macro on mid-band transimpedance."""

import sys

from benches import blocks, sim
from model import receiver, trim

TRIM_TEMP = 27
TRIM_VDD = 3.3
TEMPS = (-40, 27, 125)
RECEIVER_SAMPLES = 4
MACRO_LEVELS = {"vx": "in", "va": "xb.xdut.va", "vb": "xb.xdut.vb", "replica_p": "xb.xdut.xtune.rp",
                "replica_out": "xb.xdut.xtune.rout"}

# pin state of the comparison: code 16, zero off, test off, dark
MACRO_PINS = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}


def nominal(conditions, noise=False):
    """Block runs of one nominal receiver, in the order each needs the one before.

    The dark OTRA sets vx, at which va_ref, trim_ref and the pair table run. A first solve of
    the tuning loop with an OTRA of no error gives the gap at which the OTRA block and the
    noise blocks then run.
    """
    figures = {"temp": conditions.temp}
    sinks = blocks.bias(conditions)
    ib = sinks["ib_1"]
    vx = blocks.otra_levels(conditions, ib)["vx_p"]
    va = blocks.va_level(conditions, sinks["vx_copy"], sinks["ib_6"], sinks["ib_5"])
    figures.update(blocks.reference(conditions, vx))
    figures.update(blocks.pair_table(conditions, vx, va))
    figures.update(blocks.zero_array(conditions, vx))

    ideal = {"otra_vx_p": vx, "otra_vx_n": vx, "otra_rin_dc_p": 1e-3, "otra_rin_dc_n": 1e-3, "otra_e_dc": 0.0,
             "otra_i_os": 0.0, "otra_zm_re": 0.0, "otra_zm_im": -1e12, "otra_k_re": 1.0, "otra_k_im": 0.0}
    for name in ("zpp", "zpn", "znp", "znn"):
        ideal[f"otra_{name}_re"], ideal[f"otra_{name}_im"] = 0.0, 0.0
    first = receiver.Parameters.from_figures(dict(figures, **ideal), noise=False)
    gap = receiver.replica_gap(first, trim.MID_CODE)

    figures.update(blocks.otra_block(conditions, va, va - gap, ib))
    if noise:
        figures.update(blocks.noise(conditions, va, va - gap, vx, ib))
    figures.update(gap=gap, va=va, ib=ib, vx_copy=sinks["vx_copy"])
    return receiver.Parameters.from_figures(figures, noise=noise), figures


def sampled(parameters, samples):
    """The nominal receiver with each OTRA's DC terms from its own mismatch sample."""
    otras = {}
    for name, values in zip(receiver.OTRAS, samples):
        otra = parameters.otras[name]
        otras[name] = receiver.Otra(zm=otra.zm, k=otra.k, z_in=otra.z_in, vx_p=values["otra_vx_p"],
                                    vx_n=values["otra_vx_n"], rin_dc_p=values["otra_rin_dc_p"],
                                    rin_dc_n=values["otra_rin_dc_n"], e_dc=values["otra_e_dc"],
                                    i_os=values["otra_i_os"])
    return parameters.with_otras(otras)


def macro_midband(corner):
    """|OUT| per ampere at the mid-band frequency, whole macro, and its levels at the operating point."""
    names = [f"macro_{name}_v" for name in MACRO_LEVELS]
    control = "\n".join(["op"] + [f"let macro_{name}_v = v({node})" for name, node in MACRO_LEVELS.items()] +
                        ["set numdgt=8"] + [f"print {name}" for name in names] +
                        [f"ac lin 1 {receiver.MIDBAND_HZ:g} {receiver.MIDBAND_HZ:g}",
                         "let zt_macro_kohm = mag(v(out)) / 1e3", "print zt_macro_kohm"])

    def attempt(state):
        body = state.nodesets + "\n" + sim.receiver(MACRO_PINS, control, diffusion=0, acmag=1, held=state.lines)
        return sim.run(corner, "macro", sim.deck(corner, body, title="visoran model comparison"),
                       ["zt_macro_kohm"] + names)

    return sim.settled(corner, MACRO_PINS, attempt)


def trimmed_over_temperature(corner, count=RECEIVER_SAMPLES, bases=None):
    """DC transimpedance of receivers with OTRA mismatch, trimmed at 27 C and 3.3 V, at -40, 27 and 125 C.

    Each receiver takes three OTRA samples, run at the nominal receiver's gap, and each sample
    keeps its draw at every temperature.
    """
    sets = {"trim": blocks.Conditions(corner, TRIM_TEMP, TRIM_VDD)}
    for temp in TEMPS:
        sets[temp] = blocks.Conditions(corner, temp, corner.vdd)
    bases = dict(bases or {})
    samples = {}
    for key, conditions in sets.items():
        if conditions.tag not in bases:
            bases[conditions.tag] = nominal(conditions)
        parameters, figures = bases[conditions.tag]
        samples[key] = blocks.otra_samples(conditions, figures["va"], figures["va"] - figures["gap"], figures["ib"],
                                           3 * count, figures)

    results = []
    for number in range(count):
        own = slice(3 * number, 3 * number + 3)
        result = {"code": None, "refused": "", "trimmed": {}, "untrimmed": {},
                  "e_dc": [otra["otra_e_dc"] for otra in samples["trim"][own]],
                  "i_os": [otra["otra_i_os"] for otra in samples["trim"][own]]}
        results.append(result)
        try:
            tester = sampled(bases[sets["trim"].tag][0], samples["trim"][own])
            result["code"] = trim.solve(receiver.readings(tester, TRIM_VDD)).code
            for temp in TEMPS:
                receiver_at = sampled(bases[sets[temp].tag][0], samples[temp][own])
                result["trimmed"][temp] = receiver.dc_transimpedance(receiver_at, result["code"])
                result["untrimmed"][temp] = receiver.dc_transimpedance(receiver_at, trim.MID_CODE)
        except (trim.TrimError, receiver.OutOfTable) as error:
            # a receiver that the trim refuses, or whose output leaves the pair table, is counted apart
            result["refused"] = str(error)
    return results


def main():
    corner = sim.Corner()
    conditions = blocks.Conditions(corner)
    parameters, figures = nominal(conditions, noise=True)

    model = receiver.midband(parameters)
    macro = macro_midband(corner)
    zt_macro = 1e3 * macro["zt_macro_kohm"]
    print(f"zt_model_kohm = {model / 1e3:.4f}")
    print(f"zt_macro_kohm = {zt_macro / 1e3:.4f}")
    print(f"midband_err_pct = {100.0 * (model / zt_macro - 1.0):.4f}")

    # what the model stands on, beside the macro's own levels
    print(f"vx_v = {parameters.otras['tia'].vx_p:.4f}")
    print(f"va_v = {figures['va']:.4f}")
    print(f"gap_v = {figures['gap']:.4f}")
    for name in ("vx", "va", "vb"):
        print(f"macro_{name}_v = {macro[f'macro_{name}_v']:.4f}")
    gap = receiver.replica_gap(parameters, trim.MID_CODE)
    pair = parameters.pairs["tia"]
    ga, gb = pair.small_signal(gap)
    print(f"r_pair_kohm = {1e-3 / pair.conductance(gap):.4f}")
    print(f"ga_over_g = {ga / (ga - gb):.4f}")
    print(f"chord_factor = {receiver.chord_factor(parameters):.4f}")
    print(f"replica_swing_v = {receiver.replica_swing(parameters, trim.MID_CODE):.4f}")
    print(f"otra_e_ppm = {1e6 * parameters.otras['tia'].e:.2f}")
    print(f"otra_e_dc_ppm = {1e6 * parameters.otras['tia'].e_dc:.2f}")
    print(f"otra_rin_dc_ohm = {parameters.otras['tia'].rin_dc_p:.2f}")
    print(f"zt_dc_kohm = {receiver.dc_transimpedance(parameters, trim.MID_CODE) / 1e3:.4f}")

    dc_mid = receiver.dc_transimpedance(parameters, trim.MID_CODE)
    print(f"zt_low_pct = {100.0 * (receiver.dc_transimpedance(parameters, 0) / dc_mid - 1.0):.4f}")
    print(f"zt_high_pct = {100.0 * (receiver.dc_transimpedance(parameters, receiver.CODES - 1) / dc_mid - 1.0):.4f}")

    print(f"noise_model_na = {1e9 * receiver.noise_rms(parameters):.4f}")
    print(f"pair_noise_ratio = {receiver.pair_noise_ratio(parameters, 1e6):.4f}")

    results = trimmed_over_temperature(corner, bases={conditions.tag: (parameters, figures)})
    kept = [result for result in results if not result["refused"]]
    print(f"mismatch_receivers = {len(results)}")
    print(f"mismatch_refused = {len(results) - len(kept)}")
    for number, result in enumerate(results):
        if result["refused"]:
            print(f"note: receiver {number}: {result['refused']}", file=sys.stderr)
    e_dc = [value for result in results for value in result["e_dc"]]
    offsets = [value for result in results for value in result["i_os"]]
    print(f"otra_e_dc_least_pct = {100.0 * min(e_dc):.4f}")
    print(f"otra_e_dc_most_pct = {100.0 * max(e_dc):.4f}")
    print(f"otra_i_os_least_ua = {1e6 * min(offsets):.4f}")
    print(f"otra_i_os_most_ua = {1e6 * max(offsets):.4f}")

    # no row reads the mismatch figures, so a population that the trim refuses whole prints none
    for number, result in enumerate(kept):
        print(f"mismatch_code_{number} = {result['code']}")
    if kept:
        values = [value for result in kept for value in result["trimmed"].values()]
        raw = [value for result in kept for value in result["untrimmed"].values()]
        print(f"zt_trimmed_least_kohm = {min(values) / 1e3:.4f}")
        print(f"zt_trimmed_most_kohm = {max(values) / 1e3:.4f}")
        print(f"zt_untrimmed_least_kohm = {min(raw) / 1e3:.4f}")
        print(f"zt_untrimmed_most_kohm = {max(raw) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "model", receiver.ModelError, trim.TrimError)
