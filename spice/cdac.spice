.subckt cdac top top_lsb bot5 bot6 bot7 bot8 bot9 bott pg5 pg6 pg7 pg8 pg9 pgt ng5 ng6 ng7 ng8 ng9 ngt d0 d1 d2 d3 d4 vrefp vrefn vdd vss

* msb sub-array, 8x8 um units set by the dnl rows (133 fF, 0.058 % sigma)
xm9_0 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_1 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_2 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_3 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_4 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_5 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_6 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_7 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_8 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_9 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_10 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_11 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_12 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_13 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_14 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm9_15 top bot9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_0 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_1 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_2 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_3 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_4 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_5 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_6 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm8_7 top bot8 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm7_0 top bot7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm7_1 top bot7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm7_2 top bot7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm7_3 top bot7 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm6_0 top bot6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm6_1 top bot6 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xm5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* termination unit
xmt top bott sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* lsb sub-array
xl4_0 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_1 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_2 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_3 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_4 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_5 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_6 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_7 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_8 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_9 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_10 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_11 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_12 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_13 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_14 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4_15 top_lsb lsb4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_0 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_1 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_2 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_3 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_4 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_5 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_6 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl3_7 top_lsb lsb3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl2_0 top_lsb lsb2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl2_1 top_lsb lsb2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl2_2 top_lsb lsb2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl2_3 top_lsb lsb2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl1_0 top_lsb lsb1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl1_1 top_lsb lsb1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl0_0 top_lsb lsb0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bridge, capm on x so that its met3 plate couples to neighbours on y
* 8.03 um from the extracted core (cpy 38 ff). Magic gives every mim about 6 ff of top-to-bottom
* wiring beside its area, the bridge too, so the mim takes only what that leaves of cpy/31.
xcb top top_lsb sky130_fd_pr__cap_mim_m3_1 w=8.03 l=8.03

* dummy ring (38) and the fence between the sub-arrays (8), both plates grounded
xdum0 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum1 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum2 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum3 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum4 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum5 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum6 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum7 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum8 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum9 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum10 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum11 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum12 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum13 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum14 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum15 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum16 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum17 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum18 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum19 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum20 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum21 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum22 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum23 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum24 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum25 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum26 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum27 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum28 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum29 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum30 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum31 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum32 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum33 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum34 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum35 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum36 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum37 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum38 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum39 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum40 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum41 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum42 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum43 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum44 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdum45 vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* msb split-gate drivers, 0.5/1 um per unit, sized for 20 ns: fast_codes (17.9 ns half cycles, preamp included) converts exactly at ss_cold
xpd9 bot9 pg9 vrefp vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnd9 bot9 ng9 vrefn vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd8 bot8 pg8 vrefp vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd8 bot8 ng8 vrefn vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd7 bot7 pg7 vrefp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd7 bot7 ng7 vrefn vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd6 bot6 pg6 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd6 bot6 ng6 vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 bot5 pg5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 bot5 ng5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdt bott pgt vrefp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndt bott ngt vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lsb inverters, half the msb strength since y errors reach x divided by 32
xpl4 lsb4 d4 vrefp vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl4 lsb4 d4 vrefn vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl3 lsb3 d3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl3 lsb3 d3 vrefn vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 lsb2 d2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 lsb2 d2 vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 lsb1 d1 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl1 lsb1 d1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl0 lsb0 d0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnl0 lsb0 d0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cdac
