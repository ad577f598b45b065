"""Path resistances of one net in a resistance extraction of lna_core.

Each path runs from one set of nodes to another, each set shorted together: the first held at
1 V, the second at 0 V, and the resistor network of their net solved for the current. A set is a
union of sets joined by |, a pin (pin:VSS, the port node itself), the nodes of a net that lie inside a piece of metal named in
the layout's piece file (piece:m2:VSS), or device terminals, written MODEL[NET,NET,...]@INDEX: the
terminal INDEX (0 first) of every device whose model contains MODEL and whose leading terminals
lie on the nets listed, in order.

Magic gives a net one port, at the first label drawn on it, and a net's pieces that meet through
the substrate are one net to it, so a supply pin other than the first is reached through its
piece. Node positions come from Magic's node file of the same extraction (flat.res.ext).

usage: path_resistance.py RC_NETLIST NODES PIECES
"""

import re
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

# the paths that the review reads; a finger is listed drain or source first, so the first rows of
# each gate reach half the fingers, as the review's earlier figures did
M1_GATES = "nfet_01v8[d1,g1,VSS]@1|nfet_01v8[VSS,g1,d1]@1"
M2_GATES = "nfet_01v8[s2,g2,VSS]@1|nfet_01v8[VSS,g2,s2]@1"
PATHS = [
    ("vss_m1_sources", "pin:VSS", "nfet_01v8[d1,g1,VSS]@2"),
    ("vss_m1_strap_to_m1_sources", "piece:m1:VSS", "nfet_01v8[d1,g1,VSS]@2"),
    ("vss_m1_strap_to_every_m1_source", "piece:m1:VSS", "nfet_01v8[d1,g1,VSS]@2|nfet_01v8[VSS,g1,d1]@0"),
    ("vss_m2_strap_to_m2_sources", "piece:m2:VSS", "nfet_01v8[s2,g2,VSS]@2"),
    ("vss_m2_strap_to_diode_sources", "piece:m2:VSS", "nfet_01v8[vb2,vb2,VSS]@2"),
    ("vss_m1_strap_to_m2_strap", "piece:m1:VSS", "piece:m2:VSS"),
    ("vss_ring_pin_to_undamped_plates", "piece:ring_west:VSS", "cap_mim_m3_1[VDD,VSS]@1"),
    ("g1_cin_to_m1_gates", "cap_mim_m3_1[RFIN,g1]@1", "nfet_01v8[d1,g1,VSS]@1"),
    ("g1_cin_to_every_m1_gate", "cap_mim_m3_1[RFIN,g1]@1", M1_GATES),
    ("g1_sheet_to_every_m1_gate", "piece:g1:g1", M1_GATES),
    ("g2_cc2_to_m2_gates", "cap_mim_m3_1[d1,g2]@1", "nfet_01v8[s2,g2,VSS]@1"),
    ("g2_cc2_to_every_m2_gate", "cap_mim_m3_1[d1,g2]@1", M2_GATES),
    ("g2_sheet_to_every_m2_gate", "piece:g2:g2", M2_GATES),
    ("tank_c2_to_vdd", "cap_mim_m3_1[TANK,VDD]@1", "pin:VDD"),
    ("tank_c2_to_tank_pin", "cap_mim_m3_1[TANK,VDD]@1", "piece:tank:VDD"),
    ("vdd_load_pin_to_load_sources", "piece:load:VDD", "pfet_01v8[s1,VBP,VDD]@2"),
    ("vdd_load_pin_to_undamped_plates", "piece:load:VDD", "cap_mim_m3_1[VDD,VSS]@0"),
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


def positions(path):
    """Node name, as the netlist writes it after the net's name, to its place in um."""
    places, unit = {}, None
    for line in open(path):
        words = line.split()
        if words and words[0] == "scale":
            unit = float(words[3]) / 1e8
        elif words and words[0] == "rnode":
            places[words[1].strip('"').replace(".", "")] = (float(words[4]), float(words[5]))
    if unit is None or not places:
        raise PathError("%s holds no scale or no nodes: not a node file of Magic" % path)
    return {name: (x * unit, y * unit) for name, (x, y) in places.items()}


def read_pieces(path):
    pieces = {}
    for line in open(path):
        words = line.split()
        if words and not words[0].startswith("#"):
            pieces[(words[0], words[1].lower())] = tuple(float(v) for v in words[2:6])
    return pieces


def terminals(spec, devices, nodes=None, places=None, pieces=None):
    if "|" in spec:
        return set().union(*(terminals(part, devices, nodes, places, pieces) for part in spec.split("|")))
    if spec.startswith("pin:"):
        return {spec[4:]}
    if spec.startswith("piece:"):
        _, piece, net = spec.split(":")
        box = pieces.get((piece, net.lower()))
        if box is None:
            raise PathError("no piece %s of net %s in the piece file" % (piece, net))
        inside = {name for name, (x, y) in places.items()
                  if box[0] <= x <= box[2] and box[1] <= y <= box[3]}
        found = {node for node in nodes if net_of(node) == net.lower() and "__" in node
                 and node.split("__", 1)[1] in inside}
        # the port node of a piece carries the net's bare name; its place is the label's
        if any(name.startswith("label") and name.endswith("x") for name in inside) and net in nodes:
            found.add(net)
        if not found:
            raise PathError("no node of %s lies in the piece %s" % (net, piece))
        return found
    match = SELECTOR.match(spec)
    if not match:
        raise PathError("cannot read the terminal set %r" % spec)
    model, nets, index = match.group(1), match.group(2).lower().split(","), int(match.group(3))
    found = {nodes[index] for name, nodes in devices
             if model in name and [net_of(n) for n in nodes[:len(nets)]] == nets}
    if not found:
        raise PathError("no device terminal matches %r" % spec)
    return found


def solve(resistors, source, sink):
    """The resistor network of one net with SOURCE at 1 V and SINK at 0 V: its edges, the node
    voltages by name and the current drawn from SOURCE."""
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
    return edges, {n: voltage[i] for n, i in index.items()}, current


def resistance(resistors, source, sink):
    """Ohms between two node sets of one net, each set shorted."""
    return 1.0 / solve(resistors, source, sink)[2]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    resistors, devices = read(argv[0])
    places, pieces = positions(argv[1]), read_pieces(argv[2])
    nodes = {n for a, b, _ in resistors for n in (a, b)}
    status = 0
    for name, start, end in PATHS:
        try:
            ends = [terminals(spec, devices, nodes, places, pieces) for spec in (start, end)]
            value = resistance(resistors, *ends)
            print("%s = %.4g ohm" % (name, value))
        except PathError as error:
            print("%s failed: %s" % (name, error))
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])
