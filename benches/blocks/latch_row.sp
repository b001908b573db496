latch row set-up and hold at its pins, D edges stepped across the falling CLK edge

.include build/cells/driver_row.spice
.include build/stimulus/latch_row.sp

* supplies
vbench vb 0 {vdd}
vdut vddd 0 {vdd}

* clock and inputs through kit cells, as at the macro pins
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbclk clk_src 0 0 vb vb clk sky130_fd_sc_hd__clkbuf_4
xbd0 d0_src 0 0 vb vb d0 sky130_fd_sc_hd__buf_2
xbd1 d1_src 0 0 vb vb d1 sky130_fd_sc_hd__buf_2
xbd2 d2_src 0 0 vb vb d2 sky130_fd_sc_hd__buf_2
xbd3 d3_src 0 0 vb vb d3 sky130_fd_sc_hd__buf_2
xbd4 d4_src 0 0 vb vb d4 sky130_fd_sc_hd__buf_2
xbd5 d5_src 0 0 vb vb d5 sky130_fd_sc_hd__buf_2
xbd6 d6_src 0 0 vb vb d6 sky130_fd_sc_hd__buf_2
xbd7 d7_src 0 0 vb vb d7 sky130_fd_sc_hd__buf_2

xdut clk 0 d0 d1 d2 d3 d4 d5 d6 d7 clk_int q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 latch_row

* clk_int as in the core: the driver row's 19 clock pins with its drawn spine's extracted wiring
* (115 fF), the decoder's clock pin (nine inv_1 inputs) and the estimate of the wire between blocks
xdrivers 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_int
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ vddd 0 driver_row
cspine clk_int 0 115f
cw_clk clk_int 0 100f
xdecoder_clk0 clk_int 0 0 vddd vddd decoder_clk0 sky130_fd_sc_hd__inv_1
xdecoder_clk1 clk_int 0 0 vddd vddd decoder_clk1 sky130_fd_sc_hd__inv_1
xdecoder_clk2 clk_int 0 0 vddd vddd decoder_clk2 sky130_fd_sc_hd__inv_1
xdecoder_clk3 clk_int 0 0 vddd vddd decoder_clk3 sky130_fd_sc_hd__inv_1
xdecoder_clk4 clk_int 0 0 vddd vddd decoder_clk4 sky130_fd_sc_hd__inv_1
xdecoder_clk5 clk_int 0 0 vddd vddd decoder_clk5 sky130_fd_sc_hd__inv_1
xdecoder_clk6 clk_int 0 0 vddd vddd decoder_clk6 sky130_fd_sc_hd__inv_1
xdecoder_clk7 clk_int 0 0 vddd vddd decoder_clk7 sky130_fd_sc_hd__inv_1
xdecoder_clk8 clk_int 0 0 vddd vddd decoder_clk8 sky130_fd_sc_hd__inv_1

* each Q with one decoder input and its wire
xq0 q0 0 0 vddd vddd nq0 sky130_fd_sc_hd__inv_1
xq1 q1 0 0 vddd vddd nq1 sky130_fd_sc_hd__inv_1
xq2 q2 0 0 vddd vddd nq2 sky130_fd_sc_hd__inv_1
xq3 q3 0 0 vddd vddd nq3 sky130_fd_sc_hd__inv_1
xq4 q4 0 0 vddd vddd nq4 sky130_fd_sc_hd__inv_1
xq5 q5 0 0 vddd vddd nq5 sky130_fd_sc_hd__inv_1
xq6 q6 0 0 vddd vddd nq6 sky130_fd_sc_hd__inv_1
xq7 q7 0 0 vddd vddd nq7 sky130_fd_sc_hd__inv_1
cq0 q0 0 18f
cq1 q1 0 18f
cq2 q2 0 18f
cq3 q3 0 18f
cq4 q4 0 18f
cq5 q5 0 18f
cq6 q6 0 18f
cq7 q7 0 18f

.option num_threads=1
.save v(clk) v(clk_int) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.tran 0.5n {tstop} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata latch_row.txt clk clk_int d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7
.endc
.end
