bowcap start-up: supply ramp from all nodes at zero, reset code held
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/bowcap.spice
.include benches/package.spice

.param ramp=200n
.param stop={ramp+3u}

* macro first, so that each sample draws the same mismatch as in the other benches
xtop vdd 0 rfin tank mix iref b0 b1 b2 b3 b4 b5 half calen step az strobe cmp bowcap

vsup ext 0 pwl(0 0 {ramp} {vdd})
xpkg ext vdd package_supply
vbench bench 0 pwl(0 0 {ramp} {vdd})
iref bench iref 10u
rref bench iref 10meg
xtank vdd tank tank_ind
xmix mix vdd vdd ifi ifq 0 mixer_load
rsrc rfin 0 50

* the logic's reset state: midscale code, half, feeds and strobe off
vb5 b5 bench 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
vcalen calen 0 0
vstep step 0 0
vaz az 0 0
vstrobe strobe 0 0
vmark mark 0 {ramp}
vmarkstop markstop 0 {stop}
.tran 1n {stop} uic

.control
set num_threads=1
save v(mark) v(markstop) xtop.vbp xtop.vbpc xtop.vcas xtop.vbu xtop.vbuc xtop.vaz xtop.idac xtop.xcore.d1 xtop.xcore.g1 xtop.xcore.s2
run
let t_ramp = v(mark)[0]
let t_stop = v(markstop)[0]
let settle = 0
foreach node xtop.vbp xtop.vbpc xtop.vcas xtop.vbu xtop.vbuc xtop.vaz xtop.idac xtop.xcore.d1 xtop.xcore.g1 xtop.xcore.s2
  let final = v($node)[length(v($node)) - 1]
  let high = final + 0.01 * abs(final)
  let low = final - 0.01 * abs(final)
  let last = t_ramp
* a failed measure keeps its old value, so each starts at the window's end and a failure reads as unsettled
  let cross_low = t_stop
  let cross_high = t_stop
  let peak = 2 * abs(high) + 1
  meas tran cross_low when v($node)=$&low cross=last
  if cross_low > last
    let last = cross_low
  end
  meas tran peak max v($node) from=$&cross_low to=$&t_stop
  if peak > high
    meas tran cross_high when v($node)=$&high cross=last
    if cross_high > last
      let last = cross_high
    end
  end
  let node_settle = (last - t_ramp) * 1e9
  echo "$node settles $&node_settle ns after the ramp"
  if node_settle > settle
    let settle = node_settle
  end
end
echo "settle_ns = $&settle"
.endc
.end
