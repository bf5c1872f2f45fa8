comparator offset from slow ramps up and down
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 0.1 mV a clock period, from -15.5 mV to +15.5 mV and back
.param span=31m period=71.4n
.param start=200n ramp={span/0.1m*period}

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
vinp inp_src 0 pwl(0 {0.9-span/2} {start} {0.9-span/2} {start+ramp} {0.9+span/2} {start+2*ramp} {0.9-span/2})
vinn inn_src 0 pwl(0 {0.9+span/2} {start} {0.9+span/2} {start+ramp} {0.9-span/2} {start+2*ramp} {0.9+span/2})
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
save v(inp) v(inn) v(inp_src) v(outp) v(vdd_src)
tran 1n 44.6u
let vmid = 0.5*v(vdd_src)[0]
let vin = v(inp)-v(inn)

* first flip on each ramp
let top = -1
let flip_up = -1
let flip_down = -1
meas tran top max_at v(inp_src)
meas tran flip_up when v(outp)=$&vmid rise=1 td=300n
meas tran flip_down when v(outp)=$&vmid fall=1 td=$&top
let found = 1
if top < 0
  let found = 0
end
if flip_up < 0
  let found = 0
end
if flip_up > top
  let found = 0
end
if flip_down < top
  let found = 0
end

if found > 0
  meas tran trip_up find vin at=$&flip_up
  meas tran trip_down find vin at=$&flip_down
  let offset_mv = 500*(trip_up+trip_down)
  let hysteresis_mv = 1000*(trip_up-trip_down)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc
.end
