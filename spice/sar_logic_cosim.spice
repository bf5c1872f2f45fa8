.subckt sar_logic clk rst_n comp pd p_pg5 p_pg6 p_pg7 p_pg8 p_pg9 p_pgt p_ng5 p_ng6
+ p_ng7 p_ng8 p_ng9 p_ngt p_d0 p_d1 p_d2 p_d3 p_d4 n_pg5 n_pg6 n_pg7 n_pg8 n_pg9 n_pgt
+ n_ng5 n_ng6 n_ng7 n_ng8 n_ng9 n_ngt n_d0 n_d1 n_d2 n_d3 n_d4 sample_top sample_top_b
+ sample_bottom sample_bottom_b latch_clk data0 data1 data2 data3 data4 data5 data6
+ data7 data8 data9 valid vdd vss

* inputs
ain [pd comp rst_n clk] [d_pd d_comp d_rst_n d_clk] sar_logic_in
.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* logic
* d_cosim lists each vector from its top bit down, so out[49] (valid) comes first
alogic [d_pd d_comp d_rst_n d_clk] [d_valid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4
+ d_data3 d_data2 d_data1 d_data0 d_latch_clk d_sample_bottom_b d_sample_bottom
+ d_sample_top_b d_sample_top d_n_d4 d_n_d3 d_n_d2 d_n_d1 d_n_d0 d_n_ngt d_n_ng9 d_n_ng8
+ d_n_ng7 d_n_ng6 d_n_ng5 d_n_pgt d_n_pg9 d_n_pg8 d_n_pg7 d_n_pg6 d_n_pg5 d_p_d4 d_p_d3
+ d_p_d2 d_p_d1 d_p_d0 d_p_ngt d_p_ng9 d_p_ng8 d_p_ng7 d_p_ng6 d_p_ng5 d_p_pgt d_p_pg9
+ d_p_pg8 d_p_pg7 d_p_pg6 d_p_pg5] sar_logic_model
.model sar_logic_model d_cosim simulation="$ROOT/build/sar_logic_cosim.so" delay=0.1n

* outputs
aout [d_valid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1
+ d_data0 d_latch_clk d_sample_bottom_b d_sample_bottom d_sample_top_b d_sample_top
+ d_n_d4 d_n_d3 d_n_d2 d_n_d1 d_n_d0 d_n_ngt d_n_ng9 d_n_ng8 d_n_ng7 d_n_ng6 d_n_ng5
+ d_n_pgt d_n_pg9 d_n_pg8 d_n_pg7 d_n_pg6 d_n_pg5 d_p_d4 d_p_d3 d_p_d2 d_p_d1 d_p_d0
+ d_p_ngt d_p_ng9 d_p_ng8 d_p_ng7 d_p_ng6 d_p_ng5 d_p_pgt d_p_pg9 d_p_pg8 d_p_pg7
+ d_p_pg6 d_p_pg5] [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ latch_clk sample_bottom_b sample_bottom sample_top_b sample_top n_d4 n_d3 n_d2 n_d1
+ n_d0 n_ngt n_ng9 n_ng8 n_ng7 n_ng6 n_ng5 n_pgt n_pg9 n_pg8 n_pg7 n_pg6 n_pg5 p_d4 p_d3
+ p_d2 p_d1 p_d0 p_ngt p_ng9 p_ng8 p_ng7 p_ng6 p_ng5 p_pgt p_pg9 p_pg8 p_pg7 p_pg6 p_pg5]
+ sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
.ends sar_logic
