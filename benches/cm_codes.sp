sar10 cm_codes: four dc inputs at input common modes of 0.8 and 1.0 v, 14 MHz
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

.param period={1/14meg}
.include benches/supplies.spice
.param fast_mode=0
.include benches/modes.spice

* five conversions of code 1019 at 0.8 v, then codes 4, 1019, 161 and 862 (low bits 00, 11,
* 01, 10) at 0.8 v and at 1.0 v
* vcm starts up to 0.17 v low after the operating point and recovers over a few microseconds,
* so the first five conversions are left out of the judgement and x reaches its steady range
.param lsb={2*(vrefp-vrefn)/1024} low=0.8 high=1.0
.func half(code) {(code+0.5-512)*lsb/2}
.func step(index) {wake_shift+(14*index-10)*period+5n}
vinp_s vinp_s 0 pwl(0 {low+half(1019)}
+ {step(5)} {low+half(1019)} {step(5)+1n} {low+half(4)}
+ {step(6)} {low+half(4)} {step(6)+1n} {low+half(1019)}
+ {step(7)} {low+half(1019)} {step(7)+1n} {low+half(161)}
+ {step(8)} {low+half(161)} {step(8)+1n} {low+half(862)}
+ {step(9)} {low+half(862)} {step(9)+1n} {high+half(4)}
+ {step(10)} {high+half(4)} {step(10)+1n} {high+half(1019)}
+ {step(11)} {high+half(1019)} {step(11)+1n} {high+half(161)}
+ {step(12)} {high+half(161)} {step(12)+1n} {high+half(862)})
vinn_s vinn_s 0 pwl(0 {low-half(1019)}
+ {step(5)} {low-half(1019)} {step(5)+1n} {low-half(4)}
+ {step(6)} {low-half(4)} {step(6)+1n} {low-half(1019)}
+ {step(7)} {low-half(1019)} {step(7)+1n} {low-half(161)}
+ {step(8)} {low-half(161)} {step(8)+1n} {low-half(862)}
+ {step(9)} {low-half(862)} {step(9)+1n} {high-half(4)}
+ {step(10)} {high-half(4)} {step(10)+1n} {high-half(1019)}
+ {step(11)} {high-half(1019)} {step(11)+1n} {high-half(161)}
+ {step(12)} {high-half(161)} {step(12)+1n} {high-half(862)})
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(xconv.xadc.xp) v(xconv.xadc.xn)
let stop = 13.2e-6 + wake_shift
tran 0.5n $&stop

* range of x over the judged conversions
let judged = 5e-6 + wake_shift
meas tran xp_max max v(xconv.xadc.xp) from=$&judged
meas tran xn_max max v(xconv.xadc.xn) from=$&judged
meas tran xp_min min v(xconv.xadc.xp) from=$&judged
meas tran xn_min min v(xconv.xadc.xn) from=$&judged
let x_max_v = xp_max
if xn_max > x_max_v
  let x_max_v = xn_max
end
let x_min_v = xp_min
if xn_min < x_min_v
  let x_min_v = xn_min
end
echo "x_max_v = $&x_max_v"
echo "x_min_v = $&x_min_v"
set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata cm_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
