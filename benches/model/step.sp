tresdac model block run: one cell's driver, switch pair and the load through a step

* supplies and reference mirror
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
.include benches/reference.sp

* clock through a kit buffer and the latch row (clock gate and eight latches), loaded as in the core
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk_buf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xlatch_row clk 0 0 0 0 0 0 0 0 0 clk_int code0 code1 code2 code3 code4 code5 code6 code7 vddd 0 latch_row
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

* cell 11 switches: its select line is taken at 50 ns and dropped at 110 ns, as at codes 112 and 128
vsel sel_src 0 pwl(0 0 32n 0 32.1n {vdd} 92n {vdd} 92.1n 0)
xsel_buf sel_src 0 0 vddd vddd sel11 sky130_fd_sc_hd__buf_2
* cells 4 to 10 stay on OUTP and the rest on OUTN
vsel0 sel0 0 {0}
vsel1 sel1 0 {0}
vsel2 sel2 0 {0}
vsel3 sel3 0 {0}
vsel4 sel4 0 {vdd}
vsel5 sel5 0 {vdd}
vsel6 sel6 0 {vdd}
vsel7 sel7 0 {vdd}
vsel8 sel8 0 {vdd}
vsel9 sel9 0 {vdd}
vsel10 sel10 0 {vdd}
vsel12 sel12 0 {0}
vsel13 sel13 0 {0}
vsel14 sel14 0 {0}
vsel15 sel15 0 {0}
vsel16 sel16 0 {0}
vsel17 sel17 0 {0}
vsel18 sel18 0 {0}

* driver row, switch row, array and bias
xdriver_row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 clk_int gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vddd 0 driver_row
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 outp outn 0 switch_row
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xbias iref 0 vbp vdda 0 bias

* the core's estimates of the wiring between blocks
cw_vbp vbp 0 50f
cw_gp0 gp0 0 10f
cw_gn0 gn0 0 10f
cw_gp1 gp1 0 10f
cw_gn1 gn1 0 10f
cw_gp2 gp2 0 10f
cw_gn2 gn2 0 10f
cw_gp3 gp3 0 10f
cw_gn3 gn3 0 10f
cw_gp4 gp4 0 10f
cw_gn4 gn4 0 10f
cw_gp5 gp5 0 10f
cw_gn5 gn5 0 10f
cw_gp6 gp6 0 10f
cw_gn6 gn6 0 10f
cw_gp7 gp7 0 10f
cw_gn7 gn7 0 10f
cw_gp8 gp8 0 10f
cw_gn8 gn8 0 10f
cw_gp9 gp9 0 10f
cw_gn9 gn9 0 10f
cw_gp10 gp10 0 10f
cw_gn10 gn10 0 10f
cw_gp11 gp11 0 10f
cw_gn11 gn11 0 10f
cw_gp12 gp12 0 10f
cw_gn12 gn12 0 10f
cw_gp13 gp13 0 10f
cw_gn13 gn13 0 10f
cw_gp14 gp14 0 10f
cw_gn14 gn14 0 10f
cw_gp15 gp15 0 10f
cw_gn15 gn15 0 10f
cw_gp16 gp16 0 10f
cw_gn16 gn16 0 10f
cw_gp17 gp17 0 10f
cw_gn17 gn17 0 10f
cw_gp18 gp18 0 10f
cw_gn18 gn18 0 10f
* from the taps of switch_row over driver_row to the load
cw_outp outp 0 20f
cw_outn outn 0 20f

* load and next stage
xload outp outn 0 load
cnext_p outp 0 0.2p
cnext_n outn 0 0.2p

.option num_threads=1
.option klu
.save v(outp) v(outn) v(clk_src)
* a 50 ps step limit moves the fitted delay and time constant by under 0.5 % against 20 ps, at half the cost
.tran 0.01n 130n 0 0.05n

.control
run
let clock = v(clk_src)
set wr_singlescale
set wr_vecnames
wrdata step.txt outp outn clock
.endc
.end
