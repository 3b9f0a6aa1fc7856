"""Tables and plots of the datasheet from the records of a sign-off run (make datasheet)."""

import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet.py"
CONFIGS = ("visoran", "pd_stage")
CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 125)
ZERO_CODES = tuple(range(1, 8))
ZERO_CORNER = "tt"
R_NOMINAL_KOHM = 100.0
NOISE_BAND_HZ = (10e3, 5e6)
TABLES = "datasheet_tables.rst"
PLOTS = {"zt": "datasheet_zt.png", "zero": "datasheet_zero.png", "noise": "datasheet_noise.png"}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
ZERO_COLUMNS = ("frequency", "gain_db", "phase_deg")
NOISE_COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")
STATUS_WORDS = {"pass": "met", "fail": "missed", "error": "run failed"}
NOT_RUN = "not run"
CONDITIONS = {"temp": "{} C", "zcode": "code {}", "sample": "sample {}", "vdd": "{} V"}
# pin state of rows whose bench holds it fixed, which the row's conditions do not name
STATES = {"bandwidth": "dark, code 16"}


class RecordError(RuntimeError):
    """A record of the run that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    config: str
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    corners: tuple = CORNERS
    stretch: bool = False
    locked: bool = False
    points: int = 1

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return with_unit(number(self.low), self.unit)
            return with_unit(f"{number(self.low)} to {number(self.high)}", self.unit)
        if self.low is not None:
            return with_unit(f"at least {number(self.low)}", self.unit)
        return with_unit(f"at most {number(self.high)}", self.unit)

    def margin(self, value):
        """Distance of a value inside its nearer bound, negative beyond it."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


@dataclass
class Value:
    row: str
    where: str
    corner: str
    at: dict
    value: float
    unit: str
    netlist: str

    def place(self):
        """The run's conditions in words, such as "slow, -40 C, code 7"."""
        parts = [self.corner]
        for key, setting in self.at.items():
            if key == "iph" and isinstance(setting, float):
                parts.append(f"{number(setting * 1e6)} uA" if setting else "dark")
            elif key == "test" and setting in (0.0, 1.0):
                parts.append("test mode" if setting else "normal mode")
            else:
                text = number(setting) if isinstance(setting, float) else setting
                parts.append(CONDITIONS.get(key, key + " = {}").format(text))
        return ", ".join(parts)


@dataclass
class Run:
    """The records of one configuration in a run's folder."""

    name: str
    folder: Path
    values: list
    verdict: str = None
    date: str = ""
    statuses: dict = field(default_factory=dict)

    def of(self, row, corner=None, **at):
        return [value for value in self.values if value.row == row
                and (corner is None or value.corner == corner)
                and all(value.at.get(key) == setting for key, setting in at.items())]

    def run_folder(self, bench, where):
        folder = self.folder / "spec" / bench / re.sub(r"[ =]", "_", where)
        if not folder.is_dir():
            raise RecordError(f"no run folder {folder} for {bench} at {where}")
        return folder

    def state(self):
        if self.verdict is None:
            return f"bench runs with no report, values of {self.date}"
        return f"verdict {self.verdict}, report of {self.date}"

    def describe(self):
        return f"{self.folder} (signoff/{self.name}.toml, {self.state()})"


def number(value):
    """Four significant digits, with no exponent from 1 up."""
    text = f"{value:.4g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return "0" if text == "-0" else text


def with_unit(text, unit):
    return text + ("" if unit in ("", "%") else " ") + unit


def listed(names):
    return " and ".join(filter(None, [", ".join(names[:-1]), names[-1]]))


def span(numbers):
    if not numbers:
        return NOT_RUN
    low, high = number(min(numbers)), number(max(numbers))
    return low if low == high else f"{low} to {high}"


def parse_where(text):
    """Corner and conditions of a run, from "slow temp=-40 zcode=7" or "tt temp=27 sample 3"."""
    words = text.split()
    if not words or "=" in words[0]:
        raise RecordError(f"run {text!r} names no corner")
    conditions = {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if "=" in word:
            key, _, setting = word.partition("=")
        elif rest and re.fullmatch(r"\d+", rest[0]):
            key, setting = word, rest.pop(0)
        else:
            key = setting = ""
        if not (key and setting):
            raise RecordError(f"run {text!r} has a condition {word!r} that is neither NAME=VALUE nor NAME N")
        try:
            conditions[key] = float(setting)
        except ValueError:
            conditions[key] = setting
    return words[0], conditions


# records

def read_values(path):
    if not path.is_file():
        raise RecordError(f"no values table {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise RecordError(f"{path} has no column {', '.join(missing)}")
        values = []
        for line, entry in enumerate(reader, start=2):
            if any(entry[name] is None for name in VALUE_COLUMNS):
                raise RecordError(f"{path} line {line} is short")
            try:
                figure = float(entry["value"])
            except ValueError:
                raise RecordError(f"{path} line {line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(figure):
                raise RecordError(f"{path} line {line}: value {entry['value']!r} is not finite")
            corner, at = parse_where(entry["where"])
            values.append(Value(entry["row"], entry["where"], corner, at, figure, entry["unit"], entry["netlist"]))
    return values


def read_statuses(report, path):
    """Each row's status from the report's spec check, and the stretch rows' from its notes."""
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (KeyError, TypeError):
        raise RecordError(f"{path} has no spec check") from None
    statuses = {}
    for item in items:
        try:
            name, status = item["name"], item["status"]
        except (KeyError, TypeError):
            raise RecordError(f"{path} has a spec item without a name or a status") from None
        if "/" in name or name == "corners":
            continue
        if status not in STATUS_WORDS:
            raise RecordError(f"{path}: row {name} has the status {status!r}, which {GENERATOR} does not know")
        statuses[name] = "open" if "pending" in item and status != "pass" else STATUS_WORDS[status]
    for note in notes:
        match = re.match(r"stretch row (\w+), ([^:]+):", note)
        if match:
            statuses[match.group(1)] = f"stretch, {match.group(2)}"
    return statuses


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def read_run(records, name, bench_runs=False):
    """One configuration's records: report.json and spec/values.csv in records/name."""
    folder = Path(records) / name
    values_path = folder / "spec" / "values.csv"
    report_path = folder / "report.json"
    if not report_path.is_file() and not bench_runs:
        raise RecordError(f"no report {report_path}, so {folder} is not the folder of a sign-off run")
    values = read_values(values_path)
    if not report_path.is_file():
        return Run(name, folder, values, date=stamp(values_path))
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{report_path} is not JSON: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name or not report.get("verdict"):
        raise RecordError(f"{report_path} is not a report of {name} with a verdict")
    return Run(name, folder, values, verdict=report["verdict"], date=stamp(report_path),
               statuses=read_statuses(report, report_path))


def read_rows(name, root=ROOT):
    """Rows and corners of a configuration, those of its included limits first."""
    config = tomllib.loads((root / "signoff" / f"{name}.toml").read_text())
    parts = []
    if "include" in config:
        parts.append((tomllib.loads((root / config["include"]).read_text()), True))
    parts.append((config, False))
    corners = [corner for part, _ in parts for corner in part.get("corner", [])]
    names = tuple(corner["name"] for corner in corners)
    rows = [Row(entry["name"], entry["figure"], name, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                entry.get("about", ""), tuple(entry.get("corners", names)), entry.get("stretch", False), locked,
                points(entry))
            for part, locked in parts for entry in part.get("spec", [])]
    return rows, corners


def points(entry):
    """Runs of a row at each corner: every combination of its conditions, for each sample."""
    count = max(entry.get("samples", 1), 1)
    for setting in entry.get("at", {}).values():
        count *= len(setting) if isinstance(setting, list) else 1
    return count


def read_pending(path):
    pending = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise RecordError(f"{path} line {line_number}: {key} has no reason")
        pending[key] = reason.strip()
    return pending


def netlists(folder):
    """The cells of a run's netlist, each extracted or schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RecordError(f"no cell netlist {path}")
    lines = path.read_text().splitlines()
    kinds = {}
    for line, following in zip(lines, lines[1:]):
        match = re.match(r"\*\s+(\w+)(,\s+extracted\b.*)?$", line)
        if match and following.lower().startswith(".subckt"):
            kinds[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not kinds:
        raise RecordError(f"{path} names no cell")
    return kinds


def read_columns(path, names):
    """Columns of a wrdata record whose first line names them, the first one rising."""
    if not path.is_file():
        raise RecordError(f"no record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(names):
        raise RecordError(f"{path} does not begin with the columns {' '.join(names)}")
    columns = [[] for _ in names]
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path} line {line_number} has {len(words)} columns, not {len(names)}")
        try:
            figures = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {line_number} is not numbers") from None
        if not all(math.isfinite(figure) for figure in figures):
            raise RecordError(f"{path} line {line_number} is not finite")
        for column, figure in zip(columns, figures):
            column.append(figure)
    if len(columns[0]) < 2:
        raise RecordError(f"{path} holds no data")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise RecordError(f"{path}: {names[0]} does not rise")
    return columns


def printed(path, name):
    """A figure that a bench printed once as "name = value"."""
    if not path.is_file():
        raise RecordError(f"no log {path}")
    found = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines()
             if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise RecordError(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{path}: {name} = {found[0]!r} is not a number") from None


# judgement as recorded

# benches of the control logic, which simulate no analog netlist
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "routed netlist in OpenSTA"}


def source(run, row, values):
    """Where a row's figures come from: the model, the logic, or the netlists of its runs."""
    if not values:
        return NOT_RUN
    if row.bench == "model":
        return "model"
    if row.bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[row.bench]
    kinds = {}
    for value in values:
        kinds.update(netlists(run.run_folder(row.bench, value.where)))
    extracted = sum(kind == "extracted" for kind in kinds.values())
    if extracted == len(kinds):
        return "extracted"
    if not extracted:
        return "schematic"
    return f"{extracted} of {len(kinds)} cells extracted"


def status(run, row, values):
    if run.verdict is not None and row.name in run.statuses:
        return run.statuses[row.name]
    return "not judged" if values else NOT_RUN


def worst(row, values):
    """The value nearest to a bound of the row, or furthest beyond one."""
    if not values:
        raise RecordError(f"row {row.name} has no value")
    return min(values, key=lambda value: row.margin(value.value))


def cells_sentence(runs, rows):
    """Which cells the runs simulated from layouts and which from schematics."""
    kinds = {}
    for row in rows:
        if row.bench in LOGIC_BENCHES:
            continue
        run = runs[row.config]
        for value in run.of(row.name):
            for name, kind in netlists(run.run_folder(row.bench, value.where)).items():
                kinds.setdefault(name, set()).add(kind)
    groups = [(sorted(name for name, found in kinds.items() if found == {"extracted"}), "their extracted layouts"),
              (sorted(name for name, found in kinds.items() if found == {"schematic"}), "their schematics"),
              (sorted(name for name, found in kinds.items() if len(found) > 1),
               "their extracted layouts in some runs and their schematics in others")]
    groups = [(names, where) for names, where in groups if names]
    if not groups:
        return ""
    (names, where), rest = groups[0], groups[1:]
    verb = "is" if len(names) == 1 else "are"
    return f"In these runs {listed(names)} {verb} simulated from {where}" + \
        "".join(f", and {listed(names)} from {where}" for names, where in rest) + "."


# rst

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for entry in [header] + body:
        for index, cell in enumerate(entry):
            first, *rest = str(cell).split("\n")
            lines.append(("   * - " if index == 0 else "     - ") + first)
            lines += [("       " + line) if line else "" for line in rest]
    return "\n".join(lines) + "\n"


def heading(text, mark="~"):
    return f"{text}\n{mark * len(text)}\n"


def figure_block(name, caption, run):
    return f".. figure:: {name}\n\n   {caption}, from {run.describe()}, drawn by {GENERATOR}.\n"


def rows_table(run, rows):
    body = []
    for row in rows:
        values = run.of(row.name)
        about = ", ".join(part for part in (row.about, STATES.get(row.name)) if part)
        cells = [f"{row.name}\n\n{about}" if about else row.name, row.limit()]
        for corner in CORNERS:
            found = run.of(row.name, corner)
            text = span([value.value for value in found]) if found or corner in row.corners else "n/a"
            count = len({value.where for value in found})
            if found and count != row.points:
                text += f" ({count} of {row.points} runs)"
            cells.append(text)
        cells += [source(run, row, values), status(run, row, values)]
        body.append(cells)
    return list_table(["Row", "Limit", "tt", "slow", "fast", "Netlist", "Status"], body,
                      (34, 12, 11, 11, 11, 11, 10))


def corner_table(corners):
    body = []
    for corner in corners:
        passives = " and ".join(dict.fromkeys(corner[key] for key in ("res", "cap", "hbt") if key in corner))
        params = corner.get("params", {})
        body.append([corner["name"], corner["process"], f"{number(corner['vdd'])} V",
                     f"{number(params['vddd'])} V" if "vddd" in params else "",
                     f"{number(corner['temp'])} C", passives or "typical"])
    return list_table(["Corner", "Process", "VDD", "VDDD", "Temperature", "Passives and HBT"], body)


def transimpedance_table(run):
    body = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            trimmed = run.of("zt_trimmed", corner, temp=temperature)
            untrimmed = run.of("zt_untrimmed", corner, temp=temperature)
            code = NOT_RUN
            if trimmed:
                log = run.run_folder("trim", trimmed[0].where) / "command.log"
                code = number(printed(log, "trim_code"))
            body.append([corner, f"{temperature} C", code, span([value.value for value in trimmed]),
                         span([value.value for value in untrimmed])])
    return list_table(["Corner", "Temperature", "Trim code", "After trim (kohm)", "Code 16 (kohm)"], body)


def zero_table(run):
    body = [[str(code)] + [span([value.value for value in run.of("zero_position", corner, zcode=code)])
                           for corner in CORNERS] for code in ZERO_CODES]
    return list_table(["Code", "Error at tt (%)", "at slow (%)", "at fast (%)"], body)


def unmet_table(runs, rows, pending):
    body = []
    for row in rows:
        run = runs[row.config]
        values = run.of(row.name)
        state = status(run, row, values)
        if row.stretch or state == "met":
            continue
        plottext = NOT_RUN
        if values:
            least = worst(row, values)
            plottext = f"{with_unit(number(least.value), row.unit)} at {least.place()}"
        reason = pending.get(f"{row.config}:spec:{row.name}", "not listed in signoff/pending")
        body.append([row.name, row.limit(), plottext, state, reason])
    if not body:
        return "Every binding row is met in these records.\n"
    return list_table(["Row", "Limit", "Figure of these records", "Status", "Reason in signoff/pending"], body,
                      (12, 10, 16, 8, 54))


def tables(runs, rows, corners, pending):
    visoran = runs["visoran"]
    lines = [f".. generated by {GENERATOR} from {' and '.join(str(run.folder) for run in runs.values())}; "
             "make datasheet rebuilds it", ""]
    text = ("The tables and plots below are generated from the records of "
            + " and ".join(run.describe() for run in runs.values()) + ".")
    text += " " + cells_sentence(runs, rows)
    if not any(row.bench == "model" and visoran.of(row.name) for row in rows):
        text += " No figure comes from the model."
    lines += [text, "",
              "Each figure is the least to the greatest over the row's conditions at that corner (temperature, "
              "zero code, mode, light and mismatch samples). A count in parentheses gives the runs found where "
              "the row asks for another number. A corner at which the row is not asked for reads n/a, and a "
              "figure missing from the records reads not run.", ""]

    lines += [heading("Corners"), corner_table(corners)]
    lines += [heading("Rows of the specification"), rows_table(visoran, [row for row in rows if row.locked])]
    lines.append(heading("Rows of the project"))
    for config in CONFIGS:
        own = [row for row in rows if row.config == config and not row.locked]
        if own:
            lines += [f"From signoff/{config}.toml:\n", rows_table(runs[config], own)]

    lines.append(heading("Transimpedance"))
    untrimmed = [value.value for value in visoran.of("zt_untrimmed")]
    if untrimmed:
        low, high = (100 * (kohm - R_NOMINAL_KOHM) / R_NOMINAL_KOHM for kohm in (min(untrimmed), max(untrimmed)))
        lines.append(f"Before trim, code 16 reads {number(min(untrimmed))} to {number(max(untrimmed))} kohm over the "
                     f"corners and temperatures run, {low:+.1f}% to {high:+.1f}% from 100 kohm. The trim code "
                     "is the one that the trim procedure returned from the corner's own test-mode readings at 27 C "
                     "and 3.3 V.\n")
    else:
        lines.append(f"The untrimmed transimpedance (zt_untrimmed) is {NOT_RUN} in these records.\n")
    lines += [transimpedance_table(visoran),
              figure_block(PLOTS["zt"], "Transimpedance after trim against temperature (trim bench, zt_kohm)", visoran)]

    lines += [heading("Zero position"),
              "The error is that of the zero frequency after trim against the nominal fz of its code "
              "(normal mode).\n",
              zero_table(visoran),
              figure_block(PLOTS["zero"], f"OUT over VO1 at each zero code at {ZERO_CORNER} (zero bench)", visoran)]

    noise = visoran.of("noise_in")
    lines.append(heading("Noise"))
    if noise:
        lines.append(f"The input-referred noise from 10 kHz to 5 MHz is {span([value.value for value in noise])} "
                     f"nA rms at {', '.join(value.place() for value in noise)}.\n")
    lines.append(figure_block(PLOTS["noise"], "Input-referred noise density, dark, zero off (noise bench)", visoran))

    lines += [heading("Rows not met"), unmet_table(runs, rows, pending)]
    others = [[key, reason] for key, reason in pending.items() if ":spec:" not in key]
    if others:
        lines += ["Other open items of signoff/pending:\n", list_table(["Item", "Reason"], others, (16, 84))]
    return "\n".join(lines)


# plots

def png(plot, run, title):
    """A plot as a palette PNG, which is about a third of the size of a full-colour one."""
    from PIL import Image, PngImagePlugin

    plot.suptitle(f"{title}\n{run.folder} (signoff/{run.name}.toml)\n{run.state()}", fontsize=8)
    plot.tight_layout()
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Title", title)
    notes.add_text("Software", f"generated by {GENERATOR} (make datasheet)")
    notes.add_text("Source", run.describe())
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    result = io.BytesIO()
    image.save(result, format="png", optimize=True, pnginfo=notes)
    return result.getvalue()


def transimpedance_points(run):
    """(temperature, kohm) after trim for each corner run."""
    return {corner: sorted((value.at["temp"], value.value) for value in run.of("zt_trimmed", corner)
                           if "temp" in value.at) for corner in CORNERS}


def zero_curves(run):
    """Frequency, gain and phase of OUT over VO1 for each zero code run at the plotted corner."""
    curves = {}
    for code in ZERO_CODES:
        values = run.of("zero_position", ZERO_CORNER, zcode=code)
        if values:
            record = run.run_folder("zero", values[0].where) / "zero" / "zero_response.txt"
            curves[code] = read_columns(record, ZERO_COLUMNS)
    return curves


def noise_curves(run):
    """Frequency and input-referred density of each noise run, with its value."""
    curves = []
    for value in run.of("noise_in"):
        record = run.run_folder("noise", value.where) / "noise" / "noise_density.txt"
        curves.append((value, read_columns(record, NOISE_COLUMNS)[:2]))
    return curves


def draw_transimpedance(run, rows, pyplot):
    row = next(row for row in rows if row.name == "zt_trimmed")
    plot, axes = pyplot.subplots(figsize=(6.0, 3.8))
    missing, levels = [], [row.low - 1, row.high + 1]
    for (corner, points), style in zip(transimpedance_points(run).items(), ("o-", "s--", "^-.")):
        if not points:
            missing.append(corner)
            continue
        axes.plot([point[0] for point in points], [point[1] for point in points], style, label=corner)
        levels += [point[1] for point in points]
    for bound in (row.low, row.high):
        if bound is not None:
            axes.axhline(bound, color="grey", linewidth=0.8, linestyle=":")
    if missing:
        axes.plot([], [], " ", label=f"{', '.join(missing)}: {NOT_RUN}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("transimpedance after trim (kohm)")
    axes.set_xticks(TEMPERATURES)
    axes.set_ylim(min(levels) - 0.5, max(levels) + 0.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    return png(plot, run, f"Transimpedance after trim, limit {row.limit()}")


def draw_zero(run, pyplot):
    plot, (gain, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6.0, 5.0))
    curves = zero_curves(run)
    for code, (frequency, decibels, degrees) in curves.items():
        line, = gain.semilogx(frequency, decibels, label=f"code {code}", linewidth=1)
        phase.semilogx(frequency, degrees, linewidth=1, color=line.get_color())
    missing = [str(code) for code in ZERO_CODES if code not in curves]
    if missing:
        gain.plot([], [], " ", label=f"codes {', '.join(missing)}: {NOT_RUN}")
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7, ncol=2)
    return png(plot, run, f"OUT over VO1 at {ZERO_CORNER}, zero codes 1 to 7")


def draw_noise(run, pyplot, ticker):
    plot, axes = pyplot.subplots(figsize=(6.0, 3.8))
    curves = noise_curves(run)
    for value, (frequency, density) in curves:
        axes.loglog(frequency, [1e12 * figure for figure in density], linewidth=1,
                    label=f"{value.place()}: {number(value.value)} nA rms")
    if not curves:
        axes.plot([], [], " ", label=NOT_RUN)
    axes.axvspan(*NOISE_BAND_HZ, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(ticker.FuncFormatter(lambda level, _: number(level)))
    axes.yaxis.set_minor_formatter(ticker.FuncFormatter(lambda level, _: number(level)))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return png(plot, run, "Input-referred noise density, 10 kHz to 5 MHz shaded")


def draw(run, rows):
    """Every plot as PNG bytes, by file name."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    pyplot.rcParams.update({"font.size": 8})
    images = {PLOTS["zt"]: draw_transimpedance(run, rows, pyplot), PLOTS["zero"]: draw_zero(run, pyplot),
              PLOTS["noise"]: draw_noise(run, pyplot, ticker)}
    pyplot.close("all")
    return images


def write(records, out, bench_runs=False, root=ROOT):
    runs = {name: read_run(records, name, bench_runs) for name in CONFIGS}
    rows, corners = [], []
    for name in CONFIGS:
        found, config_corners = read_rows(name, root)
        rows += found
        corners = corners or config_corners
    pending = read_pending(root / "signoff" / "pending")

    # nothing is written until every table and plot is made, so a bad record leaves the last set whole
    text = tables(runs, rows, corners, pending)
    images = draw(runs["visoran"], rows)
    for name, image in images.items():
        (out / name).write_bytes(image)
    (out / TABLES).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="datasheet tables and plots from a sign-off run")
    parser.add_argument("records", nargs="?", default="build/signoff", help="the folder holding visoran/ and pd_stage/")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="where the tables and plots are written")
    parser.add_argument("--bench-runs", action="store_true",
                        help="accept folders of signoff sim, which hold no report, and print no status")
    args = parser.parse_args(argv)
    try:
        write(Path(args.records), Path(args.out), args.bench_runs)
    except RecordError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
