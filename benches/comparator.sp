strongarm offset and decision time
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/package.spice

* supply through the package, with a damped decap standing in for the core's
vext ext 0 {vdd}
xpackage ext vdd package_supply
xdecap vdd decap sky130_fd_pr__cap_mim_m3_1 w=142 l=142 $ 40 pf
xdamp decap 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* common mode from the real vaz
iiref ext iref 10u
iidac ext idac 100u
xbias vdd 0 iref idac vbu vbuc vbp vbpc vcas vaz bias

* strobe through a kit buffer, every 62.5 ns
* gm_cal resets the comparator inputs between strobes, so a shorter period here would add the last decision's kickback to the offset.
vstrobe strobe 0 pulse(0 {vdd} 15n 0.2n 0.2n 5n 62.5n)
xstrobe strobe 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* inputs through the preamp's output impedance
vdp sp vaz dc 0
vdn vaz sn dc 0
vtp tp sp pwl(0 0 20n 0 20.1n -5m 82.5n -5m 82.6n 0.5m 145n 0.5m 145.1n 5m 207.5n 5m 207.6n -0.5m)
vtn sn tn pwl(0 0 20n 0 20.1n -5m 82.5n -5m 82.6n 0.5m 145n 0.5m 145.1n 5m 207.5n 5m 207.6n -0.5m)
xrp tp inp 0 sky130_fd_pr__res_high_po w=0.69 l=16
xrn tn inn 0 sky130_fd_pr__res_high_po w=0.69 l=16
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xdut vdd 0 clk inp inn out strongarm

.control
set num_threads=1
save v(out) v(clk) v(vdd) v(vaz)

* bisection on the input difference, one strobe a trial
set low = -0.03
set high = 0.03
let trial = 0
while trial < 18
  let mid = ($low + $high) / 2
  let half = mid / 2
  alter vdp dc = $&half
  alter vdn dc = $&half
  tran 0.02n 25n
  if v(out)[length(v(out)) - 1] > 0.5 * v(vdd)[0]
    set high = $&mid
  else
    set low = $&mid
  end
  let trial = trial + 1
end
let offset = ($low + $high) / 2
if abs(offset) > 0.029
  echo offset search stopped at its bound
  quit 1
end
set offset = $&offset

* decision time 1 mv past the offset, rising then falling
let half = $offset / 2
alter vdp dc = $&half
alter vdn dc = $&half
tran 0.01n 275n
let vhalf = 0.5 * v(vdd)[0]
meas tran rise_s trig v(clk) val=$&vhalf td=135n rise=1 targ v(out) val=$&vhalf td=135n rise=1
meas tran fall_s trig v(clk) val=$&vhalf td=260n rise=1 targ v(out) val=$&vhalf td=260n fall=1
meas tran out_low find v(out) at=135n
meas tran out_high find v(out) at=260n
if out_low > vhalf or out_high < vhalf or rise_s > 15n or fall_s > 15n
  echo decision test failed
  quit 1
end

let offset_mv = 1000 * $offset
let decision_ns = 1e9 * max(rise_s, fall_s)
let vaz_v = v(vaz)[0]
print offset_mv decision_ns vaz_v
.endc
.end
