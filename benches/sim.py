"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)(\s.*)?$")
FAILURE = re.compile(
    r"(^Error|error:|simulation\(s\) aborted|Timestep too small|singular matrix|"
    r"doAnalyses: |no such vector|measure .* failed|could not find)",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
              "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if name not in os.environ]
    if missing:
        raise BenchError("not started by signoff: %s unset" % ", ".join(missing))
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def preamble(env, title, top=True):
    """Title, corner models, the leaf cells, kit cells and the top."""
    lines = [title,
             ".include %s" % env["header"],
             ".include %s" % env["netlist"],
             ".include %s" % os.path.expandvars(KIT_CELLS)]
    if top:
        lines.append(".include %s" % (ROOT / "cells" / "bowcap.spice"))
    lines.append(".include %s" % (ROOT / "benches" / "package.spice"))
    return "\n".join(lines) + "\n"


def run(env, name, deck, allow=()):
    """Write DECK as NAME.sp in the run folder, simulate it, return its log."""
    folder = env["dir"]
    path = folder / (name + ".sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    problems = [m.group(0) for m in FAILURE.finditer(log)
                if not any(a in m.group(0) for a in allow)]
    if result.returncode != 0 or problems:
        raise BenchError("%s: ngspice exit %d %s, see %s.log"
                         % (name, result.returncode, problems[:3], folder / name))
    return log


def figures(log):
    """Every 'name = number' line of a log, last value wins."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError("not measured: %s" % ", ".join(missing))
    return [values[n] for n in names]


def report(**values):
    for name, value in values.items():
        print("%s = %.6g" % (name, value))
    sys.stdout.flush()


def main(body):
    """Run a bench body and exit non-zero on any failure."""
    try:
        body(environment())
    except BenchError as error:
        print("bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
