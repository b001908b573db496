.subckt decoder CLK RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 VDDD VSSD

* Bridge and core delays are cut from their 1 ns defaults to tens of ps, so an input
* edge reaches the output buffers within about 0.1 ns. The buffers give the real edges.
.model decoder_adc adc_bridge(in_low={vdda/2} in_high={vdda/2} rise_delay=10p fall_delay=10p)
.model decoder_core d_cosim(simulation="$ROOT/build/decoder/decoder_cosim.so" delay=10p)
.model decoder_dac dac_bridge(out_low=0 out_high={vdda} out_undef={vdda/2} t_rise=20p t_fall=20p)

* d_cosim takes each vector most significant bit first
ain [CLK RST_N WALK WIDX4 WIDX3 WIDX2 WIDX1 WIDX0 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [d_clk d_rst_n d_walk d_widx4 d_widx3 d_widx2 d_widx1 d_widx0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] decoder_adc
acore [d_clk d_rst_n d_walk d_widx4 d_widx3 d_widx2 d_widx1 d_widx0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] decoder_core
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18]
+ [a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18] decoder_dac

* output buffers, fed from dac_bridge levels that are referred to ground (VSSD)
xbuf0 a_sel0 VSSD VSSD VDDD VDDD SEL0 sky130_fd_sc_hd__buf_2
xbuf1 a_sel1 VSSD VSSD VDDD VDDD SEL1 sky130_fd_sc_hd__buf_2
xbuf2 a_sel2 VSSD VSSD VDDD VDDD SEL2 sky130_fd_sc_hd__buf_2
xbuf3 a_sel3 VSSD VSSD VDDD VDDD SEL3 sky130_fd_sc_hd__buf_2
xbuf4 a_sel4 VSSD VSSD VDDD VDDD SEL4 sky130_fd_sc_hd__buf_2
xbuf5 a_sel5 VSSD VSSD VDDD VDDD SEL5 sky130_fd_sc_hd__buf_2
xbuf6 a_sel6 VSSD VSSD VDDD VDDD SEL6 sky130_fd_sc_hd__buf_2
xbuf7 a_sel7 VSSD VSSD VDDD VDDD SEL7 sky130_fd_sc_hd__buf_2
xbuf8 a_sel8 VSSD VSSD VDDD VDDD SEL8 sky130_fd_sc_hd__buf_2
xbuf9 a_sel9 VSSD VSSD VDDD VDDD SEL9 sky130_fd_sc_hd__buf_2
xbuf10 a_sel10 VSSD VSSD VDDD VDDD SEL10 sky130_fd_sc_hd__buf_2
xbuf11 a_sel11 VSSD VSSD VDDD VDDD SEL11 sky130_fd_sc_hd__buf_2
xbuf12 a_sel12 VSSD VSSD VDDD VDDD SEL12 sky130_fd_sc_hd__buf_2
xbuf13 a_sel13 VSSD VSSD VDDD VDDD SEL13 sky130_fd_sc_hd__buf_2
xbuf14 a_sel14 VSSD VSSD VDDD VDDD SEL14 sky130_fd_sc_hd__buf_2
xbuf15 a_sel15 VSSD VSSD VDDD VDDD SEL15 sky130_fd_sc_hd__buf_2
xbuf16 a_sel16 VSSD VSSD VDDD VDDD SEL16 sky130_fd_sc_hd__buf_2
xbuf17 a_sel17 VSSD VSSD VDDD VDDD SEL17 sky130_fd_sc_hd__buf_2
xbuf18 a_sel18 VSSD VSSD VDDD VDDD SEL18 sky130_fd_sc_hd__buf_2

* The bridges draw no current, so every input carries kit inverter inputs that add up
* to its pin capacitance in the synthesised decoder (tt Liberty, rounded to one inv_1).
xload_clk_0 CLK VSSD VSSD VDDD VDDD load_clk_0 sky130_fd_sc_hd__inv_1
xload_clk_1 CLK VSSD VSSD VDDD VDDD load_clk_1 sky130_fd_sc_hd__inv_1
xload_clk_2 CLK VSSD VSSD VDDD VDDD load_clk_2 sky130_fd_sc_hd__inv_1
xload_clk_3 CLK VSSD VSSD VDDD VDDD load_clk_3 sky130_fd_sc_hd__inv_1
xload_clk_4 CLK VSSD VSSD VDDD VDDD load_clk_4 sky130_fd_sc_hd__inv_1
xload_clk_5 CLK VSSD VSSD VDDD VDDD load_clk_5 sky130_fd_sc_hd__inv_1
xload_clk_6 CLK VSSD VSSD VDDD VDDD load_clk_6 sky130_fd_sc_hd__inv_1
xload_clk_7 CLK VSSD VSSD VDDD VDDD load_clk_7 sky130_fd_sc_hd__inv_1
xload_clk_8 CLK VSSD VSSD VDDD VDDD load_clk_8 sky130_fd_sc_hd__inv_1
xload_rst_n_0 RST_N VSSD VSSD VDDD VDDD load_rst_n_0 sky130_fd_sc_hd__inv_1
xload_rst_n_1 RST_N VSSD VSSD VDDD VDDD load_rst_n_1 sky130_fd_sc_hd__inv_1
xload_rst_n_2 RST_N VSSD VSSD VDDD VDDD load_rst_n_2 sky130_fd_sc_hd__inv_1
xload_rst_n_3 RST_N VSSD VSSD VDDD VDDD load_rst_n_3 sky130_fd_sc_hd__inv_1
xload_rst_n_4 RST_N VSSD VSSD VDDD VDDD load_rst_n_4 sky130_fd_sc_hd__inv_1
xload_rst_n_5 RST_N VSSD VSSD VDDD VDDD load_rst_n_5 sky130_fd_sc_hd__inv_1
xload_rst_n_6 RST_N VSSD VSSD VDDD VDDD load_rst_n_6 sky130_fd_sc_hd__inv_1
xload_rst_n_7 RST_N VSSD VSSD VDDD VDDD load_rst_n_7 sky130_fd_sc_hd__inv_1
xload_rst_n_8 RST_N VSSD VSSD VDDD VDDD load_rst_n_8 sky130_fd_sc_hd__inv_1
xload_rst_n_9 RST_N VSSD VSSD VDDD VDDD load_rst_n_9 sky130_fd_sc_hd__inv_1
xload_rst_n_10 RST_N VSSD VSSD VDDD VDDD load_rst_n_10 sky130_fd_sc_hd__inv_1
xload_rst_n_11 RST_N VSSD VSSD VDDD VDDD load_rst_n_11 sky130_fd_sc_hd__inv_1
xload_rst_n_12 RST_N VSSD VSSD VDDD VDDD load_rst_n_12 sky130_fd_sc_hd__inv_1
xload_rst_n_13 RST_N VSSD VSSD VDDD VDDD load_rst_n_13 sky130_fd_sc_hd__inv_1
xload_rst_n_14 RST_N VSSD VSSD VDDD VDDD load_rst_n_14 sky130_fd_sc_hd__inv_1
xload_rst_n_15 RST_N VSSD VSSD VDDD VDDD load_rst_n_15 sky130_fd_sc_hd__inv_1
xload_rst_n_16 RST_N VSSD VSSD VDDD VDDD load_rst_n_16 sky130_fd_sc_hd__inv_1
xload_rst_n_17 RST_N VSSD VSSD VDDD VDDD load_rst_n_17 sky130_fd_sc_hd__inv_1
xload_rst_n_18 RST_N VSSD VSSD VDDD VDDD load_rst_n_18 sky130_fd_sc_hd__inv_1
xload_walk_0 WALK VSSD VSSD VDDD VDDD load_walk_0 sky130_fd_sc_hd__inv_1
xload_widx0_0 WIDX0 VSSD VSSD VDDD VDDD load_widx0_0 sky130_fd_sc_hd__inv_1
xload_widx1_0 WIDX1 VSSD VSSD VDDD VDDD load_widx1_0 sky130_fd_sc_hd__inv_1
xload_widx2_0 WIDX2 VSSD VSSD VDDD VDDD load_widx2_0 sky130_fd_sc_hd__inv_1
xload_widx3_0 WIDX3 VSSD VSSD VDDD VDDD load_widx3_0 sky130_fd_sc_hd__inv_1
xload_widx4_0 WIDX4 VSSD VSSD VDDD VDDD load_widx4_0 sky130_fd_sc_hd__inv_1
xload_code0_0 CODE0 VSSD VSSD VDDD VDDD load_code0_0 sky130_fd_sc_hd__inv_1
xload_code1_0 CODE1 VSSD VSSD VDDD VDDD load_code1_0 sky130_fd_sc_hd__inv_1
xload_code2_0 CODE2 VSSD VSSD VDDD VDDD load_code2_0 sky130_fd_sc_hd__inv_1
xload_code3_0 CODE3 VSSD VSSD VDDD VDDD load_code3_0 sky130_fd_sc_hd__inv_1
xload_code4_0 CODE4 VSSD VSSD VDDD VDDD load_code4_0 sky130_fd_sc_hd__inv_1
xload_code4_1 CODE4 VSSD VSSD VDDD VDDD load_code4_1 sky130_fd_sc_hd__inv_1
xload_code4_2 CODE4 VSSD VSSD VDDD VDDD load_code4_2 sky130_fd_sc_hd__inv_1
xload_code4_3 CODE4 VSSD VSSD VDDD VDDD load_code4_3 sky130_fd_sc_hd__inv_1
xload_code4_4 CODE4 VSSD VSSD VDDD VDDD load_code4_4 sky130_fd_sc_hd__inv_1
xload_code4_5 CODE4 VSSD VSSD VDDD VDDD load_code4_5 sky130_fd_sc_hd__inv_1
xload_code5_0 CODE5 VSSD VSSD VDDD VDDD load_code5_0 sky130_fd_sc_hd__inv_1
xload_code5_1 CODE5 VSSD VSSD VDDD VDDD load_code5_1 sky130_fd_sc_hd__inv_1
xload_code5_2 CODE5 VSSD VSSD VDDD VDDD load_code5_2 sky130_fd_sc_hd__inv_1
xload_code5_3 CODE5 VSSD VSSD VDDD VDDD load_code5_3 sky130_fd_sc_hd__inv_1
xload_code5_4 CODE5 VSSD VSSD VDDD VDDD load_code5_4 sky130_fd_sc_hd__inv_1
xload_code5_5 CODE5 VSSD VSSD VDDD VDDD load_code5_5 sky130_fd_sc_hd__inv_1
xload_code5_6 CODE5 VSSD VSSD VDDD VDDD load_code5_6 sky130_fd_sc_hd__inv_1
xload_code5_7 CODE5 VSSD VSSD VDDD VDDD load_code5_7 sky130_fd_sc_hd__inv_1
xload_code5_8 CODE5 VSSD VSSD VDDD VDDD load_code5_8 sky130_fd_sc_hd__inv_1
xload_code6_0 CODE6 VSSD VSSD VDDD VDDD load_code6_0 sky130_fd_sc_hd__inv_1
xload_code6_1 CODE6 VSSD VSSD VDDD VDDD load_code6_1 sky130_fd_sc_hd__inv_1
xload_code6_2 CODE6 VSSD VSSD VDDD VDDD load_code6_2 sky130_fd_sc_hd__inv_1
xload_code6_3 CODE6 VSSD VSSD VDDD VDDD load_code6_3 sky130_fd_sc_hd__inv_1
xload_code6_4 CODE6 VSSD VSSD VDDD VDDD load_code6_4 sky130_fd_sc_hd__inv_1
xload_code7_0 CODE7 VSSD VSSD VDDD VDDD load_code7_0 sky130_fd_sc_hd__inv_1
xload_code7_1 CODE7 VSSD VSSD VDDD VDDD load_code7_1 sky130_fd_sc_hd__inv_1
xload_code7_2 CODE7 VSSD VSSD VDDD VDDD load_code7_2 sky130_fd_sc_hd__inv_1
xload_code7_3 CODE7 VSSD VSSD VDDD VDDD load_code7_3 sky130_fd_sc_hd__inv_1
xload_code7_4 CODE7 VSSD VSSD VDDD VDDD load_code7_4 sky130_fd_sc_hd__inv_1
xload_code7_5 CODE7 VSSD VSSD VDDD VDDD load_code7_5 sky130_fd_sc_hd__inv_1

.ends decoder
