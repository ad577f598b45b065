lna_core alone: voltage gain from RFIN to MIX at 2.44 GHz, bias pins fed from bench replicas
.include cells/tank_ind.spice
.include cells/mixer_load.spice

.param unit_current=117u

xcore vdd 0 rfin tank mix vbp vbpc vcas lna_core
vsup vdd 0 {vdd}
xtank vdd tank tank_ind
xmix mix vdd vdd ifi ifq 0 mixer_load

* load gate: one load unit and its cascode as a diode, at the typical calibrated unit current
xps xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpc vbp vbpc xp vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
ibp vbp 0 {unit_current}

* load cascode gate: a quarter unit through 8.5 kohm
xqs vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrq vq vbpc 0 sky130_fd_pr__res_high_po w=0.35 l=9
ibpc vbpc 0 {unit_current/4}

* stage-two cascode gate: the 1:100 replica of M3 on 10 kohm
xcd vcas vcas nr3 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xrcas nr3 0 0 sky130_fd_pr__res_high_po w=0.35 l=11
icas vdd vcas 40u

* 50 ohm source
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc rfin 50

.control
set num_threads=1
save v(rfin) v(mix)
ac lin 1 2.44e9 2.44e9
let gain = vdb(mix) - vdb(rfin)
echo "gain_db = $&gain"
.endc
.end
