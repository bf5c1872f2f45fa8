sar10 pd_wake: power-down in mid-conversion and wake-up, 14 MHz normal or 28 MHz fast mode
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

* fast_mode (0 or 1) comes from the row's conditions
.param period={1/(14meg*(1+fast_mode))}
.include benches/supplies.spice

* pd raised in cycle 8 of the second conversion and held for 5 us
.param pd_rise={22.75*period} pd_fall={pd_rise+5u}
vpd_s pd_s 0 pwl(0 0 {pd_rise} 0 {pd_rise+1n} {vdd} {pd_fall} {vdd} {pd_fall+1n} 0)
rpd pd_s pd 50
vfast_s fast_s 0 {fast_mode*vdd}
rfast fast_s fast 50

* centre of code 161, stepped to the centre of code 862 while pd is high, 5 ns after the input
* switches of the third conversion would open
.param lsb={2*(vrefp-vrefn)/1024} cm={(vrefp+vrefn)/2} input_step={32*period+5n}
.param before={(161+0.5-512)*lsb/2} after={(862+0.5-512)*lsb/2}
vinp_s vinp_s 0 pwl(0 {cm+before} {input_step} {cm+before} {input_step+1n} {cm+after})
vinn_s vinn_s 0 pwl(0 {cm-before} {input_step} {cm-before} {input_step+1n} {cm-after})
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)

* runs end 5.6 us after pd falls at 14 MHz, past the 5 us allowed for the first valid, and 3.5 us after at 28 MHz
let fast = @vfast_s[dc]
if fast > 0
  tran 0.25n 9.35u
else
  tran 0.5n 12.25u
end

set wr_singlescale
set wr_vecnames
linearize v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata pd_wake.txt v(pd) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
