.subckt tgate a b en en_b vwell vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.1 kohm at 0.9 v and ss_cold with the well at vrefp, 2.5 kohm with it at vdd
* five times the nmos width keeps ron flat from 0.45 to 1.35 v
xp a en_b b vwell sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends tgate
