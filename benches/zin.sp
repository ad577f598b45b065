zin review: input impedance and gm1/gds1 at the code that holds gm1 on target
* gm1 target is 66 mS at tt scaled by a res_high_po probe, as the calibration holds gm1 Rgm
xtop vdd 0 rfin tank mix iref b0 b1 b2 b3 b4 b5 half calen step az strobe cmp bowcap
vsup ext 0 {vdd}
xpkg ext vdd package_supply
vbench bench 0 {vdd}
iref bench iref 10u
rref bench iref 10meg
xtank vdd tank tank_ind
xmix mix vdd vdd ifi ifq 0 mixer_load
vhold_b0 b0 0 0
vhold_b1 b1 0 0
vhold_b2 b2 0 0
vhold_b3 b3 0 0
vhold_b4 b4 0 0
vhold_b5 b5 0 0
vhold_half half 0 {vdd}
vhold_calen calen 0 0
vhold_step step 0 0
vhold_az az 0 0
vhold_strobe strobe 0 0
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfin 50

* resistance probe, 2051 ohm at tt
xprobe probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.7
iprobe 0 probe 1m

.include $ROOT/benches/package.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bowcap.spice

.control
set num_threads=1
op
let target = 0.066 * 2051.3 / (v(probe) / 1m)
let supply = v(bench)
set target = $&target
set supply = $&supply
set code = 0

* binary search on the held code, from B5 down
foreach bit 5 4 3 2 1 0
  let trial = $code + 2^$bit
  set trial = $&trial
  foreach index 0 1 2 3 4 5
    let level = floor($trial / 2^$index) - 2 * floor($trial / 2^($index + 1))
    let volts = level * $supply
    alter vhold_b$index dc = $&volts
  end
  op
  let gm1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
  if gm1 < $target
    set code = $trial
  end
end

foreach index 0 1 2 3 4 5
  let level = floor($code / 2^$index) - 2 * floor($code / 2^($index + 1))
  let volts = level * $supply
  alter vhold_b$index dc = $&volts
end
op
let gm1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm_gds = gm1 / gds1
let code = $code
print code gm1 gm_gds

ac lin 1 2.40e9 2.40e9
let zin = 50 * v(rfin) / (1 - v(rfin))
let zin_re_2g40 = real(zin)
let zin_im_2g40 = imag(zin)
print zin_re_2g40 zin_im_2g40

ac lin 1 2.48e9 2.48e9
let zin = 50 * v(rfin) / (1 - v(rfin))
let zin_re_2g48 = real(zin)
let zin_im_2g48 = imag(zin)
print zin_re_2g48 zin_im_2g48
.endc
.end
