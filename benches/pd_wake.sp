sar10 pd_wake: power-up, power-down in mid-conversion and wake-up, 14 MHz normal or 28 MHz fast mode
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

* fast_mode (0 or 1) comes from the row's conditions
.param period={1/(14meg*(1+fast_mode))}

* supply and references ramp from zero in 1 us with the clock running, and rst_n rises 0.1 us later
.param ramp=1u reset_release={ramp+0.1u}
vsupply vdd_s 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_s vdd 0.5
vrefp_s vrefp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_s vrefn 10
vclk_s clk_s 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vrst_s rst_s 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rrst rst_s rst_n 50

* The first sample comes on the 48th rising edge after rst_n rises, the first valid 11 edges later.
* pd rises in cycle 8 of the third conversion, after two valid codes of the power-up, and is held
* for 5 us.
.param first_edge={ceil(reset_release/period-0.5)}
.param pd_rise={(first_edge+80.75)*period} pd_fall={pd_rise+5u}
vpd_s pd_s 0 pwl(0 0 {pd_rise} 0 {pd_rise+1n} {vdd} {pd_fall} {vdd} {pd_fall+1n} 0)
rpd pd_s pd 50
vfast_s fast_s 0 {fast_mode*vdd}
rfast fast_s fast 50

* centre of code 862 from the power-up, stepped to the centre of code 161 while pd is high
.param lsb={2*(vrefp-vrefn)/1024} cm={(vrefp+vrefn)/2} input_step={pd_rise+1u}
.param before={(862+0.5-512)*lsb/2} after={(161+0.5-512)*lsb/2}
vinp_s vinp_s 0 pwl(0 0 {ramp} {cm+before} {input_step} {cm+before} {input_step+1n} {cm+after})
vinn_s vinn_s 0 pwl(0 0 {ramp} {cm-before} {input_step} {cm-before} {input_step+1n} {cm-after})
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)

* from an all-zero state; runs end 5.6 us after pd falls at 14 MHz, past the 5 us allowed for the
* first valid, and 3.5 us after at 28 MHz
let fast = @vfast_s[dc]
if fast > 0
  tran 0.25n 12.5u uic
else
  tran 0.5n 17.45u uic
end

set wr_singlescale
set wr_vecnames
linearize v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata pd_wake.txt v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
