lna_core alone: voltage gain from RFIN to MIX at 2.44 GHz, bias pins fed from bench replicas
.include cells/tank_ind.spice
.include cells/mixer_load.spice

.param unit_current=127u

xcore vdd 0 rfin tank mix vbp vbpc vcas lna_core
vsup vdd 0 {vdd}
xtank vdd tank tank_ind
xmix mix vdd vdd ifi ifq 0 mixer_load

* load gate: one load unit and its cascode as a diode, at the unit current that the calibration holds at tt (about 127 uA)
xps xp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpc vbp vbpc xp vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
ibp vbp 0 {unit_current}

* load cascode gate: a sixteenth unit into a divider, as in the bias block
xqs vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrqa vq vbpc 0 sky130_fd_pr__res_high_po w=0.35 l=50.4
xrqb vbpc 0 0 sky130_fd_pr__res_high_po w=0.35 l=19.6

* stage-two cascode gate: the replica of M3 on 40 kohm, as in the bias block
xcd vcas vcas nr3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcas nr3 0 0 sky130_fd_pr__res_high_po w=0.35 l=43
icas vdd vcas 10u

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
