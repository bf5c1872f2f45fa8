sar10 residue: top-plate difference at every decision over a -1 dBFS 100 kHz sine at 14 MHz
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
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(xconv.xadc.xp) v(xconv.xadc.xn) v(xconv.xadc.lclk) v(clk) v(vinp_s) v(vinn_s)
let stop = 24.4e-6 + wake_shift
tran 0.25n $&stop
set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(xconv.xadc.xp) v(xconv.xadc.xn) v(xconv.xadc.lclk) v(clk) v(vinp_s) v(vinn_s)
let xp = v(xconv.xadc.xp)
let xn = v(xconv.xadc.xn)
let lclk = v(xconv.xadc.lclk)
wrdata residue.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) xp xn lclk v(clk) v(vinp_s) v(vinn_s)
.endc
.end
