"""Path resistances of one net in a resistance extraction of lna_core.

Each path runs from one set of nodes to another, each set shorted together: the first held at
1 V, the second at 0 V, and the resistor network of their net solved for the current. A set is a
pin (pin:VSS, the port node itself) or device terminals, written MODEL[NET,NET,...]@INDEX: the
terminal INDEX (0 first) of every device whose model contains MODEL and whose leading terminals
lie on the nets listed, in order.

usage: path_resistance.py RC_NETLIST
"""

import re
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# the paths that the review reads
PATHS = [
    ("vss_m1_sources", "pin:VSS", "nfet_01v8[d1,g1,VSS]@2"),
    ("vss_m2_sources", "pin:VSS", "nfet_01v8[s2,g2,VSS]@2"),
    ("g1_cin_to_m1_gates", "cap_mim_m3_1[RFIN,g1]@1", "nfet_01v8[d1,g1,VSS]@1"),
    ("g2_cc2_to_m2_gates", "cap_mim_m3_1[d1,g2]@1", "nfet_01v8[s2,g2,VSS]@1"),
    ("tank_c2_to_vdd", "cap_mim_m3_1[TANK,VDD]@1", "pin:VDD"),
]

SELECTOR = re.compile(r"^([A-Za-z0-9_]+)\[([^\]]*)\]@(\d+)$")


class PathError(RuntimeError):
    pass


def net_of(node):
    return node.split("__", 1)[0].lower()


def read(path):
    resistors, devices = [], []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Rr":
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
            devices.append((words[model_at], words[1:model_at]))
    if not resistors:
        raise PathError("%s holds no resistors: not a resistance extraction" % path)
    return resistors, devices


def terminals(spec, devices):
    if spec.startswith("pin:"):
        return {spec[4:]}
    match = SELECTOR.match(spec)
    if not match:
        raise PathError("cannot read the terminal set %r" % spec)
    model, nets, index = match.group(1), match.group(2).lower().split(","), int(match.group(3))
    found = {nodes[index] for name, nodes in devices
             if model in name and [net_of(n) for n in nodes[:len(nets)]] == nets}
    if not found:
        raise PathError("no device terminal matches %r" % spec)
    return found


def resistance(resistors, source, sink):
    """Ohms between two node sets of one net, each set shorted."""
    nets = {net_of(node) for node in source | sink}
    if len(nets) != 1:
        raise PathError("the two ends lie on different nets: %s" % ", ".join(sorted(nets)))
    net = nets.pop()
    edges = [(a, b, r) for a, b, r in resistors if net_of(a) == net and net_of(b) == net]
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} | source | sink)
    index = {n: i for i, n in enumerate(nodes)}

    # conductance matrix, then the fixed nodes moved to the right-hand side
    rows, cols, vals = [], [], []
    for a, b, r in edges:
        g = 1.0 / max(r, 1e-6)
        i, j = index[a], index[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    matrix = coo_matrix((vals, (rows, cols)), shape=(len(nodes), len(nodes))).tocsr()
    fixed = np.full(len(nodes), np.nan)
    for n in source:
        fixed[index[n]] = 1.0
    for n in sink:
        fixed[index[n]] = 0.0
    free = np.isnan(fixed)
    known = np.nan_to_num(fixed)
    voltage = known.copy()
    if free.any():
        reduced = matrix[free][:, free]
        rhs = -matrix[free][:, ~free] @ known[~free]
        # a floating island of the net is tied weakly to ground so the matrix stays regular
        reduced = reduced + 1e-12 * coo_matrix(np.eye(reduced.shape[0])).tocsr()
        voltage[free] = spsolve(reduced.tocsc(), rhs)
    current = (matrix @ voltage)[[index[n] for n in source]].sum()
    if current <= 1e-9:
        raise PathError("no resistive path on net %s" % net)
    return 1.0 / current


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__)
    resistors, devices = read(argv[0])
    status = 0
    for name, start, end in PATHS:
        try:
            value = resistance(resistors, terminals(start, devices), terminals(end, devices))
            print("%s = %.4g ohm" % (name, value))
        except PathError as error:
            print("%s failed: %s" % (name, error))
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
