* low-vt transmission gate, one unit per 4 dac units
.subckt tgate a b en en_b vwell vss
* 2/0.15 lvt: 2.1 kohm at 0.9 V with the pmos, ss_cold
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wp/wn of 5 flattens ron over 0.45 to 1.35 V; well at vrefp keeps body effect small
xp a en_b b vwell sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tgate
