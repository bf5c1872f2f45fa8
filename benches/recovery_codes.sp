sar10 recovery_codes: dc inputs a quarter lsb below a transition after a kept bit, 14 or 28 MHz
.include spice/sar10.spice
.include spice/sar_logic_cosim.spice
.include benches/converter.spice

* the latch regenerates within one default time step, so the truncation error is held tight
.option trtol=1 klu

* fast_mode (0 or 1) comes from the row's conditions
.param period={1/(14meg*(1+fast_mode))}
.include benches/supplies.spice
.include benches/modes.spice

* codes 383, 767 and 895, each input 0.25 lsb below the next transition, so the trial after a
* kept bit (384, 768, 896) lies just above the input
.param lsb={2*(vrefp-vrefn)/1024} cm={(vrefp+vrefn)/2}
.func half(code) {(code+0.75-512)*lsb/2}
.func step(index) {wake_shift+(14*index-10)*period+5n}
vinp_s vinp_s 0 pwl(0 {cm+half(383)}
+ {step(1)} {cm+half(383)} {step(1)+1n} {cm+half(767)}
+ {step(2)} {cm+half(767)} {step(2)+1n} {cm+half(895)})
vinn_s vinn_s 0 pwl(0 {cm-half(383)}
+ {step(1)} {cm-half(383)} {step(1)+1n} {cm-half(767)}
+ {step(2)} {cm-half(767)} {step(2)+1n} {cm-half(895)})
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
let fast = @vfast_s[dc]
if fast > 0
  let stop = 1.6e-6 + wake_shift
  tran 0.25n $&stop
else
  let stop = 3.15e-6 + wake_shift
  tran 0.5n $&stop
end

set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata recovery_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
