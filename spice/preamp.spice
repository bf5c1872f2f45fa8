.subckt preamp inp inn outp outn vbn fast fast_b vdd vss

* first stage
* stage 2 takes most of the drop, but stage 1 takes enough that the second pair keeps its headroom
* at ff, 1.62 v and 125 c, where the bias runs high and the second pair's vgs is low
xin1p mid1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair vth sigma below 1 mv
xin1n mid1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair vth sigma below 1 mv
xload1pa mid1p j1p vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10.5 kohm, the fast load; 0.69 um keeps its own capacitance low
xload1pb j1p k1p vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xload1pc k1p l1p vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xload1pd l1p vdd vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xload1na mid1n j1n vss sky130_fd_pr__res_high_po w=0.69 l=21 $ 10.5 kohm, the fast load; 0.69 um keeps its own capacitance low
xload1nb j1n k1n vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xload1nc k1n l1n vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xload1nd l1n vdd vss sky130_fd_pr__res_high_po w=0.69 l=14.5 $ normal mode adds three; 14.5 um holds the time constant with the drawn wiring on mid1
xshort1p j1p fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm at ss, small drain on j
xshort1n j1n fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm at ss, small drain on j
xtail1a tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ 10 ua from the 3 ua bias leg; the one unit of the normal mode
xtail1b tail1 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only
xtail1c tail1 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only
xtail1d tail1 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only

* second stage
xin2p outn mid1p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate and miller load on mid1; offset divided by first gain
xin2n outp mid1n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate and miller load on mid1; offset divided by first gain
xload2pa outp j2p vss sky130_fd_pr__res_high_po w=0.35 l=28.5 $ 29.5 kohm, the fast load; narrowest width, least capacitance
xload2pb j2p k2p vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xload2pc k2p l2p vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xload2pd l2p vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xload2na outn j2n vss sky130_fd_pr__res_high_po w=0.35 l=28.5 $ 29.5 kohm, the fast load; narrowest width, least capacitance
xload2nb j2n k2n vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xload2nc k2n l2n vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xload2nd l2n vdd vss sky130_fd_pr__res_high_po w=0.35 l=22.4 $ normal mode adds three; 22.4 um holds the time constant with the converter's output lines on out
xshort2p j2p fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first stage
xshort2n j2n fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first stage
xtail2a tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ 10 ua from the 3 ua bias leg; the one unit of the normal mode
xtail2b tail2 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only
xtail2c tail2 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only
xtail2d tail2 vbnf vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ fast mode only

* tail gates of the fast units
xpass vbnf fast vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt passes vbn at 1.62 v and -40 c
xoff vbnf fast_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the fast units off

.ends preamp
