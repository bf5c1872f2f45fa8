sar10 pd_current: supply and reference currents in power-down with the clock stopped
.include spice/sar10.spice
.include build/sar_logic.spice
.include benches/converter.spice

* the kit-cell flops misclock when one time step spans a clock edge, so the truncation error is held tight
.option trtol=1 klu

.param period={1/14meg}

* supply, references, reset and the wake-up count's clock burst as in supplies.spice, whose clock
* never stops
.param reset_release={1.2*period} burst_period=10n burst_edges=44
.param clock_start={reset_release+burst_edges*burst_period+period/2}
.param wake_shift={clock_start-period/2}
.csparam wake_shift={wake_shift}
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vrst_s rst_s 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rrst rst_s rst_n 50

* clock stopped low after 32 cycles, 1.25 cycles after pd rises
vclk_burst clk_s clk_run pulse(0 {vdd} {reset_release+burst_period/2} 1n 1n {burst_period/2-1n} {burst_period} {burst_edges})
vclk_s clk_run 0 pulse(0 {vdd} {clock_start} 1n 1n {period/2-1n} {period} 32)
rclk clk_s clk 50

* two whole conversions, then pd in the tracking phase of the third
vpd_s pd_s 0 pwl(0 0 {wake_shift+30.75*period} 0 {wake_shift+30.75*period+1n} {vdd})
rpd pd_s pd 50
vfast_s fast_s 0 0
rfast fast_s fast 50

* dc input at the centre of code 302
.param lsb={2*(vrefp-vrefn)/1024} cm={(vrefp+vrefn)/2} half={(302+0.5-512)*lsb/2}
vinp_s vinp_s 0 {cm+half}
vinn_s vinn_s 0 {cm-half}
rinp vinp_s vinp 200
rinn vinn_s vinn 200

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save i(vsupply) i(vrefp_s) i(vrefn_s) v(xconv.xadc.vbn) v(valid)
* steps of up to 5 ns let the idle tail run quickly, and trtol still holds them short on every edge
let finish = 4.7e-6 + wake_shift
tran 0.5n $&finish 0 5n

* the second valid shows that the latch has been clocked, and a run without it gives no figure
let half_vdd = @vsupply[dc]/2
meas tran second_valid when v(valid)=$&half_vdd rise=2

* window 1.5 to 2.5 us after pd rises
let start = wake_shift + 30.75/14e6 + 1.5e-6
let stop = wake_shift + 30.75/14e6 + 2.5e-6
meas tran supply_avg avg i(vsupply) from=$&start to=$&stop
meas tran refp_avg avg i(vrefp_s) from=$&start to=$&stop
meas tran refn_avg avg i(vrefn_s) from=$&start to=$&stop
meas tran vbn_avg avg v(xconv.xadc.vbn) from=$&start to=$&stop
let supply = -supply_avg*1e6
let refp = -refp_avg*1e6
let refn = refn_avg*1e6
let valid_us = second_valid*1e6
echo "second_valid_us = $&valid_us"
echo "bias_vbn_v = $&vbn_avg"
echo "pd_supply_ua = $&supply"
echo "pd_reference_ua = $&refp"
echo "pd_vrefn_ua = $&refn"
.endc
.end
