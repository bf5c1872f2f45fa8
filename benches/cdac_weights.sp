cdac bit weights, bridge and top-plate parasitics on one side's split array

* lone reference mim, the size of xcb in the cdac
.param bridge_w=8.03 bridge_l=8.03
.csparam bridge_w={bridge_w}
.csparam bridge_l={bridge_l}
.param vcm=0.9 first=100n slot=100n half=50n
.param xstep=0.1 xon={first+6*slot}
.csparam xstep={xstep}

* copy a: x held at vcm, y floating, every bit stepped alone
* copy b: y held and stepped, then each lsb bit with y held
* copy b: x stepped in slot 6 with every other node held, for the total capacitance on x

* supplies and references, copy a
vsup_a vdd_src_a 0 {vdd}
rsup_a vdd_src_a vdd_a 1
vrefp_a refp_src_a 0 {vrefp}
rrefp_a refp_src_a vrefp_a 10
vrefn_a refn_src_a 0 {vrefn}
rrefn_a refn_src_a vrefn_a 10

* supplies and references, copy b
vsup_b vdd_src_b 0 {vdd}
rsup_b vdd_src_b vdd_b 1
vrefp_b refp_src_b 0 {vrefp}
rrefp_b refp_src_b vrefp_b 10
vrefn_b refn_src_b 0 {vrefn}
rrefn_b refn_src_b vrefn_b 10

* top plates held at vcm
vx_a x_src_a 0 {vcm}
rx_a x_src_a x_a 10
vx_b x_src_b 0 pwl(0 {vcm} {xon} {vcm} {xon+1n} {vcm+xstep} {xon+half} {vcm+xstep} {xon+half+1n} {vcm})
rx_b x_src_b x_b 10

* y reset as in a conversion, opened before the first step
vst_a st_src_a 0 pwl(0 {vdd} 40n {vdd} 41n 0)
rst_a st_src_a st_a 50
xy_a y_a st_a vrefn_a 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy b y held and stepped in slot 0, its reset switch off as a load
vy_b y_src_b 0 pwl(0 {vrefn} {first} {vrefn} {first+1n} {vrefp} {first+half} {vrefp} {first+half+1n} {vrefn})
ry_b y_src_b y_b 10
rst_b st_b 0 50
xy_b y_b st_b vrefn_b 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lone bridge-sized mim, stepped in slot 0
vref_hold ref_src_hold 0 {vcm}
rref_hold ref_src_hold ref_hold 10
vref_step ref_src_step 0 pwl(0 {vrefn} {first} {vrefn} {first+1n} {vrefp} {first+half} {vrefp} {first+half+1n} {vrefn})
rref_step ref_src_step ref_step 10
xref ref_hold ref_step sky130_fd_pr__cap_mim_m3_1 w={bridge_w} l={bridge_l}

* msb and termination gates of copy a, one slot each from bit 9 down to the termination
* nmos off before the pmos turns on, and back
.param on9={first} on8={first+slot} on7={first+2*slot} on6={first+3*slot} on5={first+4*slot} ont={first+5*slot}
vng9 ng9_src 0 pwl(0 {vdd} {on9} {vdd} {on9+1n} 0 {on9+half+2n} 0 {on9+half+3n} {vdd})
vpg9 pg9_src 0 pwl(0 {vdd} {on9+2n} {vdd} {on9+3n} 0 {on9+half} 0 {on9+half+1n} {vdd})
vng8 ng8_src 0 pwl(0 {vdd} {on8} {vdd} {on8+1n} 0 {on8+half+2n} 0 {on8+half+3n} {vdd})
vpg8 pg8_src 0 pwl(0 {vdd} {on8+2n} {vdd} {on8+3n} 0 {on8+half} 0 {on8+half+1n} {vdd})
vng7 ng7_src 0 pwl(0 {vdd} {on7} {vdd} {on7+1n} 0 {on7+half+2n} 0 {on7+half+3n} {vdd})
vpg7 pg7_src 0 pwl(0 {vdd} {on7+2n} {vdd} {on7+3n} 0 {on7+half} 0 {on7+half+1n} {vdd})
vng6 ng6_src 0 pwl(0 {vdd} {on6} {vdd} {on6+1n} 0 {on6+half+2n} 0 {on6+half+3n} {vdd})
vpg6 pg6_src 0 pwl(0 {vdd} {on6+2n} {vdd} {on6+3n} 0 {on6+half} 0 {on6+half+1n} {vdd})
vng5 ng5_src 0 pwl(0 {vdd} {on5} {vdd} {on5+1n} 0 {on5+half+2n} 0 {on5+half+3n} {vdd})
vpg5 pg5_src 0 pwl(0 {vdd} {on5+2n} {vdd} {on5+3n} 0 {on5+half} 0 {on5+half+1n} {vdd})
vngt ngt_src 0 pwl(0 {vdd} {ont} {vdd} {ont+1n} 0 {ont+half+2n} 0 {ont+half+3n} {vdd})
vpgt pgt_src 0 pwl(0 {vdd} {ont+2n} {vdd} {ont+3n} 0 {ont+half} 0 {ont+half+1n} {vdd})
rng9 ng9_src ng9 50
rpg9 pg9_src pg9 50
rng8 ng8_src ng8 50
rpg8 pg8_src pg8 50
rng7 ng7_src ng7 50
rpg7 pg7_src pg7 50
rng6 ng6_src ng6 50
rpg6 pg6_src pg6 50
rng5 ng5_src ng5 50
rpg5 pg5_src pg5 50
rngt ngt_src ngt 50
rpgt pgt_src pgt 50

* lsb inputs of copy a, after the termination
.param on4={first+6*slot} on3={first+7*slot} on2={first+8*slot} on1={first+9*slot} on0={first+10*slot}
vd4_a d4_src_a 0 pwl(0 {vdd} {on4} {vdd} {on4+1n} 0 {on4+half} 0 {on4+half+1n} {vdd})
vd3_a d3_src_a 0 pwl(0 {vdd} {on3} {vdd} {on3+1n} 0 {on3+half} 0 {on3+half+1n} {vdd})
vd2_a d2_src_a 0 pwl(0 {vdd} {on2} {vdd} {on2+1n} 0 {on2+half} 0 {on2+half+1n} {vdd})
vd1_a d1_src_a 0 pwl(0 {vdd} {on1} {vdd} {on1+1n} 0 {on1+half} 0 {on1+half+1n} {vdd})
vd0_a d0_src_a 0 pwl(0 {vdd} {on0} {vdd} {on0+1n} 0 {on0+half} 0 {on0+half+1n} {vdd})
rd4_a d4_src_a d4_a 50
rd3_a d3_src_a d3_a 50
rd2_a d2_src_a d2_a 50
rd1_a d1_src_a d1_a 50
rd0_a d0_src_a d0_a 50

* lsb inputs of copy b, slots 1 to 5
.param yon4={first+slot} yon3={first+2*slot} yon2={first+3*slot} yon1={first+4*slot} yon0={first+5*slot}
vd4_b d4_src_b 0 pwl(0 {vdd} {yon4} {vdd} {yon4+1n} 0 {yon4+half} 0 {yon4+half+1n} {vdd})
vd3_b d3_src_b 0 pwl(0 {vdd} {yon3} {vdd} {yon3+1n} 0 {yon3+half} 0 {yon3+half+1n} {vdd})
vd2_b d2_src_b 0 pwl(0 {vdd} {yon2} {vdd} {yon2+1n} 0 {yon2+half} 0 {yon2+half+1n} {vdd})
vd1_b d1_src_b 0 pwl(0 {vdd} {yon1} {vdd} {yon1+1n} 0 {yon1+half} 0 {yon1+half+1n} {vdd})
vd0_b d0_src_b 0 pwl(0 {vdd} {yon0} {vdd} {yon0+1n} 0 {yon0+half} 0 {yon0+half+1n} {vdd})
rd4_b d4_src_b d4_b 50
rd3_b d3_src_b d3_b 50
rd2_b d2_src_b d2_b 50
rd1_b d1_src_b d1_b 50
rd0_b d0_src_b d0_b 50

* msb gates of copy b held in the zero state
rhold_b hold_b vdd_b 50

xcdac_a x_a y_a bot5_a bot6_a bot7_a bot8_a bot9_a bott_a
+ pg5 pg6 pg7 pg8 pg9 pgt ng5 ng6 ng7 ng8 ng9 ngt
+ d0_a d1_a d2_a d3_a d4_a vrefp_a vrefn_a vdd_a 0 cdac
xcdac_b x_b y_b bot5_b bot6_b bot7_b bot8_b bot9_b bott_b
+ hold_b hold_b hold_b hold_b hold_b hold_b hold_b hold_b hold_b hold_b hold_b hold_b
+ d0_b d1_b d2_b d3_b d4_b vrefp_b vrefn_b vdd_b 0 cdac

.control
set num_threads=1
save i(vx_a) i(vx_b) i(vy_b) i(vref_hold) v(y_a) v(vrefp_a) v(vrefn_a)
* ngspice restarts integration with backward euler at every source breakpoint, where integ
* no longer sums to the charge; a 10 ps step keeps that error near 1e-5 of a bit
tran 0.01n 1.2u
let slot = 100n
let half = 50n
let start = 100n - 2n

* up step minus down step over two, so that leakage into the floating y cancels
set names = ( b9 b8 b7 b6 b5 bt b4 b3 b2 b1 b0 )
let index = 0
foreach name $names
  let up0 = start + index*slot
  let up1 = up0 + half
  let down1 = up1 + half
  meas tran up_$name integ i(vx_a) from=$&up0 to=$&up1
  meas tran down_$name integ i(vx_a) from=$&up1 to=$&down1
  let q_$name = (up_$name - down_$name)/2
  let index = index + 1
end

set names = ( l4 l3 l2 l1 l0 )
let index = 1
foreach name $names
  let up0 = start + index*slot
  let up1 = up0 + half
  let down1 = up1 + half
  meas tran up_y$name integ i(vy_b) from=$&up0 to=$&up1
  meas tran down_y$name integ i(vy_b) from=$&up1 to=$&down1
  let q_y$name = (up_y$name - down_y$name)/2
  let index = index + 1
end

let up1 = start + half
let down1 = start + slot
meas tran up_ybridge integ i(vx_b) from=$&start to=$&up1
meas tran down_ybridge integ i(vx_b) from=$&up1 to=$&down1
let q_ybridge = (up_ybridge - down_ybridge)/2
meas tran up_ytotal integ i(vy_b) from=$&start to=$&up1
meas tran down_ytotal integ i(vy_b) from=$&up1 to=$&down1
let q_ytotal = (down_ytotal - up_ytotal)/2
meas tran up_reference integ i(vref_hold) from=$&start to=$&up1
meas tran down_reference integ i(vref_hold) from=$&up1 to=$&down1
let q_reference = (up_reference - down_reference)/2

let xon = start + 6*slot
let xoff = xon + half
let xend = xoff + half
meas tran up_xtotal integ i(vx_b) from=$&xon to=$&xoff
meas tran down_xtotal integ i(vx_b) from=$&xoff to=$&xend

* reference step as the plates see it, and the floating y range
meas tran vrefp_settled find v(vrefp_a) at=90n
meas tran vrefn_settled find v(vrefn_a) at=90n
let dv = vrefp_settled - vrefn_settled
* x step scaled to dv like the other charges
let q_xtotal = (down_xtotal - up_xtotal)/2*dv/xstep
meas tran y_low min v(y_a) from=90n to=1.2u
meas tran y_high max v(y_a) from=90n to=1.2u

set numdgt=10
echo "* charges in C for a reference step of dv (V), reference mim size in um" > cdac_weights.txt
print dv >> cdac_weights.txt
print bridge_w >> cdac_weights.txt
print bridge_l >> cdac_weights.txt
foreach name b9 b8 b7 b6 b5 bt b4 b3 b2 b1 b0 yl4 yl3 yl2 yl1 yl0 ybridge ytotal reference xtotal
  print q_$name >> cdac_weights.txt
end
.endc

.end
