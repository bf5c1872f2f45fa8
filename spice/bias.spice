.subckt bias vdd vss vrefp vrefn vbn vcm pd

* pmos mirror, 1 ua a unit
xm3a nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 v headroom
xm3b nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 v headroom
xm4a pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 v headroom
xm4b pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for 1.62 v headroom

* beta multiplier core
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for matching
xm2a pg nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4
xm2b pg nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4
xm2c pg nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4
xm2d pg nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4
* 140 um in four stripes joined at alternate ends, so that the resistor fits below the decoupling
xrs1 ns r1 vss sky130_fd_pr__res_high_po_1p41 l=35 $ 2 ua a branch at tt
xrs2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=35 $ 2 ua a branch at tt
xrs3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=35 $ 2 ua a branch at tt
xrs4 r3 vss vss sky130_fd_pr__res_high_po_1p41 l=35 $ 2 ua a branch at tt

* vbn output, three units
xm5a vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 ua leg
xm5b vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 ua leg
xm5c vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 ua leg
* three 1 um units against eleven in a tail unit, drawn as three gates on one diffusion
xrefa vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.15 pd=2.58 ps=1.29
xrefb vss vbn vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.15 as=0.15 pd=1.29 ps=1.29
xrefc vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.15 as=0.29 pd=1.29 ps=2.58

* start-up
xpu1 pu1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.25 ua
xpu2 pu2 vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.25 ua
xpu3 pu3 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.25 ua
xpu4 st vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 0.25 ua
xsense st nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up
* the source reaches nb through xenable, so that the running core holds this device at about -0.7 v gate-source
xstart pg st kick vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable kick pd_b nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the start-up branch in power-down

* power-down
* st stays high while the core is off, so the start-up fires as soon as pd falls
xinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xoffpg pg pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to vdd
xoffnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core gate to vss
xoffvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails off

* vcm divider, 2 ua from the references
xrp1 vrefp np1 vss sky130_fd_pr__res_high_po_0p35 l=62
xrp2 np1 np2 vss sky130_fd_pr__res_high_po_0p35 l=62
xrp3 np2 np3 vss sky130_fd_pr__res_high_po_0p35 l=62
xrp4 np3 vcm vss sky130_fd_pr__res_high_po_0p35 l=62
xrn4 vcm nn3 vss sky130_fd_pr__res_high_po_0p35 l=62
xrn3 nn3 nn2 vss sky130_fd_pr__res_high_po_0p35 l=62
xrn2 nn2 nn1 vss sky130_fd_pr__res_high_po_0p35 l=62
xrn1 nn1 vrefn vss sky130_fd_pr__res_high_po_0p35 l=62

* vcm decoupling, 8 pf
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends bias
