sar10 power: two whole conversions at 1 MS/s with the logic as kit-cell transistors
.include spice/sar10.spice
.include build/sar_logic.spice
.include benches/converter.spice

.param period={1/14meg}
.include benches/supplies.spice
.param fast_mode=0
.include benches/modes.spice
.include benches/dc_inputs.spice

* the kit-cell flops misclock when one time step spans a clock edge, so the truncation error is held tight
.option trtol=1 klu

xconv vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid pd fast vdd 0 converter

.control
save i(vsupply) i(vrefp_s) i(vrefn_s) v(xconv.xadc.vbn) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
let finish = 3.15e-6 + wake_shift
tran 0.5n $&finish

* conversions 1 and 2, each from the clock edge that starts its cycle 0
let start = 14.5/14e6 + wake_shift
let stop = 42.5/14e6 + wake_shift
meas tran supply_charge integ i(vsupply) from=$&start to=$&stop
meas tran refp_charge integ i(vrefp_s) from=$&start to=$&stop
meas tran refn_charge integ i(vrefn_s) from=$&start to=$&stop
meas tran vbn_end find v(xconv.xadc.vbn) at=$&stop
let supply = -supply_charge*@vsupply[dc]/(stop - start)*1e6
let refp = -refp_charge/2*1e12
let refn = refn_charge/2*1e12
echo "bias_vbn_v = $&vbn_end"
* a bias left in its zero state would read as low power
if vbn_end > 0.4
  echo "supply_uw = $&supply"
  echo "reference_charge_pc = $&refp"
  echo "vrefn_charge_pc = $&refn"
end

set wr_singlescale
set wr_vecnames
linearize v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
wrdata power_codes.txt v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
.endc
.end
