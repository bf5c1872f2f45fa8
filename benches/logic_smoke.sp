sar logic smoke test, d_cosim view
.include $ROOT/spice/sar_logic_cosim.spice

.param tper = {1/14e6}
.func te(k) {20.5n + k*tper}
.func tf(k) {te(k) + tper/2}

* supply and stimuli
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {tper/2 - 1n} {tper})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {te(0.75)} 0 {te(0.75) + 1n} {vdd})
rrst rst_src rst_n 50

* comp low, then high, then the pattern of code 677
vcomp comp_src 0 pwl(0 0 {te(15)} 0 {te(15) + 1n} {vdd}
+ {tf(32)} {vdd} {tf(32) + 1n} 0 {tf(33)} 0 {tf(33) + 1n} {vdd}
+ {tf(34)} {vdd} {tf(34) + 1n} 0 {tf(35)} 0 {tf(35) + 1n} {vdd}
+ {tf(36)} {vdd} {tf(36) + 1n} 0 {tf(37)} 0 {tf(37) + 1n} {vdd}
+ {tf(39)} {vdd} {tf(39) + 1n} 0 {tf(40)} 0 {tf(40) + 1n} {vdd}
+ {tf(41)} {vdd} {tf(41) + 1n} 0)
rcomp comp_src comp 1k

xlogic clk rst_n comp
+ p_pg5 p_pg6 p_pg7 p_pg8 p_pg9 p_pgt p_ng5 p_ng6 p_ng7 p_ng8 p_ng9 p_ngt p_d0 p_d1 p_d2 p_d3 p_d4
+ n_pg5 n_pg6 n_pg7 n_pg8 n_pg9 n_pgt n_ng5 n_ng6 n_ng7 n_ng8 n_ng9 n_ngt n_d0 n_d1 n_d2 n_d3 n_d4
+ sample_top sample_top_b sample_bottom sample_bottom_b latch_clk
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd 0 sar_logic_cosim

.control
save vdd clk sample_top sample_bottom sample_bottom_b latch_clk p_pg9 p_pg8 p_ng9 p_ngt n_pgt n_pg8 p_d0 n_d0
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid
tran 0.1n 3.1u

let tper = 1/14e6
let half = mean(v(vdd))/2
let te0 = 20.5e-9

* codes after each conversion
let conversion = 1
repeat 3
  let tread = te0 + (14*conversion + 0.5)*tper
  let code = 0
  let k = 0
  repeat 10
    meas tran bit find v(data$&k) at=$&tread
    let code = code + 2^k*(bit gt half)
    let k = k + 1
  end
  echo "code$&conversion = $&code"
  let conversion = conversion + 1
end

* edge times in clock cycles after reset
meas tran t_top_fall when v(sample_top)=$&half fall=1
meas tran top_at_start find v(sample_top) at=5n
meas tran t_bottom_fall when v(sample_bottom)=$&half fall=1
meas tran t_bottom_b_rise when v(sample_bottom_b)=$&half rise=1
meas tran t_latch_first when v(latch_clk)=$&half rise=1
meas tran t_latch_tenth when v(latch_clk)=$&half fall=10
meas tran t_latch_eleventh when v(latch_clk)=$&half rise=11
meas tran t_pg9_fall when v(p_pg9)=$&half fall=1
meas tran t_pg8_fall when v(p_pg8)=$&half fall=1
meas tran t_ngt_rise when v(p_ngt)=$&half rise=1
meas tran t_pgt_fall when v(n_pgt)=$&half fall=1
meas tran t_ngt_fall when v(p_ngt)=$&half fall=1
meas tran t_valid_rise when v(valid)=$&half rise=1
meas tran t_valid_fall when v(valid)=$&half fall=1
meas tran t_p_d0_fall when v(p_d0)=$&half fall=1
meas tran t_n_pg8_fall when v(n_pg8)=$&half fall=1
let top_fall_cycle = (t_top_fall - te0)/tper
let bottom_fall_cycle = (t_bottom_fall - te0)/tper
let bottom_b_rise_cycle = (t_bottom_b_rise - te0)/tper
let latch_first_cycle = (t_latch_first - te0)/tper
let latch_tenth_end_cycle = (t_latch_tenth - te0)/tper
let latch_second_conversion_cycle = (t_latch_eleventh - te0)/tper
let p_pg9_fall_cycle = (t_pg9_fall - te0)/tper
let p_pg8_fall_cycle = (t_pg8_fall - te0)/tper
let p_ngt_rise_cycle = (t_ngt_rise - te0)/tper
let n_pgt_fall_cycle = (t_pgt_fall - te0)/tper
let p_ngt_fall_cycle = (t_ngt_fall - te0)/tper
let n_pg8_fall_cycle = (t_n_pg8_fall - te0)/tper
let p_d0_fall_cycle = (t_p_d0_fall - te0)/tper
let valid_rise_cycle = (t_valid_rise - te0)/tper
let valid_width_cycles = (t_valid_fall - t_valid_rise)/tper
let clk_to_pg9_ns = (t_pg9_fall - te0 - 4*tper)*1e9
let clk_to_latch_ns = (t_latch_first - te0 - 4.5*tper)*1e9
echo "top_fall_cycle = $&top_fall_cycle"
echo "bottom_fall_cycle = $&bottom_fall_cycle"
echo "bottom_b_rise_cycle = $&bottom_b_rise_cycle"
echo "latch_first_cycle = $&latch_first_cycle"
echo "latch_tenth_end_cycle = $&latch_tenth_end_cycle"
echo "latch_second_conversion_cycle = $&latch_second_conversion_cycle"
echo "p_pg9_fall_cycle = $&p_pg9_fall_cycle"
echo "p_pg8_fall_cycle = $&p_pg8_fall_cycle"
echo "p_ngt_rise_cycle = $&p_ngt_rise_cycle"
echo "n_pgt_fall_cycle = $&n_pgt_fall_cycle"
echo "p_ngt_fall_cycle = $&p_ngt_fall_cycle"
echo "n_pg8_fall_cycle = $&n_pg8_fall_cycle"
echo "p_d0_fall_cycle = $&p_d0_fall_cycle"
echo "valid_rise_cycle = $&valid_rise_cycle"
echo "valid_width_cycles = $&valid_width_cycles"
echo "clk_to_pg9_ns = $&clk_to_pg9_ns"
echo "clk_to_latch_ns = $&clk_to_latch_ns"

* run time, netlist loading included
shell python3 -c "import os; stat = lambda p: open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split(); p = os.getppid(); p = p if open('/proc/%d/comm' % p).read().strip() == 'ngspice' else int(stat(p)[1]); age = float(open('/proc/uptime').read().split()[0]) - int(stat(p)[19]) / os.sysconf('SC_CLK_TCK'); print('%.1f' % age, file=open('run_time.txt', 'w'))"
fopen timefile run_time.txt
fread run_time $timefile length
fclose $timefile
echo "run_time_s = $run_time"
.endc
.end
