sar10 top plates after the top-plate switches open, at held differential inputs
.include spice/sar10.spice
.include spice/bias.spice
.include spice/tgate.spice
.include spice/xswitch.spice
.include spice/cdac.spice
.include spice/preamp.spice
.include spice/strongarm.spice

.param diff=0

* supplies and references
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 1
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10

* held input, 200 ohm a side
vinp_s vinp_s 0 {0.9+diff/2}
rinp vinp_s vinp 200
vinn_s vinn_s 0 {0.9-diff/2}
rinn vinn_s vinn 200

* logic held in tracking through tie resistances, but for the top-plate phases, which open at
* 200 ns with the logic's 0.1 ns edges into their buffers
rhi hi vdd 1k
rlo lo 0 1k
vst top 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vstb top_b 0 pwl(0 0 200n 0 200.1n {vdd})

xdut vinp vinn vrefp vrefn vdd 0 comp
+ hi hi hi hi hi hi lo lo lo lo lo lo hi hi hi hi hi
+ hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo
+ top top_b hi lo lo lo lo sar10

.control
set inputs = ( -0.99 0 0.99 )
let kicks = vector(3)
let index = 0
foreach level $inputs
  alterparam diff = $level
  reset
  tran 0.05n 230n
  let held = v(xdut.xp) - v(xdut.xn)
  meas tran before find held at=199n
  meas tran after find held at=225n
  let kicks[index] = (after - before)*1e3
  let index = index + 1
end
let low = kicks[0]
let mid = kicks[1]
let high = kicks[2]
let spread = (kicks[0] - kicks[2])/2
echo "kick_low_mv = $&low"
echo "kick_mid_mv = $&mid"
echo "kick_high_mv = $&high"
echo "kick_spread_mv = $&spread"
.endc
.end
