"""Deck assembly and ngspice runs for the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("cells/tia.spice", "cells/pd_stage.spice", "cells/tune_loop.spice", "cells/visoran.spice")
FIXTURES = ("benches/photodiode.spice", "benches/controls.spice", "benches/receiver.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimError(RuntimeError):
    """An ngspice run that failed or printed no value where one was due."""


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDDD") if not env.get(name)]
        if missing:
            raise SimError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.name = env.get("SIGNOFF_CORNER", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.params = {key[len("SIGNOFF_"):].lower(): value for key, value in env.items()
                       if key.startswith("SIGNOFF_")}

    def param(self, name, default):
        value = self.params.get(name)
        return default if value in (None, "") else float(value)


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(corner, body, temp=None, supplies=None, title="visoran command bench"):
    """A whole deck: the corner's header and cells, the parents and fixtures, then the body.

    temp and supplies (a dict such as {"vdd": 3.3, "vddd": 1.2}) override the corner's.
    """
    parts = [title, corner.header.read_text(), corner.netlist.read_text()]
    parts += [(ROOT / name).read_text() for name in PARENTS + FIXTURES]
    if temp is not None:
        parts.append(f".temp {temp}")
    for name, value in (supplies or {}).items():
        parts.append(f".param {name}={value}")
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(corner, name, text, wanted):
    """Run one deck in the corner's folder and return the wanted figures."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / f"{name}.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for key in wanted:
        if key not in figures or not math.isfinite(figures[key]):
            raise SimError(f"{name} printed no value for {key}, see {folder / (name + '.log')}")
    return {key: figures[key] for key in wanted}


def receiver(params, control, diffusion=0.3, rshunt="100meg", acmag=0):
    """Body of a deck with the macro on its bench, static controls, and a control block."""
    values = {"trim": 16, "zcode": 0, "test": 0, "iph": 0.0}
    values.update(params)
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             ".option method=gear reltol=1e-4",
             "vdd vdd 0 {vdd}",
             "vddd vddd 0 {vddd}",
             "vlight light 0 {iph}",
             "xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls"
             " trim={trim} zcode={zcode} test={test}",
             "xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench"
             f" test={{test}} diffusion={diffusion} acmag={acmag} rshunt={rshunt}",
             ".control",
             control.strip(),
             ".endc"]
    return "\n".join(lines)


def echo(*names):
    """Control lines that print vectors as figures."""
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)
