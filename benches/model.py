"""Parameters of the real-number model from block runs, the model against the transistors."""

import math
import re
import subprocess

import numpy as np

from benches import calibrate, sim
from benches.cal import T0

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
CODES = (0, 16, 32, 48, 63)

# the switch's gate and bulk sit on the rails and it carries no dc current, so it is measured once
SWITCH_CODE = 32
BOLTZMANN = 1.380649e-23
MODEL = sim.ROOT / "model" / "bowcap_model.sv"
MODEL_BENCH = sim.ROOT / "model" / "model_bench.sv"

# lna_core and mixer_load ports, as the macro deck connects them
CORE_PORTS = {"vdd": "vdd", "vss": "0", "rfin": "rfin", "tank": "tank", "mix": "mix",
              "vbp": "xtop.vbp", "vbpc": "xtop.vbpc", "vcas": "xtop.vcas"}
MIXER_PORTS = {"mix": "mix", "loi": "vdd", "loq": "vdd", "ifi": "ifi", "ifq": "ifq", "vss": "0"}

# fit ranges of the third-order coefficients, either side of the operating point
GATE_SPAN = 0.03
DRAIN_SPAN = 0.1
SWITCH_SPAN = 0.05
SWEEP_POINTS = 121


class Device:
    def __init__(self, role, line, ports, scope):
        words = line.split()
        self.role = role
        self.name = words[0].lower()
        self.nets = []
        self.model = None
        self.parameters = []
        for word in words[1:]:
            if self.model is None and word.startswith("sky130_fd_pr__"):
                self.model = word
            elif self.model is None:
                self.nets.append(word.lower())
            else:
                self.parameters.append(word)
        self.ports = ports
        self.scope = scope

    def node(self, net):
        """Macro node of one of the device's nets, for the operating point."""
        if net in self.ports:
            return self.ports[net]
        return "%s.%s" % (self.scope, net)

    def instance(self, name, nodes):
        return "%s %s %s %s\n" % (name, " ".join(nodes), self.model, " ".join(self.parameters))


def subcircuit(text, name):
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % name, text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise sim.BenchError("no subcircuit %s in the netlist" % name)
    lines = []
    for line in match.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def find(lines, role, kind, **terminals):
    """The one element of KIND whose nets pass every test in TERMINALS."""
    found = []
    for line in lines:
        words = line.split()
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words[0].lower().startswith("x") or not models or kind not in words[models[0]]:
            continue
        nets = [word.lower() for word in words[1:models[0]]]
        if all(test(nets) for test in terminals.values()):
            found.append(line)
    if len(found) != 1:
        raise sim.BenchError("%s: %d matching elements in the netlist" % (role, len(found)))
    return found[0]


def gate(net):
    return lambda nets: len(nets) == 4 and nets[1] == net


def touches(net):
    return lambda nets: net in nets


def between(first, second):
    return lambda nets: sorted(nets[:2]) == sorted([first, second])


def circuit(env):
    """Devices and passives of the core and mixer load, found by their connections."""
    text = open(env["netlist"]).read()
    core = subcircuit(text, "lna_core")
    mixer = subcircuit(text, "mixer_load")

    def device(role, lines, ports, scope, kind, **tests):
        return Device(role, find(lines, role, kind, **tests), ports, scope)

    scope = "xtop.xcore"
    devices = {
        "m1": device("m1", core, CORE_PORTS, scope, "nfet", g=gate("g1")),
        "load": device("load", core, CORE_PORTS, scope, "pfet", g=gate("vbp"), s=touches("s1")),
        "cascode": device("cascode", core, CORE_PORTS, scope, "pfet", g=gate("vbpc"), d=touches("d1")),
        "m2": device("m2", core, CORE_PORTS, scope, "nfet", g=gate("g2")),
        "m3": device("m3", core, CORE_PORTS, scope, "nfet", g=gate("vcas"), d=touches("tank")),
        "switch": device("switch", mixer, MIXER_PORTS, "xmix", "nfet", g=gate("loi")),
    }
    passives = {
        "cin": ("cap_mim", core, between("rfin", "g1")),
        "cf": ("cap_mim", core, between("g1", "d1")),
        "cl": ("cap_mim", core, between("d1", "vss")),
        "cc2": ("cap_mim", core, between("d1", "g2")),
        "c2": ("cap_mim", core, between("tank", "vdd")),
        "cc": ("cap_mim", core, between("tank", "mix")),
        "ccas": ("cap_mim", core, between("vcas", "vss")),
        "rb": ("res_", core, between("d1", "g1")),
        "rg2": ("res_", core, between("g2", "vb2")),
        "rif": ("res_", mixer, between("ifi", "vss")),
        "cif": ("cap_mim", mixer, between("ifi", "vss")),
    }
    elements = {name: Device(name, find(lines, name, kind, nets=test), {}, "")
                for name, (kind, lines, test) in passives.items()}
    return devices, elements, core


WIRING_NODES = ("rfin", "g1", "d1", "g2", "s2", "tank", "mix", "vcas", "vdd")


def wiring(core):
    """Extracted wiring capacitance of each model node to ground and to each later model node;
    nets outside the model are taken as grounds at 2.44 GHz."""
    totals = {}
    for index, first in enumerate(WIRING_NODES):
        totals["cw_%s" % first] = 0.0
        for second in WIRING_NODES[index + 1:]:
            totals["cw_%s_%s" % (first, second)] = 0.0
    for line in core:
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        value = float(words[3])
        ends = sorted((net for net in (words[1].lower(), words[2].lower()) if net in WIRING_NODES),
                      key=WIRING_NODES.index)
        if len(ends) == 2:
            totals["cw_%s_%s" % tuple(ends)] += value
        elif len(ends) == 1:
            totals["cw_%s" % ends[0]] += value
    return totals


def operating_deck(env, code, devices):
    """Macro at CODE with HALF low: node voltages, transistor gain, then the replica with the feeds on."""
    nodes = sorted({device.node(net) for device in devices.values() for net in device.nets} - {"0"})
    prints = "".join("echo \"op_%s = $&v(%s)\"\n" % (node.replace(".", "__"), node) for node in nodes)
    currents = " + ".join("@r.xtop.xgm.xrgm%d.rbody[i]" % strip for strip in range(1, 9))
    return (sim.preamble(env, "model operating point at code %d" % code)
            + calibrate.top_instance()
            + calibrate.surroundings()
            + "vrf rfin 0 dc 0 ac 1\n"
            + calibrate.held_inputs(code, half=0)
            + ".control\n"
            + "set num_threads=1\n"
            + "op\n"
            + prints
            + "ac lin 1 %g %g\n" % (FREQUENCY, FREQUENCY)
            + "let gain = db(v(mix))\n"
            + "echo \"transistor_gain_db = $&gain\"\n"
            + "alter vhold_calen dc = %g\n" % env["vdd"]
            + "op\n"
            + "let gm_replica = @m.xtop.xgm.xmr.msky130_fd_pr__nfet_01v8[gm]\n"
            + "let rgm = v(xtop.xgm.r) / (%s)\n" % currents
            + "let gmr = gm_replica * rgm / %g\n" % T0
            + "echo \"gmr = $&gmr\"\n"
            + ".endc\n.end\n")


def voltage(values, device, net):
    node = device.node(net)
    if node == "0":
        return 0.0
    key = "op_" + node.replace(".", "__")
    if key not in values:
        raise sim.BenchError("no operating point of %s" % node)
    return values[key]


class Block:
    """One small-signal deck of copies of the devices and passives, each on nodes of its own."""

    def __init__(self):
        self.lines = []
        self.control = []
        self.driven = set()

    def copy(self, tag, device, values, drives, internal=()):
        """DEVICE with its nets held at their operating points by sources, except the INTERNAL ones;
        the sources of the DRIVES nets carry the ac stimulus."""
        nodes = []
        for net in device.nets:
            node = "%s_%s" % (tag, net)
            if net not in internal and node not in self.driven:
                level = voltage(values, device, net)
                ac = " ac 1" if net in drives else ""
                self.lines.append("v%s %s 0 dc %.9g%s\n" % (node, node, level, ac))
                self.driven.add(node)
            nodes.append(node)
        self.lines.append(device.instance("x" + tag + "_" + device.name, nodes))

    def two_port(self, name, device, values, *ports):
        for port in ports:
            self.copy("%s_%s" % (name, port), device, values, (port,))
        for drive in ports:
            for sense in ports:
                current = "i(v%s_%s_%s)" % (name, drive, sense)
                label = "%s_y_%s_%s" % (name, sense, drive)
                self.control.append(echo_complex(label, "-" + current))

    def deck(self, env, title, analyses):
        return (sim.preamble(env, title, top=False)
                + "".join(self.lines)
                + ".control\n"
                + "set num_threads=1\n"
                + analyses
                + "".join(self.control)
                + ".endc\n.end\n")


def echo_complex(label, expression):
    """Control lines that print the real and imaginary parts of a complex vector."""
    return ("let %s = %s\n" % (label, expression)
            + "let %s_re = real(%s)\n" % (label, label)
            + "let %s_im = imag(%s)\n" % (label, label)
            + "echo \"%s_re = $&%s_re\"\n" % (label, label)
            + "echo \"%s_im = $&%s_im\"\n" % (label, label))


def admittance(values, name, sense, drive):
    keys = ["%s_y_%s_%s_re" % (name, sense, drive), "%s_y_%s_%s_im" % (name, sense, drive)]
    real, imaginary = sim.need(values, *keys)
    return complex(real, imaginary)


def small_signal(env, code, devices, values):
    """Two-ports of each device at its operating point, 2.44 GHz."""
    block = Block()
    m1, m2, m3 = devices["m1"], devices["m2"], devices["m3"]
    block.two_port("m1", m1, values, "g1", "d1")
    block.two_port("m2", m2, values, "g2", "s2")
    block.two_port("m3", m3, values, "vcas", "s2", "tank")

    # load and its cascode in series, one port at d1
    for device in (devices["load"], devices["cascode"]):
        block.copy("ld", device, values, ("d1",), internal=("s1",))
    block.control.append(echo_complex("load_y", "-i(vld_d1)"))
    log = sim.run(env, "model_ac_%d" % code,
                  block.deck(env, "model devices at code %d" % code,
                             "ac lin 1 %g %g\n" % (FREQUENCY, FREQUENCY)))
    return sim.figures(log)


def pi_model(values, name, gate_net, drain_net):
    """gm, gds and the three capacitances of a common-source two-port."""
    y11 = admittance(values, name, gate_net, gate_net)
    y12 = admittance(values, name, gate_net, drain_net)
    y21 = admittance(values, name, drain_net, gate_net)
    y22 = admittance(values, name, drain_net, drain_net)
    return {"gm": y21.real, "gds": y22.real, "cgs": (y11 + y12).imag / OMEGA,
            "cgd": -y12.imag / OMEGA, "cdb": (y22 + y12).imag / OMEGA}


def cascode_model(values):
    """M3 with its gate on VCAS: transconductances, gds and the capacitances of each terminal."""
    def y(sense, drive):
        return admittance(values, "m3", sense, drive)
    gm = y("tank", "vcas").real
    gds = y("tank", "tank").real
    cgs = -y("vcas", "s2").imag / OMEGA
    cgd = -y("vcas", "tank").imag / OMEGA
    return {"gm": gm, "gmb": -y("tank", "s2").real - gm - gds, "gds": gds, "cgs": cgs, "cgd": cgd,
            "cgb": y("vcas", "vcas").imag / OMEGA - cgs - cgd,
            "cs": y("s2", "s2").imag / OMEGA - cgs, "cd": y("tank", "tank").imag / OMEGA - cgd}


def noise_and_sweeps(env, code, devices, values):
    """Drain noise of M1, M2 and the load, and the dc sweeps for the third-order coefficients."""
    block = Block()
    analyses = []

    # drain noise: the drain source's current through a unit transresistance
    for name, device, drain in (("m1", devices["m1"], "d1"), ("m2", devices["m2"], "s2")):
        block.copy("n" + name, device, values, (device.nets[1],))
        block.lines.append("h%s nout_%s 0 vn%s_%s 1\n" % (name, name, name, drain))
        gate_net = device.nets[1]
        analyses.append("noise v(nout_%s) vn%s_%s lin 1 %g %g 1\n" % (name, name, gate_net, FREQUENCY, FREQUENCY)
                        + "let noise_%s = onoise_spectrum\n" % name
                        + "echo \"noise_%s = $&noise_%s\"\n" % (name, name)
                        + "destroy all\n")
    for device in (devices["load"], devices["cascode"]):
        block.copy("nld", device, values, ("vbp",), internal=("s1",))
    block.lines.append("hld nout_ld 0 vnld_d1 1\n")
    analyses.append("noise v(nout_ld) vnld_vbp lin 1 %g %g 1\n" % (FREQUENCY, FREQUENCY)
                    + "let noise_load = onoise_spectrum\n"
                    + "echo \"noise_load = $&noise_load\"\n"
                    + "destroy all\n")

    # third-order coefficients: current against the controlling voltage
    sweeps = (("m1", devices["m1"], "g1", "d1", GATE_SPAN),
              ("m2", devices["m2"], "g2", "s2", GATE_SPAN),
              ("m2d", devices["m2"], "s2", "s2", DRAIN_SPAN),
              ("m3", devices["m3"], "tank", "tank", DRAIN_SPAN))
    for name, device, swept, sensed, span in sweeps:
        block.copy("dc" + name, device, values, ())
        centre = voltage(values, device, swept)
        step = 2 * span / (SWEEP_POINTS - 1)
        analyses.append("dc vdc%s_%s %.9g %.9g %.9g\n" % (name, swept, centre - span, centre + span + step / 2, step)
                        + "wrdata sweep_%s.dat -i(vdc%s_%s)\n" % (name, name, sensed)
                        + "destroy all\n")

    deck = block.deck(env, "model noise and sweeps at code %d" % code,
                      "set sqrnoise\nset wr_singlescale\nset numdgt=12\n" + "".join(analyses))
    coefficients = run_sweeps(env, "model_noise_%d" % code, deck,
                              {name: voltage(values, device, swept) for name, device, swept, _, _ in sweeps})
    return coefficients.pop("figures"), coefficients


def run_sweeps(env, name, deck, centres):
    """Run DECK and fit the third-order coefficient of each sweep_NAME.dat about its centre; a
    sweep file of an earlier run is removed first, so that a sweep that fails is never read."""
    for sweep in centres:
        (env["dir"] / ("sweep_%s.dat" % sweep)).unlink(missing_ok=True)
    result = {"figures": sim.figures(sim.run(env, name, deck))}
    for sweep, centre in centres.items():
        result[sweep] = cubic(env["dir"] / ("sweep_%s.dat" % sweep), centre)
    return result


def cubic(path, centre):
    """Third-order coefficient of current against voltage, by a fifth-order fit."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise sim.BenchError("%s: %s" % (path, error))
    if data.ndim != 2 or data.shape[0] < SWEEP_POINTS or not np.all(np.isfinite(data)):
        raise sim.BenchError("%s holds no whole sweep" % path)
    offset = data[:, 0] - centre
    scale = np.max(np.abs(offset))
    fit = np.polynomial.polynomial.polyfit(offset / scale, data[:, 1], 5)
    return fit[3] / scale ** 3


def decoupling(core):
    """Capacitors from VDD to VSS and the damped sections, each a capacitor and resistors in series."""
    elements = [Device("decap", line, {}, "") for line in core
                if line.lower().startswith("x") and "sky130_fd_pr__" in line]
    rails = {"vdd", "vss"}
    touching = {}
    for element in elements:
        for net in element.nets:
            touching.setdefault(net, []).append(element)
    inner = {net for net, users in touching.items() if net not in rails and net not in CORE_PORTS
             and all(("cap_mim" in user.model or "res_" in user.model)
                     and set(user.nets) <= rails | {net} for user in users)}
    chosen = [element for element in elements if ("cap_mim" in element.model or "res_" in element.model)
              and set(element.nets) <= rails | inner and set(element.nets) - {"vss"}]
    if not any("vdd" in element.nets for element in chosen):
        raise sim.BenchError("no decoupling between VDD and VSS in lna_core")
    return chosen


def passive_values(env, elements, supply):
    """Each passive alone, its admittance at 2.44 GHz as a capacitance or a conductance, and the
    supply: package and decoupling."""
    block = Block()
    for index, element in enumerate(supply):
        nodes = ["supply_a" if net == "vdd" else "0" if net == "vss" else "supply_" + net
                 for net in element.nets]
        block.lines.append(element.instance("xsupply%d" % index, nodes))
    block.lines.append("xpackagecopy 0 supply_a package_supply\n")
    # a current drive, because the package inductor shorts a voltage source at dc
    block.lines.append("isupply_a 0 supply_a dc 0 ac 1\n")
    block.control.append(echo_complex("supply", "1 / v(supply_a)"))
    for name, element in elements.items():
        block.lines.append("v%s_a %s_a 0 dc 0 ac 1\n" % (name, name))
        nodes = ["%s_a" % name, "0"] + ["0"] * (len(element.nets) - 2)
        block.lines.append(element.instance("x" + name, nodes))
        block.control.append(echo_complex(name, "-i(v%s_a)" % name))
    block.lines.append("xtankcopy 0 tank_a tank_ind\n")
    block.lines.append("vtank_a tank_a 0 dc 0 ac 1\n")
    block.control.append(echo_complex("tank", "-i(vtank_a)"))
    log = sim.run(env, "model_passives",
                  block.deck(env, "model passives", "ac lin 1 %g %g\n" % (FREQUENCY, FREQUENCY)))
    values = sim.figures(log)
    result = {}
    for name in elements:
        real, imaginary = sim.need(values, name + "_re", name + "_im")
        if name.startswith("r"):
            result[name] = 1 / real
        else:
            result[name] = imaginary / OMEGA
    real, imaginary = sim.need(values, "tank_re", "tank_im")
    impedance = 1 / complex(real, imaginary)
    result["tank_l"] = impedance.imag / OMEGA
    result["tank_r"] = impedance.real
    real, imaginary = sim.need(values, "supply_re", "supply_im")
    result["supply_g"] = real
    result["supply_c"] = imaginary / OMEGA
    return result


# the parameter file's names, which the model looks up; tables hold one value a code of CODES
CONSTANTS = ("temperature", "cin", "cf", "cl", "cc2", "c2", "cc", "ccas", "rb", "rg2", "tank_l", "tank_r",
             "supply_g", "supply_c", "rif", "cif", "gsw", "csw_mix", "csw_if", "asw3")
TABLES = ("gmr", "gm1", "gds1", "cgs1", "cgd1", "cdb1", "gamma1", "a3_m1",
          "gload", "cload", "nload",
          "gm2", "gds2", "cgs2", "cgd2", "cdb2", "gamma2", "a3_m2", "a3_m2d",
          "gm3", "gmb3", "gds3", "cgs3", "cgd3", "cgb3", "cs3", "cd3", "a3_m3")


def write_parameters(path, env, constants, tables):
    source = "the extracted core" if constants["extracted"] else "the schematic of lna_core"
    lines = ["# generated by benches/model.py at %s from %s; make model-params copies it to model/params"
             % (env["corner"], source),
             "# codes %s, HALF low" % " ".join(str(code) for code in CODES)]
    for name in CONSTANTS + tuple(sorted(key for key in constants if key.startswith("cw_"))):
        lines.append("%s %.9e" % (name, constants[name]))
    for name in TABLES:
        for code in CODES:
            lines.append("%s_%02d %.9e" % (name, code, tables[code][name]))
    path.write_text("\n".join(lines) + "\n")


def run_model(env, parameters, code, half):
    binary = env["dir"] / "model.vvp"
    if not binary.exists():
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_BENCH)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise sim.BenchError("iverilog: %s" % result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), "+params=%s" % parameters,
                             "+code=%d" % code, "+half=%d" % half],
                            capture_output=True, text=True)
    values = sim.figures(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise sim.BenchError("model at code %d: %s" % (code, (result.stdout + result.stderr).strip()[-400:]))
    return sim.need(values, "gain_db", "nf_db", "iip3_dbm", "gmr_ratio")


def body(env):
    devices, elements, core = circuit(env)
    constants = passive_values(env, elements, decoupling(core))
    constants["temperature"] = env["temp"] + 273.15
    constants.update(wiring(core))
    constants["extracted"] = any(line.lower().startswith("c") for line in core)

    tables, transistor = {}, {}
    kt4 = 4 * BOLTZMANN * constants["temperature"]
    for code in CODES:
        values = sim.figures(sim.run(env, "model_op_%d" % code, operating_deck(env, code, devices)))
        gain, gmr = sim.need(values, "transistor_gain_db", "gmr")
        transistor[code] = gain

        signal = small_signal(env, code, devices, values)
        first = pi_model(signal, "m1", "g1", "d1")
        second = pi_model(signal, "m2", "g2", "s2")
        third = cascode_model(signal)
        load = complex(*sim.need(signal, "load_y_re", "load_y_im"))

        noise, coefficients = noise_and_sweeps(env, code, devices, values)
        noise1, noise2, noise_load = sim.need(noise, "noise_m1", "noise_m2", "noise_load")
        tables[code] = {
            "gmr": gmr,
            "gm1": first["gm"], "gds1": first["gds"], "cgs1": first["cgs"], "cgd1": first["cgd"],
            "cdb1": first["cdb"], "gamma1": noise1 / (kt4 * first["gm"]),
            "a3_m1": coefficients["m1"],
            "gload": load.real, "cload": load.imag / OMEGA, "nload": noise_load / kt4,
            "gm2": second["gm"], "gds2": second["gds"], "cgs2": second["cgs"], "cgd2": second["cgd"],
            "cdb2": second["cdb"], "gamma2": noise2 / (kt4 * second["gm"]),
            "a3_m2": coefficients["m2"], "a3_m2d": coefficients["m2d"],
            "gm3": third["gm"], "gmb3": third["gmb"], "gds3": third["gds"], "cgs3": third["cgs"],
            "cgd3": third["cgd"], "cgb3": third["cgb"], "cs3": third["cs"], "cd3": third["cd"],
            "a3_m3": coefficients["m3"],
        }
        if code == SWITCH_CODE:
            constants.update(switch_model(env, devices, values))
    parameters = env["dir"] / "model.params"
    write_parameters(parameters, env, constants, tables)

    model = {code: run_model(env, parameters, code, 0)[0] for code in CODES}
    errors = {code: model[code] - transistor[code] for code in CODES}
    worst = max(errors.values(), key=abs)

    held = calibrate.calibrate(env).code
    gain, figure, iip3, ratio = run_model(env, parameters, held, 1)
    sim.report(gain_error_db=worst, iip3_dbm=iip3, gain_db=gain, nf_db=figure, code=held,
               gmr_ratio=ratio)
    for code in CODES:
        sim.report(**{"model_gain_%d_db" % code: model[code],
                      "transistor_gain_%d_db" % code: transistor[code]})


def switch_model(env, devices, values):
    """On-conductance of the held-on switch, its capacitances from each side to ground, and its
    third-order coefficient about Vds = 0."""
    block = Block()
    block.two_port("sw", devices["switch"], values, "mix", "ifi")
    switch = devices["switch"]
    block.copy("dcsw", switch, values, ())
    level = voltage(values, switch, "ifi")
    step = 2 * SWITCH_SPAN / (SWEEP_POINTS - 1)
    analyses = ("ac lin 1 %g %g\n" % (FREQUENCY, FREQUENCY)
                + "".join(block.control)
                + "set wr_singlescale\nset numdgt=12\n"
                + "dc vdcsw_mix %.9g %.9g %.9g\n" % (level - SWITCH_SPAN, level + SWITCH_SPAN + step / 2, step)
                + "wrdata sweep_switch.dat -i(vdcsw_mix)\n")
    block.control = []
    result = run_sweeps(env, "model_switch", block.deck(env, "model switch", analyses), {"switch": level})
    signal = result["figures"]
    y11 = admittance(signal, "sw", "mix", "mix")
    y12 = admittance(signal, "sw", "mix", "ifi")
    y21 = admittance(signal, "sw", "ifi", "mix")
    y22 = admittance(signal, "sw", "ifi", "ifi")
    return {"gsw": -(y12 + y21).real / 2, "csw_mix": (y11 + y12).imag / OMEGA,
            "csw_if": (y22 + y21).imag / OMEGA, "asw3": result["switch"]}


if __name__ == "__main__":
    sim.main(body)
