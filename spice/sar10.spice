.subckt sar10 vinp vinn vrefp vrefn vdd vss comp p_pg5 p_pg6 p_pg7 p_pg8 p_pg9 p_pgt p_ng5 p_ng6
+ p_ng7 p_ng8 p_ng9 p_ngt p_d0 p_d1 p_d2 p_d3 p_d4 n_pg5 n_pg6 n_pg7 n_pg8 n_pg9 n_pgt n_ng5 n_ng6
+ n_ng7 n_ng8 n_ng9 n_ngt n_d0 n_d1 n_d2 n_d3 n_d4 sample_top sample_top_b sample_bottom
+ sample_bottom_b latch_clk pd fast

* logic to analog buffers: buf_1 for gates under 10 fF, buf_2 for the 16-unit drivers (about 30 fF)
xbuf_p_pg5 p_pg5 vss vss vdd vdd p_pg5_a sky130_fd_sc_hd__buf_1
xbuf_p_ng5 p_ng5 vss vss vdd vdd p_ng5_a sky130_fd_sc_hd__buf_1
xbuf_p_pg6 p_pg6 vss vss vdd vdd p_pg6_a sky130_fd_sc_hd__buf_1
xbuf_p_ng6 p_ng6 vss vss vdd vdd p_ng6_a sky130_fd_sc_hd__buf_1
xbuf_p_pg7 p_pg7 vss vss vdd vdd p_pg7_a sky130_fd_sc_hd__buf_1
xbuf_p_ng7 p_ng7 vss vss vdd vdd p_ng7_a sky130_fd_sc_hd__buf_1
xbuf_p_pg8 p_pg8 vss vss vdd vdd p_pg8_a sky130_fd_sc_hd__buf_1
xbuf_p_ng8 p_ng8 vss vss vdd vdd p_ng8_a sky130_fd_sc_hd__buf_1
xbuf_p_pg9 p_pg9 vss vss vdd vdd p_pg9_a sky130_fd_sc_hd__buf_2
xbuf_p_ng9 p_ng9 vss vss vdd vdd p_ng9_a sky130_fd_sc_hd__buf_2
xbuf_p_pgt p_pgt vss vss vdd vdd p_pgt_a sky130_fd_sc_hd__buf_1
xbuf_p_ngt p_ngt vss vss vdd vdd p_ngt_a sky130_fd_sc_hd__buf_1
xbuf_p_d0 p_d0 vss vss vdd vdd p_d0_a sky130_fd_sc_hd__buf_1
xbuf_p_d1 p_d1 vss vss vdd vdd p_d1_a sky130_fd_sc_hd__buf_1
xbuf_p_d2 p_d2 vss vss vdd vdd p_d2_a sky130_fd_sc_hd__buf_1
xbuf_p_d3 p_d3 vss vss vdd vdd p_d3_a sky130_fd_sc_hd__buf_1
xbuf_p_d4 p_d4 vss vss vdd vdd p_d4_a sky130_fd_sc_hd__buf_2
xbuf_n_pg5 n_pg5 vss vss vdd vdd n_pg5_a sky130_fd_sc_hd__buf_1
xbuf_n_ng5 n_ng5 vss vss vdd vdd n_ng5_a sky130_fd_sc_hd__buf_1
xbuf_n_pg6 n_pg6 vss vss vdd vdd n_pg6_a sky130_fd_sc_hd__buf_1
xbuf_n_ng6 n_ng6 vss vss vdd vdd n_ng6_a sky130_fd_sc_hd__buf_1
xbuf_n_pg7 n_pg7 vss vss vdd vdd n_pg7_a sky130_fd_sc_hd__buf_1
xbuf_n_ng7 n_ng7 vss vss vdd vdd n_ng7_a sky130_fd_sc_hd__buf_1
xbuf_n_pg8 n_pg8 vss vss vdd vdd n_pg8_a sky130_fd_sc_hd__buf_1
xbuf_n_ng8 n_ng8 vss vss vdd vdd n_ng8_a sky130_fd_sc_hd__buf_1
xbuf_n_pg9 n_pg9 vss vss vdd vdd n_pg9_a sky130_fd_sc_hd__buf_2
xbuf_n_ng9 n_ng9 vss vss vdd vdd n_ng9_a sky130_fd_sc_hd__buf_2
xbuf_n_pgt n_pgt vss vss vdd vdd n_pgt_a sky130_fd_sc_hd__buf_1
xbuf_n_ngt n_ngt vss vss vdd vdd n_ngt_a sky130_fd_sc_hd__buf_1
xbuf_n_d0 n_d0 vss vss vdd vdd n_d0_a sky130_fd_sc_hd__buf_1
xbuf_n_d1 n_d1 vss vss vdd vdd n_d1_a sky130_fd_sc_hd__buf_1
xbuf_n_d2 n_d2 vss vss vdd vdd n_d2_a sky130_fd_sc_hd__buf_1
xbuf_n_d3 n_d3 vss vss vdd vdd n_d3_a sky130_fd_sc_hd__buf_1
xbuf_n_d4 n_d4 vss vss vdd vdd n_d4_a sky130_fd_sc_hd__buf_2
* the input pmos gates take about 0.37 pF a side, so each side has its own buf_16 to keep
* sample_bottom_b within 3 ns of the falling edge at the slow corner (0.8 ns, flow/constraint.sdc)
xbuf_sample_bottom_b_p sample_bottom_b vss vss vdd vdd sbb_p sky130_fd_sc_hd__buf_16
xbuf_sample_bottom_b_n sample_bottom_b vss vss vdd vdd sbb_n sky130_fd_sc_hd__buf_16
xbuf_sample_bottom sample_bottom vss vss vdd vdd sb sky130_fd_sc_hd__buf_4
* the top-plate nmos and pmos gates take about 0.45 and 0.55 pf, so both phases have a buf_16
xbuf_sample_top_b sample_top_b vss vss vdd vdd stb sky130_fd_sc_hd__buf_16
xbuf_sample_top sample_top vss vss vdd vdd st sky130_fd_sc_hd__buf_16
xbuf_latch_clk latch_clk vss vss vdd vdd lclk sky130_fd_sc_hd__buf_4

* preamplifier mode, static
xbuf_fast fast vss vss vdd vdd fast_a sky130_fd_sc_hd__buf_1
xinv_fast fast vss vss vdd vdd fast_b sky130_fd_sc_hd__inv_1

* dac sides
xdac_p xp yp bp5 bp6 bp7 bp8 bp9 bpt
+ p_pg5_a p_pg6_a p_pg7_a p_pg8_a p_pg9_a p_pgt_a
+ p_ng5_a p_ng6_a p_ng7_a p_ng8_a p_ng9_a p_ngt_a
+ p_d0_a p_d1_a p_d2_a p_d3_a p_d4_a vrefp vrefn vdd vss cdac
xdac_n xn yn bn5 bn6 bn7 bn8 bn9 bnt
+ n_pg5_a n_pg6_a n_pg7_a n_pg8_a n_pg9_a n_pgt_a
+ n_ng5_a n_ng6_a n_ng7_a n_ng8_a n_ng9_a n_ngt_a
+ n_d0_a n_d1_a n_d2_a n_d3_a n_d4_a vrefp vrefn vdd vss cdac

* input switches, one tgate unit per 4 dac units (at least one a branch)
* with 8x8 um units tau is 3.5 ns at mid-scale at ss_cold, against 7 ns
* wells at vrefp keep the body effect small
xsw_p9_0 vinp bp9 sb sbb_p vrefp vss tgate
xsw_p9_1 vinp bp9 sb sbb_p vrefp vss tgate
xsw_p9_2 vinp bp9 sb sbb_p vrefp vss tgate
xsw_p9_3 vinp bp9 sb sbb_p vrefp vss tgate
xsw_p8_0 vinp bp8 sb sbb_p vrefp vss tgate
xsw_p8_1 vinp bp8 sb sbb_p vrefp vss tgate
xsw_p7_0 vinp bp7 sb sbb_p vrefp vss tgate
xsw_p6_0 vinp bp6 sb sbb_p vrefp vss tgate
xsw_p5_0 vinp bp5 sb sbb_p vrefp vss tgate
xsw_pt_0 vinp bpt sb sbb_p vrefp vss tgate
xsw_n9_0 vinn bn9 sb sbb_n vrefp vss tgate
xsw_n9_1 vinn bn9 sb sbb_n vrefp vss tgate
xsw_n9_2 vinn bn9 sb sbb_n vrefp vss tgate
xsw_n9_3 vinn bn9 sb sbb_n vrefp vss tgate
xsw_n8_0 vinn bn8 sb sbb_n vrefp vss tgate
xsw_n8_1 vinn bn8 sb sbb_n vrefp vss tgate
xsw_n7_0 vinn bn7 sb sbb_n vrefp vss tgate
xsw_n6_0 vinn bn6 sb sbb_n vrefp vss tgate
xsw_n5_0 vinn bn5 sb sbb_n vrefp vss tgate
xsw_nt_0 vinn bnt sb sbb_n vrefp vss tgate

* top plates to vcm, two units a side, and the top plate short, four units
* wells at vdd because x rises past vrefp at an input common mode of 0.8 v
xsw_xp_vcm0 xp vcm st stb vdd vss xswitch
xsw_xp_vcm1 xp vcm st stb vdd vss xswitch
xsw_xn_vcm0 xn vcm st stb vdd vss xswitch
xsw_xn_vcm1 xn vcm st stb vdd vss xswitch
* half of the short adds to the input time constant. two units are turned round, because the drawn
* unit's a and b ends carry 5.4 and 5.6 ff of their own wiring
xsw_short0 xp xn st stb vdd vss xswitch
xsw_short1 xn xp st stb vdd vss xswitch
xsw_short2 xp xn st stb vdd vss xswitch
xsw_short3 xn xp st stb vdd vss xswitch

* lsb top plate reset to its zero state
* 0.76 kohm (p) and 1.6 kohm (n) at ss_cold against about 4.9 pf,
* 13 time constants in the 107 ns track phase at 28 mhz
xy_p yp st vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xy_n yn stb vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias and comparator
xbias vdd vss vrefp vrefn vbn vcm pd bias
xpreamp xp xn pre_p pre_n vbn fast_a fast_b vdd vss preamp
xlatch pre_p pre_n lclk latch_p latch_n vdd vss strongarm
xbuf_comp latch_p vss vss vdd vdd comp sky130_fd_sc_hd__buf_1

* top-level wire loads of the drawn converter: signoff extract signoff/converter.toml sar10, then
* scripts/converter_wiring.py (make converter-wiring), each net's wiring less the blocks' own,
* couplings lumped to vss
cwvinp vinp vss 18.1f
cwvinn vinn vss 18.1f
cwrefp vrefp vss 239f
cwrefn vrefn vss 168f
cwvcm vcm vss 26.7f
cwxp xp vss 28.9f
cwxn xn vss 28.5f
cwsb sb vss 7.1f
cwsbb_p sbb_p vss 9.2f
cwsbb_n sbb_n vss 8.9f
cwst st vss 61.1f
cwstb stb vss 66.1f
cwlclk lclk vss 2.3f
* preamplifier outputs to the latch, from the same extraction with their coupling to each other
* kept apart, because the differential output sees it twice
cwpre_p pre_p vss 3.1f
cwpre_n pre_n vss 3.0f
cwpre pre_p pre_n 0.95f
* mode lines, static
cwpd pd vss 37.6f
cwfast_a fast_a vss 45.3f
cwfast_b fast_b vss 43.5f
* bottom-plate routes from the input switches to the core
cwbp9 bp9 vss 9.7f
cwbp8 bp8 vss 13.1f
cwbp7 bp7 vss 12.1f
cwbp6 bp6 vss 18.9f
cwbp5 bp5 vss 22.1f
cwbpt bpt vss 16.7f
cwbn9 bn9 vss 9.7f
cwbn8 bn8 vss 13.1f
cwbn7 bn7 vss 12.1f
cwbn6 bn6 vss 18.9f
cwbn5 bn5 vss 22.1f
cwbnt bnt vss 16.7f
.ends sar10
