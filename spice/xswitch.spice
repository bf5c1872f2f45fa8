.subckt xswitch a b en en_b vwell vss
* the nmos carries mid-scale at ss_cold (3.2 kohm at 0.9 v). 4 um fingers of l = 0.35 give more
* per width there than narrower or shorter ones
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* the pmos helps only with x above vcm. one long finger leaks 1 na at ff, 125 c, 1.62 v and
* x = 1.45 v, against 0.3 ua for the tgate unit's five fingers of l = 0.35
xp a en_b b vwell sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xswitch
