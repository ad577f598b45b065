#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LOGIC = Path(__file__).resolve().parent
ROOT = LOGIC.parent.parent
RTL = ROOT / "rtl" / "bowcap_cal.sv"
MODEL = ROOT / "model" / "bowcap_model.sv"
PARAMS = ROOT / "model" / "params"
CORNERS = ("tt_27_1v80", "ss_125_1v62", "ss_m40_1v62", "ff_m40_1v98")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

BENCHES = {
    "logic": {
        "top": "logic_tb",
        "sources": [LOGIC / "logic_tb.sv", RTL, MODEL],
        "figures": ("cases", "edges", "failures", "model_out_of_order"),
        "problems": "fail ",
    },
    "reset": {
        "top": "reset_tb",
        "sources": [LOGIC / "reset_tb.sv", RTL],
        "figures": ("unknown_outputs", "samples", "done"),
        "problems": "unknown ",
    },
}


class BenchError(RuntimeError):
    pass


def work_folder(name):
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = ROOT / "build" / name
    work.mkdir(parents=True, exist_ok=True)
    return work


def compile_bench(name, bench, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not on PATH" % tool)
    missing = [str(path) for path in bench["sources"] if not path.is_file()]
    if missing:
        raise BenchError("missing %s" % ", ".join(missing))
    image = work / (name + ".vvp")
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)] + [str(path) for path in bench["sources"]]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / (name + "_compile.log")).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed:\n%s" % result.stderr)
    return image


def simulate(name, bench, image, work, label, arguments=()):
    command = ["vvp", "-n", str(image)] + list(arguments)
    result = subprocess.run(command, capture_output=True, text=True)
    log = work / ("%s_%s.log" % (name, label))
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "end" not in lines:
        raise BenchError("vvp %s did not finish (exit %d), see %s" % (label, result.returncode, log))
    figures = {}
    for line in lines:
        if line.startswith(bench["problems"]):
            print("%s: %s" % (label, line), file=sys.stderr)
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    missing = [figure for figure in bench["figures"] if figure not in figures]
    if missing:
        raise BenchError("vvp %s printed no %s, see %s" % (label, ", ".join(missing), log))
    return figures


def main(name):
    bench = BENCHES[name]
    work = work_folder(name)
    runs = [("rtl", [])]
    if name == "logic":
        runs = []
        for corner in CORNERS:
            params = PARAMS / (corner + ".params")
            if not params.is_file():
                raise BenchError("missing %s" % params)
            runs.append((corner, ["+params=%s" % params]))

    image = compile_bench(name, bench, work)
    totals = dict.fromkeys(bench["figures"], 0)
    for label, arguments in runs:
        figures = simulate(name, bench, image, work, label, arguments)
        for figure in totals:
            totals[figure] += figures[figure]

    if name == "logic":
        print("corners = %d" % len(runs))
    for figure, value in totals.items():
        print("%s = %d" % (figure, value))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    chosen = parser.parse_args().bench
    try:
        main(chosen)
    except (BenchError, OSError) as error:
        print("%s bench failed: %s" % (chosen, error), file=sys.stderr)
        sys.exit(1)
