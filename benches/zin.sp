zin review: input impedance and gm1/gds1 at the code where the replica crosses its constant-gm condition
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
vhold_half half 0 0
vhold_calen calen 0 {vdd}
vhold_step step 0 0
vhold_az az 0 0
vhold_strobe strobe 0 0
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfin 50

.include $ROOT/benches/package.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/bowcap.spice

.control
set num_threads=1
op
let supply = v(bench)
set supply = $&supply
set code = 0

* search from B5 down with the feeds on and HALF off, as the logic does
* a bit is kept while I Rgm stays below VGS(2I) - VGS(I), the static form of the comparison
foreach bit 5 4 3 2 1 0
  let trial = $code + 2^$bit
  set trial = $&trial
  foreach index 0 1 2 3 4 5
    let level = floor($trial / 2^$index) - 2 * floor($trial / 2^($index + 1))
    let volts = level * $supply
    alter vhold_b$index dc = $&volts
  end
  alter vhold_step dc = $supply
  op
  let double = v(xtop.xgm.d)
  set double = $&double
  alter vhold_step dc = 0
  op
  let excess = v(xtop.xgm.r) - ($double - v(xtop.xgm.d))
  if excess < 0
    set code = $trial
  end
end

* hold the code with the feeds off and HALF on
foreach index 0 1 2 3 4 5
  let level = floor($code / 2^$index) - 2 * floor($code / 2^($index + 1))
  let volts = level * $supply
  alter vhold_b$index dc = $&volts
end
alter vhold_calen dc = 0
alter vhold_half dc = $supply
op
let gm1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm_gds = gm1 / gds1
let id1 = @m.xtop.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let code = $code
print code gm1 gds1 gm_gds id1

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
