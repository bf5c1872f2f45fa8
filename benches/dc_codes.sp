sar10 dc_codes: eight dc inputs at 14 MHz
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

.param period={1/14meg}
.include benches/supplies.spice
.param fast_mode=0
.include benches/modes.spice
.include benches/dc_inputs.spice

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
let stop = 8.2e-6 + wake_shift
tran 0.5n $&stop
set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata dc_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
