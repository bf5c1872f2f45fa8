sar10 dac settling at x after the msb trial
.include spice/sar10.spice

.param period={1/14meg}
.param drive={4*period+50n}

* supplies and references
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 1
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10

* input a quarter of full scale below mid-scale, 200 ohm a side
vinp_s vinp_s 0 0.65
rinp vinp_s vinp 200
vinn_s vinn_s 0 1.15
rinn vinn_s vinn 200

* switch phases: top plates open at 50 ns, inputs half a cycle later
vst st_s 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rst st_s st 50
vstb stb_s 0 pwl(0 0 50n 0 51n {vdd})
rstb stb_s stb 50
vsb sb_s 0 pwl(0 {vdd} {50n+period/2} {vdd} {51n+period/2} 0)
rsb sb_s sb 50
vsbb sbb_s 0 pwl(0 0 {50n+period/2} 0 {51n+period/2} {vdd})
rsbb sbb_s sbb 50

* drivers enabled with the msb trial, each side's other plates at its zero state
von on_s 0 pwl(0 0 {drive} 0 {drive+1n} {vdd})
ron on_s on 50
voff off_s 0 pwl(0 {vdd} {drive} {vdd} {drive+1n} 0)
roff off_s off 50
rhi hi vdd 1k
rlo lo 0 1k

xdut vinp vinn vrefp vrefn vdd 0 comp
+ hi hi hi hi off hi on on on on lo on hi hi hi hi hi
+ off off off off hi off lo lo lo lo on lo lo lo lo lo lo
+ st stb sb sbb lo lo lo sar10

.control
save v(xdut.xp) v(xdut.xn) v(xdut.p_pg9_a) v(vdd_s) v(vrefp_s) v(vrefn_s) v(vinp_s) v(vinn_s)
tran 0.02n 480n
let vmid = 0.5*v(vdd_s)[0]
let x = v(xdut.xp) - v(xdut.xn)
meas tran gate_edge when v(xdut.p_pg9_a)=$&vmid fall=1
* start from the level that the drivers find, after the input switches' charge injection
let drive_time = 4/14e6 + 50n
meas tran x_start find x at=$&drive_time
let end_time = gate_edge + 120n
meas tran x_end find x at=$&end_time
let step = x_end - x_start
meas tran x_sampled find x at=49n
let gain = (x_end - x_sampled)/(v(vinn_s)[0] - v(vinp_s)[0])
let band = 0.25*gain*2*(v(vrefp_s)[0] - v(vrefn_s)[0])/1024
let error = abs(x - x_end)
meas tran settled when error=$&band cross=last
let lo_level = x_start + 0.4*step
let hi_level = x_start + 0.8*step
meas tran t40 when x=$&lo_level cross=1
meas tran t80 when x=$&hi_level cross=1
let settle_ns = (settled - gate_edge)*1e9
let tau_ns = (t80 - t40)/log(3)*1e9
echo "x_step_v = $&step"
echo "x_gain = $&gain"
echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"
.endc
.end
