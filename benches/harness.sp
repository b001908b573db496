* tresdac bench surroundings: supplies, reference mirror, clock and inputs through kit cells, output loads

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* reference current
.include benches/reference.sp

* clock and inputs, 100 ps source edges into kit cells
vclk clk_src 0 pulse(0 {vdda} 10n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xd0_buf d0_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xd1_buf d1_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xd2_buf d2_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xd3_buf d3_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xd4_buf d4_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xd5_buf d5_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xd6_buf d6_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xd7_buf d7_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xrst_buf rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xwalk_buf walk_src 0 0 vbench vbench walk sky130_fd_sc_hd__buf_2
xwidx0_buf widx0_src 0 0 vbench vbench widx0 sky130_fd_sc_hd__buf_2
xwidx1_buf widx1_src 0 0 vbench vbench widx1 sky130_fd_sc_hd__buf_2
xwidx2_buf widx2_src 0 0 vbench vbench widx2 sky130_fd_sc_hd__buf_2
xwidx3_buf widx3_src 0 0 vbench vbench widx3 sky130_fd_sc_hd__buf_2
xwidx4_buf widx4_src 0 0 vbench vbench widx4 sky130_fd_sc_hd__buf_2

* macro
xdut vdda 0 vddd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 pd rst_n walk widx0 widx1 widx2 widx3 widx4 iref outp outn tresdac

* next stage
cnext_p outp 0 0.2p
cnext_n outn 0 0.2p

.option num_threads=1
* KLU halves the run time of the whole macro against the default sparse solver
.option klu
