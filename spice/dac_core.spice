* tresdac core: input latches, decoder, switch drivers, switch pairs, array and bias

.subckt dac_core CLK D0 D1 D2 D3 D4 D5 D6 D7 PD RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 IREF OUTP OUTN VDDA VSSA VDDD VSSD

* clock gate and input latches, one drawn row
xlatch_row CLK PD D0 D1 D2 D3 D4 D5 D6 D7 clk_int code0 code1 code2 code3 code4 code5 code6 code7 VDDD VSSD latch_row

* decoder
xdecoder clk_int RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 code0 code1 code2 code3 code4 code5 code6 code7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 VDDD VSSD decoder

* switch drivers and switch pairs, cells 0 to 3 binary, 4 to 18 unary
xdriver_row sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 clk_int gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 VDDD VSSD driver_row
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 OUTP OUTN VSSA switch_row

* current array and bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 VDDA VSSA current_array
xbias IREF PD vbp VDDA VSSA bias

* wiring between the blocks, estimates until the macro is assembled
cw_vbp vbp VSSA 50f
cw_clk clk_int VSSD 100f
cw_gp0 gp0 VSSD 10f
cw_gn0 gn0 VSSD 10f
cw_gp1 gp1 VSSD 10f
cw_gn1 gn1 VSSD 10f
cw_gp2 gp2 VSSD 10f
cw_gn2 gn2 VSSD 10f
cw_gp3 gp3 VSSD 10f
cw_gn3 gn3 VSSD 10f
cw_gp4 gp4 VSSD 10f
cw_gn4 gn4 VSSD 10f
cw_gp5 gp5 VSSD 10f
cw_gn5 gn5 VSSD 10f
cw_gp6 gp6 VSSD 10f
cw_gn6 gn6 VSSD 10f
cw_gp7 gp7 VSSD 10f
cw_gn7 gn7 VSSD 10f
cw_gp8 gp8 VSSD 10f
cw_gn8 gn8 VSSD 10f
cw_gp9 gp9 VSSD 10f
cw_gn9 gn9 VSSD 10f
cw_gp10 gp10 VSSD 10f
cw_gn10 gn10 VSSD 10f
cw_gp11 gp11 VSSD 10f
cw_gn11 gn11 VSSD 10f
cw_gp12 gp12 VSSD 10f
cw_gn12 gn12 VSSD 10f
cw_gp13 gp13 VSSD 10f
cw_gn13 gn13 VSSD 10f
cw_gp14 gp14 VSSD 10f
cw_gn14 gn14 VSSD 10f
cw_gp15 gp15 VSSD 10f
cw_gn15 gn15 VSSD 10f
cw_gp16 gp16 VSSD 10f
cw_gn16 gn16 VSSD 10f
cw_gp17 gp17 VSSD 10f
cw_gn17 gn17 VSSD 10f
cw_gp18 gp18 VSSD 10f
cw_gn18 gn18 VSSD 10f
* from the taps of switch_row over driver_row to the load
cw_outp OUTP VSSA 20f
cw_outn OUTN VSSA 20f
.ends dac_core

