bowcap whole macro: supply and EN ramp, calibration with RF off, then a 2.44 GHz tone
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bowcap.spice
.include benches/package.spice
.include benches/cal_logic.spice

.param ramp=1u
.param release={ramp*1.62/vdd+20n}
.param tone_start={release+50*62.5n}
.param tone_stop={tone_start+20n}
.param tone_amp=5m

* macro first, so that each sample draws the same mismatch as in the other benches
xtop vdd 0 rfin tank mix iref b0 b1 b2 b3 b4 b5 half calen step az strobe cmp bowcap

* supply ramp through the package, bench cells on their own supply
vsup ext 0 pwl(0 0 {ramp} {vdd})
xpkg ext vdd package_supply
vbench bench 0 pwl(0 0 {ramp} {vdd})
iref bench iref 10u
rref bench iref 10meg
xtank vdd tank tank_ind
xmix mix vdd vdd ifi ifq 0 mixer_load

* rf off until after calibration
vrf rfsrc 0 sin(0 {tone_amp} 2.44g {tone_start})
rsrc rfsrc rfin 50

* clock, EN with the supply, rst_n once VDD is past 1.62 V
vclk clkraw 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
xclkbuf clkraw 0 0 bench bench clk sky130_fd_sc_hd__buf_2
ven enraw 0 pwl(0 0 {ramp} {vdd})
xenbuf enraw 0 0 bench bench en sky130_fd_sc_hd__buf_2
vrst rstraw 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xrstbuf rstraw 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
xlogic vdd 0 clk rst_n en cmp b0 b1 b2 b3 b4 b5 half calen step az strobe done cal_logic
vmark mark 0 {tone_start}
vmarkstop markstop 0 {tone_stop}
.tran 1n {tone_stop}

.control
set num_threads=1
save v(done) v(rst_n) v(mix) v(rfin) v(bench) v(mark) v(markstop) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
run
let t_tone = v(mark)[0]
let t_stop = v(markstop)[0]
let level = v(bench)[length(v(bench)) - 1]
let threshold = level / 2
meas tran t_rst when v(rst_n)=$&threshold rise=1
meas tran t_done when v(done)=$&threshold rise=1
if t_done < t_tone
  let t_window = t_stop - 10n
  meas tran mix_pp pp v(mix) from=$&t_window to=$&t_stop
  meas tran in_pp pp v(rfin) from=$&t_window to=$&t_stop
  let gain = 20 * log10(mix_pp / in_pp)
  let first_edge = 10n + ceil((t_rst - 10n) / 62.5n) * 62.5n
  let cycles = floor((t_done - first_edge) / 62.5n + 0.5)
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran level_b$bit find v(b$bit) at=$&t_tone
    if level_b$bit > threshold
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "gain_db = $&gain"
  echo "done_cycles = $&cycles"
  echo "code = $&code"
else
  echo "done did not rise before the tone"
end
.endc
.end
