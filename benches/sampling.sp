sar10 sampling time constant against input level
.include spice/sar10.spice
* blocks that the configuration does not list as cells come from their schematics; signoff drops
* these copies of the listed ones and supplies its own netlists
.include spice/bias.spice
.include spice/tgate.spice
.include spice/xswitch.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/strongarm.spice

.param level=0.9 step=5m common=0

* supplies and references
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 1
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10

* differential step at a common level, 200 ohm a side
vinp_s vinp_s 0 pwl(0 {level} 50n {level} 51n {level+step+common})
rinp vinp_s vinp 200
vinn_s vinn_s 0 pwl(0 {level} 50n {level} 51n {level-step+common})
rinn vinn_s vinn 200

* logic held in tracking through tie resistances
rhi hi vdd 1k
rlo lo 0 1k

xdut vinp vinn vrefp vrefn vdd 0 comp
+ hi hi hi hi hi hi lo lo lo lo lo lo hi hi hi hi hi
+ hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo
+ hi lo hi lo lo lo lo sar10

.control
set levels = ( 0.45 0.675 0.9 1.125 1.35 )
set names = ( 045 068 090 113 135 )
let taus = vector(5)
let index = 0
foreach lv $levels
  alterparam level = $lv
  reset
  tran 0.1n 160n
  let held = v(xdut.bp9) - v(xdut.xp) - v(xdut.bn9) + v(xdut.xn)
  meas tran held0 find held at=49n
  meas tran held1 find held at=159n
  let lo_level = held0 + 0.4*(held1 - held0)
  let hi_level = held0 + 0.8*(held1 - held0)
  meas tran t40 when held=lo_level cross=1
  meas tran t80 when held=hi_level cross=1
  let taus[index] = (t80 - t40)/log(3)*1e9
  let index = index + 1
end
let tau045 = taus[0]
let tau068 = taus[1]
let tau090 = taus[2]
let tau113 = taus[3]
let tau135 = taus[4]
let spread = 2*taus[2] - taus[0] - taus[4]

echo "tau_045_ns = $&tau045"
echo "tau_068_ns = $&tau068"
echo "tau_090_ns = $&tau090"
echo "tau_113_ns = $&tau113"
echo "tau_135_ns = $&tau135"
echo "spread_ns = $&spread"

* top plates back to vcm after a common-mode step of 0.1 v at the input, through the vcm switches.
* x is taken against vcm, because the step moves vcm itself, which recovers through its divider
alterparam level = 0.9
alterparam step = 0
alterparam common = 0.1
reset
tran 0.1n 160n
let x_common = (v(xdut.xp) + v(xdut.xn))/2 - v(xdut.vcm)
meas tran common0 find x_common at=49n
meas tran common_peak max x_common from=50n to=80n
let common_hi = common0 + 0.6*(common_peak - common0)
let common_lo = common0 + 0.2*(common_peak - common0)
meas tran t60 when x_common=common_hi fall=1
meas tran t20 when x_common=common_lo fall=1
let x_common_tau = (t20 - t60)/log(3)*1e9
echo "x_common_tau_ns = $&x_common_tau"
.endc
.end
