"""Resistance review of lna_core: the rf bench on the resistance extraction against the
capacitance-only one, and the path resistances of the resistance extraction.

usage: review_rc.py CONFIG RC_NETLIST NODES PIECES C_NETLIST OUT_FOLDER
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import path_resistance  # noqa: E402

CORNERS = ["tt_27_1v80", "ss_125_1v62"]
FIGURES = ["gain_db", "s11_db", "nf_db", "code"]
BUDGETS = {"gain_db": 0.5, "nf_db": 0.15}
MIM = "cap_mim_m3_1"
JOBS = 2
JOIN_OHMS = 1e-3


class ReviewError(RuntimeError):
    pass


def count(netlist, kind):
    return sum(1 for line in open(netlist) if line[:1].upper() == kind)


def join_pins(rc_netlist, nodes_file, pieces_file, out):
    """A copy of the resistance netlist with every supply pin tied to its port.

    Magic gives a net one port, at its first label, and reaches the other pins of a supply drawn
    in pieces only through the substrate. The level above joins them at their pins, so the nodes
    of each other piece nearest its pin (within 0.5 um of the nearest) are tied to the port by
    JOIN_OHMS. A piece that holds the port, or that has no node of its own because Magic ties it at its port
    node or reaches it through the same metal, is reported and left as Magic wrote it.
    """
    text = Path(rc_netlist).read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    resistors, _ = path_resistance.read(rc_netlist)
    places = path_resistance.positions(nodes_file)
    pieces = path_resistance.read_pieces(pieces_file)

    def place(node):
        return places.get(node.split("__", 1)[1]) if "__" in node else None

    def inside(point, box, margin=0.0):
        return (point is not None and box[0] - margin <= point[0] <= box[2] + margin
                and box[1] - margin <= point[1] <= box[3] + margin)

    def distance(point, box):
        dx = max(box[0] - point[0], 0.0, point[0] - box[2])
        dy = max(box[1] - point[1], 0.0, point[1] - box[3])
        return (dx * dx + dy * dy) ** 0.5

    nodes = {n for a, b, _ in resistors for n in (a, b)}
    joins, named = [], []
    for (piece, net), box in sorted(pieces.items()):
        port = next((p for p in ports if p.lower() == net), None)
        pin = pieces.get((piece + "_pin", net))
        if port is None or pin is None:
            continue
        at_port = [place(b if a == port else a) for a, b, _ in resistors if port in (a, b)]
        if any(inside(point, box, 1.0) for point in at_port):
            named.append("%s %s (the port)" % (port, piece))
            continue
        members = {n: place(n) for n in nodes
                   if path_resistance.net_of(n) == net and inside(place(n), box, 1.0)}
        if not members:
            named.append("%s %s (no node of its own: Magic ties it at the port or reaches it by metal)" % (port, piece))
            continue
        nearest = min(distance(point, pin) for point in members.values())
        tied = sorted(n for n, point in members.items() if distance(point, pin) <= nearest + 0.5)
        named.append("%s %s (%d nodes)" % (port, piece, len(tied)))
        joins += ["Rjoin%d %s %s %g" % (len(joins) + k, port, node, JOIN_OHMS) for k, node in enumerate(tied)]
    end = text.lower().rindex(".ends")
    out.write_text(text[:end] + "\n".join(joins) + "\n" + text[end:])
    return named


def simulate(config, runs, out):
    """Each run as its own signoff sim, JOBS at a time; wall and CPU time from wait4."""
    pending = list(runs)
    active, done = {}, {}
    while pending or active:
        while pending and len(active) < JOBS:
            view, corner, bench, settings = pending.pop(0)
            folder = out / ("%s_%s" % (view, corner))
            log = open(out / ("%s_%s.log" % (view, corner)), "w")
            command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                       "--out", str(folder)]
            for setting in settings:
                command += ["-D", setting]
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            active[process.pid] = (view, corner, bench, folder, log, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        view, corner, bench, folder, log, start = active.pop(pid)
        log.close()
        done[(view, corner)] = {
            "status": os.waitstatus_to_exitcode(status),
            "wall_s": time.monotonic() - start,
            "cpu_s": usage.ru_utime + usage.ru_stime,
            "folder": folder,
            "bench": bench,
            "log": log.name,
        }
    return done


def figures(run, corner):
    path = run["folder"] / "spec" / run["bench"] / corner / "command.log"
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


def crossed_plates(resistors, devices, source, sink):
    """MIM bottom plates that a path starts or ends on, or that carry 1% of its current or more,
    each with the share of the current through it."""
    net = path_resistance.net_of(next(iter(source)))
    plates = {nodes[1] for name, nodes in devices
              if MIM in name and path_resistance.net_of(nodes[1]) == net}
    edges, voltage, total = path_resistance.solve(resistors, source, sink)
    through = dict.fromkeys(plates, 0.0)
    for a, b, r in edges:
        current = abs(voltage[a] - voltage[b]) / max(r, 1e-6) / 2
        for node in (a, b):
            if node in through:
                through[node] += current
    shares = {n: current / total for n, current in through.items() if current >= 0.01 * total}
    shares.update(dict.fromkeys(plates & (source | sink), 1.0))
    return shares


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__.strip().splitlines()[-1])
    config, rc_netlist, nodes_file, pieces_file, c_netlist = argv[:5]
    out = Path(argv[5])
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
    joined = out / "lna_core_rc_joined.spice"
    named = join_pins(rc_netlist, nodes_file, pieces_file, joined)
    print("supply pins tied to their ports by %g ohm in %s: %s" % (JOIN_OHMS, joined, ", ".join(named)))
    print()

    # the capacitance-only netlist calibrates; the resistance netlist holds the code it found
    done = simulate(config, [("c", corner, "rf_core", ["core=%s" % c_netlist]) for corner in CORNERS], out)
    results = {}
    for corner in CORNERS:
        try:
            results[("c", corner)] = figures(done[("c", corner)], corner)
        except ReviewError as error:
            status = 1
            print("%s, capacitance only: FAILED: %s" % (corner, error))
    held = [("rc", corner, "rf_held", ["core=%s" % joined, "code=%d" % results[("c", corner)]["code"]])
            for corner in CORNERS if ("c", corner) in results]
    done.update(simulate(config, held, out))

    print("rf bench (%s), resistance runs at the code that the capacitance-only run calibrated to" % config)
    print("%-12s %-24s %8s %8s %8s %5s %12s %12s" % ("corner", "netlist", "gain_db", "s11_db", "nf_db", "code", "wall_min", "cpu_min"))
    for corner in CORNERS:
        for view, name in (("rc", "resistance"), ("c", "capacitance only")):
            run = done.get((view, corner))
            if run is None:
                continue
            try:
                values = results.get((view, corner)) or figures(run, corner)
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
        print("%s: %s" % (corner, ", ".join(parts)))
    print()

    # path resistances
    print("path resistances of the resistance extraction (layout/path_resistance.py)")
    resistors, devices = path_resistance.read(rc_netlist)
    places = path_resistance.positions(nodes_file)
    pieces = path_resistance.read_pieces(pieces_file)
    nodes = {n for a, b, _ in resistors for n in (a, b)}
    marked = []
    for name, start, end in path_resistance.PATHS:
        try:
            source, sink = (path_resistance.terminals(spec, devices, nodes, places, pieces) for spec in (start, end))
            value = path_resistance.resistance(resistors, source, sink)
            plates = crossed_plates(resistors, devices, source, sink)
            note = ""
            if plates:
                marked.append(name)
                note = ", crosses a MIM's bottom plate (%s of the current)" % (
                    "all" if max(plates.values()) >= 1.0 else "%.0f%%" % (100 * max(plates.values())))
            print("%s = %.4g ohm%s" % (name, value, note))
        except path_resistance.PathError as error:
            status = 1
            print("%s FAILED: %s" % (name, error))
    print()
    print("Magic counts the met3 under a MIM's top plate as non-conducting, so it overstates the resistance "
          "through a MIM's bottom plate. Paths that cross one: %s." % (", ".join(marked) or "none"))
    print("Magic also puts each finger's gate terminal in the middle of its channel, so a finger contacted "
          "at both ends reads a quarter of its end-to-end poly resistance, where the distributed gate has a twelfth.")
    if status:
        print("FAILED: see the lines above")
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
