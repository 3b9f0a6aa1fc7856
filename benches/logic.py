"""Icarus benches of rx_ctrl: decode and register against the reference, and reset with unknown pins."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rx_ctrl.sv"
BENCHES = {"rx_ctrl_tb": ("failures", "checked"), "rx_ctrl_reset_tb": ("reset_unknown", "reset_checked")}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
SECONDS = 600


class LogicError(RuntimeError):
    """A bench that did not compile, did not finish or printed no count where one was due."""


def counts(text, names):
    """The counts that a bench log prints as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("no " + " or ".join(missing) + " in the log")
    return found


def simulate(top, folder):
    """Compile one bench with rtl/rx_ctrl.sv and run it; the log is left in the folder."""
    binary = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, str(RTL),
                            str(ROOT / "tb" / f"{top}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=SECONDS)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp stopped {top} with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, names in BENCHES.items():
            text = simulate(top, folder)
            figures.update(counts(text, names))
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(line, file=sys.stderr)
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if figures["reset_checked"] == 0:
        print("logic: the reset bench made no check", file=sys.stderr)
        return 1
    for name in ("failures", "checked", "reset_unknown"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
