.subckt xswitch a b en en_b vwell vss
* the nmos carries mid-scale at ss_cold (3.2 kohm at 0.9 v). 4 um fingers of l = 0.35 give more
* per width there than narrower or shorter ones
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* the pmos is long for its gate area, which takes out most of the nmos's input-dependent charge
* on the top plates when the unit opens (0.43 mv of x_p - x_n at full scale and ff_cold with a
* 2/0.75 um finger, 0.10 mv with this one). at l = 2 it leaks 0.13 na at ff, 125 c and x = 1.45 v
xp a en_b b vwell sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends xswitch
