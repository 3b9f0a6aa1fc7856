"""Long records through the receiver model at one corner: trim codes, zero codes, mismatch spread, noise."""

import json
import statistics
import sys
from pathlib import Path

from benches import blocks, sim
from benches.model import TEMPS, nominal, trimmed_over_temperature
from model import receiver, trim

RECORD = "records.json"
POPULATION = 10
NOISE_POINTS = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6)


def trim_codes(parameters):
    rows = []
    for code in range(receiver.CODES):
        target = receiver.NOMINAL_OHM * trim.scale(code)
        midband = receiver.midband(parameters, code=code)
        dc = receiver.dc_transimpedance(parameters, code)
        rows.append({"code": code, "reference_ohm": parameters.reference.top[code], "midband_ohm": midband,
                     "dc_ohm": dc, "midband_err_pct": 100.0 * (midband / target - 1.0),
                     "dc_err_pct": 100.0 * (dc / target - 1.0)})
    return rows


def zero_codes(parameters):
    """Each zero code's capacitance and zero, and the mid-band transimpedance against R |1 + j f/fz| of
    the nominal zero."""
    rows = []
    for code in range(receiver.ZERO_CODES):
        midband = receiver.midband(parameters, zero_code=code)
        row = {"zcode": code, "capacitance_pf": 1e12 * parameters.zero.capacitance[code], "midband_ohm": midband}
        target = receiver.NOMINAL_OHM
        if code:
            fz = receiver.zero_frequency(parameters, code)
            nominal_fz = receiver.nominal_zero(code)
            target *= abs(1 + 1j * receiver.MIDBAND_HZ / nominal_fz)
            row.update(fz_khz=fz / 1e3, fz_nominal_khz=nominal_fz / 1e3, fz_err_pct=100.0 * (fz / nominal_fz - 1.0))
        row["midband_err_pct"] = 100.0 * (midband / target - 1.0)
        rows.append(row)
    return rows


def spread(values):
    return {"least": min(values), "most": max(values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else 0.0}


def population(corner, base):
    results = trimmed_over_temperature(corner, count=POPULATION, bases=base)
    kept = [result for result in results if not result["refused"]]
    summary = {}
    if kept:
        for temp in TEMPS:
            summary[str(temp)] = {"untrimmed": spread([result["untrimmed"][temp] for result in kept]),
                                  "trimmed": spread([result["trimmed"][temp] for result in kept])}
    e_dc = [value for result in results for value in result["e_dc"]]
    i_os = [value for result in results for value in result["i_os"]]
    return {"receivers": len(results), "codes": [result["code"] for result in kept], "temps": summary,
            "refused": [result["refused"] for result in results if result["refused"]],
            "e_dc": spread(e_dc), "i_os": spread(i_os)}


def noise_rows(parameters):
    rows = []
    for frequency in NOISE_POINTS:
        rows.append({"frequency_hz": frequency, "density_pa": 1e12 * receiver.noise_density(parameters, frequency)})
    return {"rows": rows, "rms_na": 1e9 * receiver.noise_rms(parameters),
            "pair_ratio_1mhz": receiver.pair_noise_ratio(parameters, 1e6)}


def main():
    corner = sim.Corner()
    conditions = blocks.Conditions(corner)
    parameters, figures = nominal(conditions, noise=True)
    record = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd,
              "trim_codes": trim_codes(parameters), "zero_codes": zero_codes(parameters),
              "noise": noise_rows(parameters),
              "population": population(corner, {conditions.tag: (parameters, figures)})}
    (corner.folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    worst = max(abs(row["dc_err_pct"]) for row in record["trim_codes"])
    print(f"trim_dc_err_most_pct = {worst:.4f}")
    print(f"noise_model_na = {record['noise']['rms_na']:.4f}")
    return 0


# the document

CORNERS = ("tt", "slow", "fast")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def section(record, run):
    corner = record["corner"]
    lines = [f"Corner {corner} ({record['temp']:g} C, {record['vdd']:g} V)", "-" * (len(corner) + 26), "",
             f"Run: {run}.", ""]
    lines += ["Transimpedance against the trim code, against 100 kohm (1 + (T - 16)/75). The mid-band value is",
              "taken at 100 kHz in the dark, the DC value from dark to 10 uA.", ""]
    lines += table(["code", "reference (kohm)", "mid-band (kohm)", "error (%)", "DC (kohm)", "error (%)"],
                   [[row["code"], f"{row['reference_ohm'] / 1e3:.3f}", f"{row['midband_ohm'] / 1e3:.3f}",
                     f"{row['midband_err_pct']:+.2f}", f"{row['dc_ohm'] / 1e3:.3f}", f"{row['dc_err_pct']:+.2f}"]
                    for row in record["trim_codes"]])
    lines += ["Zero codes at trim code 16. The mid-band transimpedance at 100 kHz is compared with",
              "100 kohm |1 + j f/fz| of the nominal zero.", ""]
    lines += table(["zero code", "C (pF)", "fz (kHz)", "nominal (kHz)", "fz error (%)", "100 kHz (kohm)", "error (%)"],
                   [[row["zcode"], f"{row['capacitance_pf']:.4f}", f"{row.get('fz_khz', 0):.1f}" if row["zcode"] else "off",
                     f"{row.get('fz_nominal_khz', 0):.1f}" if row["zcode"] else "", f"{row['fz_err_pct']:+.2f}" if row["zcode"] else "",
                     f"{row['midband_ohm'] / 1e3:.3f}", f"{row['midband_err_pct']:+.2f}"] for row in record["zero_codes"]])
    population = record["population"]
    lines += [f"DC transimpedance of {population['receivers']} receivers whose three OTRAs are mismatch samples of the",
              "OTRA block (pairs, string and bias nominal), untrimmed at code 16 and trimmed at 27 C and 3.3 V by",
              f"the trim procedure (codes {', '.join(str(code) for code in population['codes'])}). The OTRA samples read "
              f"e_dc {100 * population['e_dc']['mean']:+.3f}% mean, {100 * population['e_dc']['sigma']:.3f}% sigma, "
              f"and an offset current of {1e6 * population['i_os']['mean']:+.3f} uA mean, "
              f"{1e6 * population['i_os']['sigma']:.3f} uA sigma.", ""]
    if population["refused"]:
        count = len(population["refused"])
        lines += [f"{count} {'receiver is' if count == 1 else 'receivers are'} left out of the table:", ""]
        lines += [f"- {reason}" for reason in population["refused"]] + [""]
    rows = []
    for temp, values in population["temps"].items():
        for name in ("untrimmed", "trimmed"):
            spread_ = values[name]
            rows.append([temp, name, f"{spread_['least'] / 1e3:.2f}", f"{spread_['most'] / 1e3:.2f}",
                         f"{spread_['mean'] / 1e3:.2f}", f"{spread_['sigma'] / 1e3:.3f}"])
    lines += table(["temp (C)", "state", "least (kohm)", "most (kohm)", "mean (kohm)", "sigma (kohm)"], rows)
    noise = record["noise"]
    lines += [f"Input-referred noise density at IN, dark, zero off: {noise['rms_na']:.2f} nA rms from 10 kHz to 5 MHz.",
              f"A pair reads {noise['pair_ratio_1mhz']:.2f} times 4kT/R at 1 MHz.", ""]
    lines += table(["frequency (kHz)", "density (pA/rtHz)"],
                   [[f"{row['frequency_hz'] / 1e3:g}", f"{row['density_pa']:.3f}"] for row in noise["rows"]])
    return lines


def collect(folder, document, tree):
    """The records of each corner's run under folder, or the failure that the run left, as one document."""
    lines = [".. generated by `make model-records` (benches/model_records.py); edit the generator, not this file", "",
             "Model records", "=============", "",
             "These records come from the receiver model (model/receiver.py), whose parameters are filled by the",
             "block runs of benches/blocks.py at each corner. They are model figures, not transistor figures. Each",
             f"corner's section names its run. The tree was at {tree} when the runs were made.", ""]
    failed = []
    for corner in CORNERS:
        run_folder = Path(folder) / "spec" / "model_records" / corner
        run = f"signoff sim benches/records.toml model_records --corner {corner}, folder {run_folder}"
        path = run_folder / RECORD
        if path.is_file():
            lines += section(json.loads(path.read_text()), run)
            continue
        log = run_folder / "command.log"
        tail = log.read_text().strip().splitlines()[-3:] if log.is_file() else ["no run folder"]
        lines += [f"Corner {corner}", "-" * (len(corner) + 7), "", f"Run: {run}.", "",
                  "The run failed and left no record. The last lines of its log:", "", "::", ""]
        lines += [f"   {line}" for line in tail] + [""]
        failed.append(corner)
    Path(document).write_text("\n".join(lines).rstrip() + "\n")
    return failed


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "collect":
        missing = collect(*sys.argv[2:])
        if missing:
            print(f"model_records: no record at {', '.join(missing)}", file=sys.stderr)
        sys.exit(1 if missing else 0)
    else:
        sim.bench_main(main, "model_records", receiver.ModelError, trim.TrimError)
