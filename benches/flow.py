"""rx_ctrl through the stock OpenROAD flow: violations left, and the worst slacks at the slow and fast corners."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "rx_ctrl.sh"
STAGE = Path("ihp-sg13g2") / "rx_ctrl" / "base"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
# the flow's own checks: detailed routing, antennas, the final placement and Liberty's electrical limits
METRICS = (("5_2_route.json", "detailedroute__route__drc_errors"),
           ("5_2_route.json", "detailedroute__antenna__violating__nets"),
           ("5_3_fillcell.json", "design__violations"),
           ("6_report.json", "finish__timing__drv__max_slew"),
           ("6_report.json", "finish__timing__drv__max_cap"),
           ("6_report.json", "finish__timing__drv__max_fanout"))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?")
SECONDS = 3600


class FlowError(RuntimeError):
    """A flow that failed, or a report that is missing or cannot be read."""


def metric(path, key):
    """One count from a metrics file of the flow."""
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {key} in {path}: {error}") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} in {path} is not a count: {value!r}")
    return value


def drc_markers(path):
    """Markers in a KLayout report database; a report without rule categories did not run."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read the DRC report {path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or len(categories) == 0 or items is None:
        raise FlowError(f"{path} holds no DRC rules or no item list")
    return len(items.findall("item"))


def slacks(text):
    """The four worst slacks that flow/slack.tcl prints, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in SLACKS:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        if not NUMBER.fullmatch(value):
            raise FlowError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError("no " + " or ".join(missing) + " in the timing log")
    return found


def figures(work):
    """Violations and slacks from a finished flow folder."""
    logs = work / "logs" / STAGE
    violations = sum(metric(logs / name, key) for name, key in METRICS)
    violations += drc_markers(work / "drc.lyrdb")
    checks = work / "reports" / STAGE / "check_setup.rpt"
    try:
        unconstrained = checks.read_text().strip()
    except OSError as error:
        raise FlowError(f"no timing constraint check: {error}") from None
    if unconstrained:
        raise FlowError(f"the constraints leave paths unchecked:\n{unconstrained}")
    try:
        text = (work / "slack.log").read_text()
    except OSError as error:
        raise FlowError(f"no timing log: {error}") from None
    return {"violations": violations, **slacks(text)}


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "flow"
    try:
        run = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True, text=True, timeout=SECONDS)
        if run.returncode != 0:
            raise FlowError(f"{SCRIPT.name} stopped with exit code {run.returncode}, see the logs in {work}:\n"
                            f"{run.stdout}{run.stderr}")
        values = figures(work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    for name in SLACKS:
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
