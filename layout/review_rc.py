"""Resistance review of lna_core: the rf bench on the resistance extraction against the
capacitance-only one, and the path resistances of the resistance extraction.

usage: review_rc.py CONFIG RC_NETLIST C_NETLIST OUT_FOLDER
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

sys.path.insert(0, str(Path(__file__).resolve().parent))
import path_resistance  # noqa: E402

BENCH = "rf_core"
CORNERS = ["tt_27_1v80", "ss_125_1v62"]
FIGURES = ["gain_db", "s11_db", "nf_db", "code"]
BUDGETS = {"gain_db": 0.5, "nf_db": 0.15}
MIM = "cap_mim_m3_1"
JOBS = 2


class ReviewError(RuntimeError):
    pass


def count(netlist, kind):
    return sum(1 for line in open(netlist) if line[:1].upper() == kind)


def simulate(config, runs, out):
    """Each run as its own signoff sim, two at a time; wall and CPU time from wait4."""
    pending = list(runs)
    active, done = {}, {}
    while pending or active:
        while pending and len(active) < JOBS:
            view, corner, netlist = pending.pop(0)
            folder = out / ("%s_%s" % (view, corner))
            log = open(out / ("%s_%s.log" % (view, corner)), "w")
            command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0",
                       "-D", "core=%s" % netlist, "--out", str(folder)]
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            active[process.pid] = (view, corner, folder, log, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        view, corner, folder, log, start = active.pop(pid)
        log.close()
        done[(view, corner)] = {
            "status": os.waitstatus_to_exitcode(status),
            "wall_s": time.monotonic() - start,
            "cpu_s": usage.ru_utime + usage.ru_stime,
            "folder": folder,
            "log": log.name,
        }
    return done


def figures(run, corner):
    path = run["folder"] / "spec" / BENCH / corner / "command.log"
    values = {}
    if path.exists():
        for line in path.read_text().splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if run["status"] != 0 or missing:
        raise ReviewError("exit %d, %s; see %s" % (run["status"],
                          "no %s" % ", ".join(missing) if missing else "figures read", run["log"]))
    return values


def bottom_plates(devices, net):
    """Nodes of a net that are a MIM's bottom plate (its second terminal)."""
    return {nodes[1] for name, nodes in devices
            if MIM in name and path_resistance.net_of(nodes[1]) == net}


def crossed_plates(resistors, devices, source, sink):
    """MIM bottom plates that a path starts or ends on, or that carry 1% of its current or more,
    each with the share of the current through it."""
    net = path_resistance.net_of(next(iter(source)))
    plates = bottom_plates(devices, net)
    ends = plates & (source | sink)
    edges = [(a, b, r) for a, b, r in resistors
             if path_resistance.net_of(a) == net and path_resistance.net_of(b) == net]
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} | source | sink)
    index = {n: i for i, n in enumerate(nodes)}
    rows, cols, values = [], [], []
    for a, b, r in edges:
        g = 1.0 / max(r, 1e-6)
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, cols)), shape=(len(nodes),) * 2).tocsr()
    fixed = np.full(len(nodes), np.nan)
    fixed[[index[n] for n in source]] = 1.0
    fixed[[index[n] for n in sink]] = 0.0
    free = np.isnan(fixed)
    voltage = np.nan_to_num(fixed)
    reduced = matrix[free][:, free] + 1e-12 * coo_matrix(np.eye(free.sum())).tocsr()
    voltage[free] = spsolve(reduced.tocsc(), -matrix[free][:, ~free] @ voltage[~free])
    total = (matrix @ voltage)[[index[n] for n in source]].sum()
    through = dict.fromkeys(plates, 0.0)
    for a, b, r in edges:
        current = abs(voltage[index[a]] - voltage[index[b]]) / max(r, 1e-6) / 2
        for node in (a, b):
            if node in through:
                through[node] += current
    shares = {n: current / total for n, current in through.items() if current >= 0.01 * total}
    shares.update(dict.fromkeys(ends, 1.0))
    return shares


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    config, rc_netlist, c_netlist, out = argv[0], argv[1], argv[2], Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    status = 0

    drawn = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/lna_core.py"],
                           capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "layout/lna_core.py"],
                             capture_output=True, text=True).stdout.strip()
    print("lna_core as drawn by layout/lna_core.py of commit %s%s" % (drawn, ", with local changes" if changed else ""))
    print("resistance extraction: %s, %d devices, %d resistors, %d capacitors"
          % (rc_netlist, count(rc_netlist, "X"), count(rc_netlist, "R"), count(rc_netlist, "C")))
    print("capacitance-only extraction: %s, %d devices after the finger merge" % (c_netlist, count(c_netlist, "X")))
    print()

    # rf bench
    runs = [("rc", corner, rc_netlist) for corner in CORNERS] + [("c", corner, c_netlist) for corner in CORNERS]
    done = simulate(config, runs, out)
    results = {}
    print("rf bench, %s of %s" % (BENCH, config))
    print("%-12s %-24s %8s %8s %8s %5s %12s %12s" % ("corner", "netlist", "gain_db", "s11_db", "nf_db", "code", "wall_min", "cpu_min"))
    for corner in CORNERS:
        for view, name in (("rc", "resistance"), ("c", "capacitance only")):
            run = done[(view, corner)]
            try:
                values = figures(run, corner)
                results[(view, corner)] = values
                print("%-12s %-24s %8.3f %8.3f %8.3f %5d %12.1f %12.1f"
                      % (corner, name, values["gain_db"], values["s11_db"], values["nf_db"], values["code"],
                         run["wall_s"] / 60, run["cpu_s"] / 60))
            except ReviewError as error:
                status = 1
                print("%-12s %-24s FAILED: %s" % (corner, name, error))
    print()

    print("resistance less capacitance only")
    for corner in CORNERS:
        if ("rc", corner) not in results or ("c", corner) not in results:
            status = 1
            print("%s: FAILED, a run gave no figures" % corner)
            continue
        rc, c = results[("rc", corner)], results[("c", corner)]
        parts = []
        for name in ("gain_db", "s11_db", "nf_db"):
            difference = rc[name] - c[name]
            text = "%s %+.3f" % (name, difference)
            if name in BUDGETS:
                text += " (budget %.2f, %s)" % (BUDGETS[name], "met" if abs(difference) <= BUDGETS[name] else "MISSED")
            parts.append(text)
        if rc["code"] != c["code"]:
            parts.append("held codes differ: %d and %d" % (rc["code"], c["code"]))
        print("%s: %s" % (corner, ", ".join(parts)))
    print()

    # path resistances
    print("path resistances of the resistance extraction (layout/path_resistance.py)")
    resistors, devices = path_resistance.read(rc_netlist)
    marked = []
    for name, start, end in path_resistance.PATHS:
        try:
            source = path_resistance.terminals(start, devices)
            sink = path_resistance.terminals(end, devices)
            value = path_resistance.resistance(resistors, source, sink)
            plates = crossed_plates(resistors, devices, source, sink)
            note = ""
            if plates:
                note = ", crosses a MIM's bottom plate (%s of the current)" % (
                    "all" if max(plates.values()) >= 1.0 else "%.0f%%" % (100 * max(plates.values())))
            if plates:
                marked.append(name)
            print("%s = %.4g ohm%s" % (name, value, note))
        except path_resistance.PathError as error:
            status = 1
            print("%s FAILED: %s" % (name, error))
    print()
    print("Magic counts the met3 under a MIM's top plate as non-conducting, so it overstates the resistance "
          "through a MIM's bottom plate. Paths that cross one: %s." % (", ".join(marked) or "none"))
    if status:
        print("FAILED: see the lines above")
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
