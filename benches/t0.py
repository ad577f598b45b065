import math
import re
from pathlib import Path

from benches import sim
from benches.cal import T0, T0_OVER_TYPICAL

DAC_UNIT = 3.05e-6
IDAC_LOW = 50e-6
IDAC_HIGH = 260e-6
TRIALS = 12
CYCLE = 62.5e-9

NETLIST = """
vext vext 0 {vdd}
xpackage vext vdd package_supply
xdecap vdd decap sky130_fd_pr__cap_mim_m3_1 w=142 l=142 $ 40 pf
xdamp decap 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* reference and dac stand-in
iiref vext iref 10u
rref vext iref 10Meg
iidac vext idac {idac}
xbias vdd 0 iref idac vbu vbuc vbp vbpc vcas vaz bias

* controls through kit cells
vcal calin 0 {vdd}
xcal calin 0 0 vdd vdd calen sky130_fd_sc_hd__buf_2
xcaln calen 0 0 vdd vdd calenn sky130_fd_sc_hd__inv_2
vstep stepin 0 pwl(0 0 {t1} 0 {t1r} {vdd} {t3} {vdd} {t3r} 0)
xstep stepin 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
xstepn step 0 0 vdd vdd stepn sky130_fd_sc_hd__inv_2
vaz azin 0 pwl(0 0 {t1} 0 {t1r} {vdd} {t2} {vdd} {t2r} 0)
xaz azin 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xazn az 0 0 vdd vdd azn sky130_fd_sc_hd__inv_2
vstrobe strobein 0 pwl(0 0 {t4} 0 {t4r} {vdd} {t5} {vdd} {t5r} 0)
xstrobe strobein 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 vbp vbpc vaz calen calenn step stepn az azn inp inn gm_cal
xcomparator vdd 0 strobe inp inn out strongarm
"""

CONTROL = """
.control
set num_threads=1
save v(out) v(xdut.r)

* bisection on the dac current, one bit sequence a trial
set low = {low}
set high = {high}
let trial = 0
while trial < {trials}
  let mid = sqrt($low * $high)
  alter iidac dc = $&mid
  tran 0.1n {stop}
  if v(out)[length(v(out)) - 1] > {threshold}
    set high = $&mid
  else
    set low = $&mid
  end
  let trial = trial + 1
end
echo bounds = $low $high

* crossing, step low, rgm from its own voltage and current
let idac = sqrt($low * $high)
set idac = $&idac
alter iidac dc = $idac
op
let gm = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm]
let irgm = {resistor_current}
let rgm_ohm = v(xdut.r) / irgm
let t0 = gm * rgm_ohm
let idac_ua = 1e6 * $idac
let feed_ua = 1e6 * irgm
let gm_ms = 1000 * gm
print idac_ua feed_ua gm_ms rgm_ohm t0

* gm against current either side of the crossing
let upper = 1.02 * $idac
alter iidac dc = $&upper
op
let gm_upper = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm]
set gm_upper = $&gm_upper
let lower = $idac / 1.02
alter iidac dc = $&lower
op
let slope = ln($gm_upper / @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm]) / ln(1.02 * 1.02)
print slope
.endc
.end
"""

SWITCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)


def deck(env, nominal):
    vdd = env["vdd"]
    times = dict(t1=CYCLE, t2=2 * CYCLE, t3=3 * CYCLE, t4=4 * CYCLE, t5=4.5 * CYCLE)
    for name in list(times):
        times[name + "r"] = times[name] + 0.1e-9
    text = sim.preamble(env, "gm_cal crossing", top=False)
    if nominal:
        text += ".param MC_MM_SWITCH=0\n"
    text += NETLIST.format(vdd=vdd, idac=math.sqrt(IDAC_LOW * IDAC_HIGH), **times)
    currents = " + ".join("@r.xdut.xrgm%d.rbody[i]" % n for n in range(1, 9))
    text += CONTROL.format(low=IDAC_LOW, high=IDAC_HIGH, trials=TRIALS,
                           stop=5 * CYCLE, threshold=vdd / 2,
                           resistor_current=currents)
    return text


def crossing(env, name, nominal):
    log = sim.run(env, name, deck(env, nominal))
    bounds = re.search(r"^bounds = (\S+) (\S+)", log, re.MULTILINE)
    if not bounds:
        raise sim.BenchError("%s: no search bounds in the log" % name)
    low, high = float(bounds.group(1)), float(bounds.group(2))
    if low <= IDAC_LOW * 1.0001 or high >= IDAC_HIGH * 0.9999:
        raise sim.BenchError("%s: no crossing between %g and %g A" % (name, IDAC_LOW, IDAC_HIGH))
    values = sim.figures(log)
    return dict(zip(("idac_ua", "feed_ua", "gm_ms", "rgm_ohm", "t0", "slope"),
                    sim.need(values, "idac_ua", "feed_ua", "gm_ms", "rgm_ohm", "t0", "slope")))


def body(env):
    mismatch = bool(SWITCH.search(Path(env["header"]).read_text()))
    sample = crossing(env, "t0", nominal=False)
    nominal = crossing(env, "t0_nominal", nominal=True) if mismatch else sample

    # half a dac unit in gm at the crossing, the most that HALF leaves
    quantization = 100 * 0.5 * DAC_UNIT / (1e-6 * sample["idac_ua"]) * sample["slope"]
    drift = 100 * (nominal["t0"] / T0 - 1)
    share = 100 * (sample["t0"] / nominal["t0"] - 1)

    # T0 against what its definition gives from this corner's crossing; the row reads it at tt only
    constant_error = 100 * (T0 / (T0_OVER_TYPICAL * nominal["t0"]) - 1)

    sim.report(t0=sample["t0"], t0_nominal=nominal["t0"], idac_ua=sample["idac_ua"],
               feed_ua=sample["feed_ua"], gm_ms=sample["gm_ms"], rgm_ohm=sample["rgm_ohm"],
               quantization_pct=quantization, drift_pct=drift, mismatch_pct=share,
               error_pct=quantization + abs(drift) + abs(share), constant_error_pct=constant_error)


if __name__ == "__main__":
    sim.main(body)
