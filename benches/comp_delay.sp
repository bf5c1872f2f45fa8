comparator decision time at 0.9 mV overdrive
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* blocks that the configuration does not list as cells come from their schematics; signoff drops
* these copies of the listed ones and supplies its own netlists
.include spice/bias.spice
.include spice/preamp.spice
.include spice/strongarm.spice

.param pol=1
.param full=0.475 fine=0.45m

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

* dac-like source, full scale the wrong way then 0.9 mV the right way
* the step starts 3 ns after the system clock rises (the latch clock falls), for the logic path, and
* 143 ohm on the top plate settles it to 0.25 lsb in 5.7 ns at ss, the extracted core's slowest
* settling (dac_settling), so the preamp has the 27 ns that the converter leaves it
vinp inp_src 0 pwl(0 {0.9-pol*full} 74.4n {0.9-pol*full} 74.7n {0.9+pol*fine})
vinn inn_src 0 pwl(0 {0.9+pol*full} 74.4n {0.9+pol*full} 74.7n {0.9-pol*fine})
rinp inp_src inp 143
rinn inn_src inn 143
* dac top plate: one mim of the area of 33 units (32 sampling units and the bridge path), so that
* it follows the cap corner, and 90 ff of switch junctions and wiring, 4.5 pf a side at tt and
* 5.1 pf at ss
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
cwinp inp 0 90f
cwinn inn 0 90f

* latch clock, high while the system clock is low
vclk clk_src 0 pulse(0 {vdd} 35.2n 1n 1n 34.7n 71.4n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

xpre inp inn prep pren vbn fast fast_b vdd 0 preamp
xlatch prep pren clk outp outn vdd 0 strongarm
xoutbuf outp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_1

* the latch resolves in far less than the default step, so a loose tolerance lets it decide by truncation error
.option reltol=1e-4

.control
save v(clk) v(outp) v(vdd_src) v(xlatch.latchp) v(xlatch.latchn) v(inp) v(inn)
let correct = 1
let worst = 0
let worst_reset = 0
let worst_settle = 0
foreach sign 1 -1
  alterparam pol = $sign
  reset
  tran 20p 150n
  let vmid = 0.5*v(vdd_src)[0]
  let vhigh = 0.9*v(vdd_src)[0]

  * polarity of both decisions
  let first = -1
  let second = -1
  meas tran first find v(outp) at=70n
  meas tran second find v(outp) at=140n
  if $sign > 0
    if first > vmid
      let correct = 0
    end
    if second < vmid
      let correct = 0
    end
  else
    if first < vmid
      let correct = 0
    end
    if second > vmid
      let correct = 0
    end
  end

  * clock edge at the latch to output at half supply
  let clk_edge = -1
  let out_edge = -1
  meas tran clk_edge when v(clk)=$&vmid rise=2
  meas tran out_edge when v(outp)=$&vmid cross=1 td=100n
  if clk_edge < 0
    let correct = 0
  end
  if out_edge < 0
    let correct = 0
  end
  let delay = out_edge - clk_edge

  * dac-like step within 0.25 lsb of its final value
  let step_error = abs(v(inp) - v(inn) - $sign*0.9e-3)
  let settled = -1
  meas tran settled when step_error=0.488e-3 fall=1 td=74.4n
  if settled < 0
    let correct = 0
  end
  if settled - 74.4n > worst_settle
    let worst_settle = settled - 74.4n
  end
  if delay > worst
    let worst = delay
  end

  * back in reset after the clock falls, from the node that fell
  let clk_fall = -1
  let recovered = -1
  meas tran clk_fall when v(clk)=$&vmid fall=2
  meas tran low_p find v(xlatch.latchp) at=140n
  if low_p < vmid
    meas tran recovered when v(xlatch.latchp)=$&vhigh rise=1 td=142n
  else
    meas tran recovered when v(xlatch.latchn)=$&vhigh rise=1 td=142n
  end
  if clk_fall < 0
    let correct = 0
  end
  if recovered < 0
    let correct = 0
  end
  if recovered - clk_fall > worst_reset
    let worst_reset = recovered - clk_fall
  end
end

echo "decision_correct = $&correct"
if correct > 0
  let decision_ns = worst*1e9
  let reset_ns = worst_reset*1e9
  echo "decision_ns = $&decision_ns"
  echo "reset_ns = $&reset_ns"
  let step_settle_ns = worst_settle*1e9
  echo "step_settle_ns = $&step_settle_ns"
end
.endc
.end
