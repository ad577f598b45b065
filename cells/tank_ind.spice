.subckt tank_ind VDD TANK
* lumped inductor outside the drawn core, series loss for q 10 at 2.44 ghz
.param inductance=2.6n
l2 VDD loss {inductance}
rl2 loss TANK {2*3.14159265*2.44e9*inductance/10}
.ends tank_ind
