.subckt converter vinp vinn vrefp vrefn clk rst_n data0 data1 data2 data3 data4 data5 data6
+ data7 data8 data9 valid pd fast vdd vss
xlogic clk rst_n comp pd p_pg5 p_pg6 p_pg7 p_pg8 p_pg9 p_pgt p_ng5 p_ng6 p_ng7 p_ng8 p_ng9 p_ngt
+ p_d0 p_d1 p_d2 p_d3 p_d4 n_pg5 n_pg6 n_pg7 n_pg8 n_pg9 n_pgt n_ng5 n_ng6 n_ng7 n_ng8 n_ng9
+ n_ngt n_d0 n_d1 n_d2 n_d3 n_d4 sample_top sample_top_b sample_bottom sample_bottom_b latch_clk
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd vss sar_logic
xadc vinp vinn vrefp vrefn vdd vss comp p_pg5 p_pg6 p_pg7 p_pg8 p_pg9 p_pgt p_ng5 p_ng6 p_ng7
+ p_ng8 p_ng9 p_ngt p_d0 p_d1 p_d2 p_d3 p_d4 n_pg5 n_pg6 n_pg7 n_pg8 n_pg9 n_pgt n_ng5 n_ng6
+ n_ng7 n_ng8 n_ng9 n_ngt n_d0 n_d1 n_d2 n_d3 n_d4 sample_top sample_top_b sample_bottom
+ sample_bottom_b latch_clk pd fast sar10
* clock tree input load estimate
cwclk clk vss 20f
.ends converter
