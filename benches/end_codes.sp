sar10 end_codes: eight dc inputs from both ends of the range at one input common mode, 14 MHz
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

.param period={1/14meg}
.include benches/supplies.spice
.param fast_mode=0
.include benches/modes.spice

* codes 2, 95, 383, 511, 512, 767, 895 and 1021 in that order, so that the top end comes after
* seven conversions, when vcm has recovered from the reset and the floating top plates leak most
.param input_cm=0.9
.param lsb={2*(vrefp-vrefn)/1024}
.func half(code) {(code+0.5-512)*lsb/2}
.func step(index) {wake_shift+(14*index-10)*period+5n}
vinp_s vinp_s 0 pwl(0 {input_cm+half(2)}
+ {step(1)} {input_cm+half(2)} {step(1)+1n} {input_cm+half(95)}
+ {step(2)} {input_cm+half(95)} {step(2)+1n} {input_cm+half(383)}
+ {step(3)} {input_cm+half(383)} {step(3)+1n} {input_cm+half(511)}
+ {step(4)} {input_cm+half(511)} {step(4)+1n} {input_cm+half(512)}
+ {step(5)} {input_cm+half(512)} {step(5)+1n} {input_cm+half(767)}
+ {step(6)} {input_cm+half(767)} {step(6)+1n} {input_cm+half(895)}
+ {step(7)} {input_cm+half(895)} {step(7)+1n} {input_cm+half(1021)})
vinn_s vinn_s 0 pwl(0 {input_cm-half(2)}
+ {step(1)} {input_cm-half(2)} {step(1)+1n} {input_cm-half(95)}
+ {step(2)} {input_cm-half(95)} {step(2)+1n} {input_cm-half(383)}
+ {step(3)} {input_cm-half(383)} {step(3)+1n} {input_cm-half(511)}
+ {step(4)} {input_cm-half(511)} {step(4)+1n} {input_cm-half(512)}
+ {step(5)} {input_cm-half(512)} {step(5)+1n} {input_cm-half(767)}
+ {step(6)} {input_cm-half(767)} {step(6)+1n} {input_cm-half(895)}
+ {step(7)} {input_cm-half(895)} {step(7)+1n} {input_cm-half(1021)})
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
let stop = 8.2e-6 + wake_shift
tran 0.5n $&stop
set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata end_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
