.subckt preamp inp inn outp outn vbn fast fast_b vdd vss

* first stage
xin1p mid1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair vth sigma below 1 mv
xin1n mid1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair vth sigma below 1 mv
xload1p vdd mid1p vss sky130_fd_pr__res_high_po w=1.41 l=68 $ 1.41 um wide for matching, gain 5.4
xload1n vdd mid1n vss sky130_fd_pr__res_high_po w=1.41 l=68 $ 1.41 um wide for matching, gain 5.4
xtail1a tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail1b tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail1c tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail1d tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each

* second stage
xin2p outn mid1p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ offset divided by first gain
xin2n outp mid1n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ offset divided by first gain
xload2p vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=68 $ same load, output cm near 1.5 v
xload2n vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=68 $ same load, output cm near 1.5 v
xtail2a tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail2b tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail2c tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each
xtail2d tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, 10 ua each

.ends preamp
