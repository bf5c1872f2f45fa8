comparator offset by bisection of a dc input
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* blocks that the configuration does not list as cells come from their schematics; signoff drops
* these copies of the listed ones and supplies its own netlists
.include spice/bias.spice
.include spice/preamp.spice
.include spice/strongarm.spice

* differential dc input, set by the search between -31 mV and +31 mV
.param level=0 span=31m period=71.4n

* supply and bias
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
xbias vdd 0 vrefp vrefn vbn vcm_bias pd bias

* mode pins as at the top level, normal mode
vpd_src pd_src 0 0
rpd pd_src pd 50
vfast_src fast_src 0 0
rfast fast_src fast_pin 50
xfastbuf fast_pin 0 0 vdd vdd fast sky130_fd_sc_hd__buf_1
xfastinv fast_pin 0 0 vdd vdd fast_b sky130_fd_sc_hd__inv_1

* dac-like source, 143 ohm on the top plate as in comp_delay
vinp inp_src 0 {0.9+level/2}
vinn inn_src 0 {0.9-level/2}
rinp inp_src inp 143
rinn inn_src inn 143
* dac top plate: one mim of the area of 33 units (32 sampling units and the bridge path), so that
* it follows the cap corner, and 90 ff of switch junctions and wiring, 4.5 pf a side at tt and
* 5.1 pf at ss
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
cwinp inp 0 90f
cwinn inn 0 90f

* latch clock at 14 MHz
vclk clk_src 0 pulse(0 {vdd} 35.2n 1n 1n 34.7n {period})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

xpre inp inn prep pren vbn fast fast_b vdd 0 preamp
xlatch prep pren clk outp outn vdd 0 strongarm
xoutbuf outp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_1

* the latch resolves in far less than the default step, so a loose tolerance lets it decide by truncation error
.option reltol=1e-4

.control
save v(outp) v(vdd_src)

* the decision of the third latch clock edge, high when inp is above inn; the search state is kept
* in shell variables, because every transient opens a plot of its own
set decide_at = 208n
set low = -31m
set high = 31m
set found = 1

* ends of the range first, so that a comparator that never flips gives no figure
alterparam level = -31m
reset
tran 1n $decide_at
meas tran decision find v(outp) at=$decide_at
if decision > 0.5*v(vdd_src)[0]
  set found = 0
end
alterparam level = 31m
reset
tran 1n $decide_at
meas tran decision find v(outp) at=$decide_at
if decision < 0.5*v(vdd_src)[0]
  set found = 0
end

* ten halvings of 62 mV leave 0.06 mV
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam level = $middle
  reset
  tran 1n $decide_at
  meas tran decision find v(outp) at=$decide_at
  if decision > 0.5*v(vdd_src)[0]
    set high = "$middle"
  else
    set low = "$middle"
  end
end

if $found > 0
  let offset_mv = 500*($low + $high)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
