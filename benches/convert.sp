sar10 convert: back-to-back conversions of a -1 dBFS 100 kHz sine at 14 MHz
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

.param period={1/14meg} fin=100k amplitude={0.5*0.8913}
.include benches/supplies.spice
.param fast_mode=0
.include benches/modes.spice

* -1 dBFS differential sine, 200 ohm a side
vinp_s vinp_s 0 sin(0.9 {amplitude} {fin} 0 0 0)
rinp vinp_s vinp 200
vinn_s vinn_s 0 sin(0.9 {-amplitude} {fin} 0 0 0)
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(xconv.xadc.yp) v(xconv.xadc.yn)
let stop = 16.4e-6 + wake_shift
let first = 1.2e-6 + wake_shift
tran 0.5n $&stop

* lsb top plates over whole conversions
meas tran y_p_min_v min v(xconv.xadc.yp) from=$&first to=$&stop
meas tran y_p_max_v max v(xconv.xadc.yp) from=$&first to=$&stop
meas tran y_n_min_v min v(xconv.xadc.yn) from=$&first to=$&stop
meas tran y_n_max_v max v(xconv.xadc.yn) from=$&first to=$&stop

set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata convert_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
