* tresdac core: input latches, decoder, switch drivers, switch pairs, array and bias

.subckt dac_core CLK D0 D1 D2 D3 D4 D5 D6 D7 PD RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 IREF OUTP OUTN VDDA VSSA VDDD VSSD

* clock
xclock_gate CLK PD clk_int VDDD VSSD clock_gate

* input latches
xlatch0 D0 clk_int code0 VDDD VSSD input_latch
xlatch1 D1 clk_int code1 VDDD VSSD input_latch
xlatch2 D2 clk_int code2 VDDD VSSD input_latch
xlatch3 D3 clk_int code3 VDDD VSSD input_latch
xlatch4 D4 clk_int code4 VDDD VSSD input_latch
xlatch5 D5 clk_int code5 VDDD VSSD input_latch
xlatch6 D6 clk_int code6 VDDD VSSD input_latch
xlatch7 D7 clk_int code7 VDDD VSSD input_latch

* decoder
xdecoder clk_int RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 code0 code1 code2 code3 code4 code5 code6 code7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 VDDD VSSD decoder

* switch drivers and switch pairs, cells 0 to 3 binary, 4 to 18 unary
xdriver0 sel0 clk_int gp0 gn0 VDDD VSSD switch_driver
xdriver1 sel1 clk_int gp1 gn1 VDDD VSSD switch_driver
xdriver2 sel2 clk_int gp2 gn2 VDDD VSSD switch_driver
xdriver3 sel3 clk_int gp3 gn3 VDDD VSSD switch_driver
xdriver4 sel4 clk_int gp4 gn4 VDDD VSSD switch_driver
xdriver5 sel5 clk_int gp5 gn5 VDDD VSSD switch_driver
xdriver6 sel6 clk_int gp6 gn6 VDDD VSSD switch_driver
xdriver7 sel7 clk_int gp7 gn7 VDDD VSSD switch_driver
xdriver8 sel8 clk_int gp8 gn8 VDDD VSSD switch_driver
xdriver9 sel9 clk_int gp9 gn9 VDDD VSSD switch_driver
xdriver10 sel10 clk_int gp10 gn10 VDDD VSSD switch_driver
xdriver11 sel11 clk_int gp11 gn11 VDDD VSSD switch_driver
xdriver12 sel12 clk_int gp12 gn12 VDDD VSSD switch_driver
xdriver13 sel13 clk_int gp13 gn13 VDDD VSSD switch_driver
xdriver14 sel14 clk_int gp14 gn14 VDDD VSSD switch_driver
xdriver15 sel15 clk_int gp15 gn15 VDDD VSSD switch_driver
xdriver16 sel16 clk_int gp16 gn16 VDDD VSSD switch_driver
xdriver17 sel17 clk_int gp17 gn17 VDDD VSSD switch_driver
xdriver18 sel18 clk_int gp18 gn18 VDDD VSSD switch_driver
xswitch0 gp0 gn0 cs0 OUTP OUTN switch_pair units=1
xswitch1 gp1 gn1 cs1 OUTP OUTN switch_pair units=2
xswitch2 gp2 gn2 cs2 OUTP OUTN switch_pair units=4
xswitch3 gp3 gn3 cs3 OUTP OUTN switch_pair units=8
xswitch4 gp4 gn4 cs4 OUTP OUTN switch_pair units=16
xswitch5 gp5 gn5 cs5 OUTP OUTN switch_pair units=16
xswitch6 gp6 gn6 cs6 OUTP OUTN switch_pair units=16
xswitch7 gp7 gn7 cs7 OUTP OUTN switch_pair units=16
xswitch8 gp8 gn8 cs8 OUTP OUTN switch_pair units=16
xswitch9 gp9 gn9 cs9 OUTP OUTN switch_pair units=16
xswitch10 gp10 gn10 cs10 OUTP OUTN switch_pair units=16
xswitch11 gp11 gn11 cs11 OUTP OUTN switch_pair units=16
xswitch12 gp12 gn12 cs12 OUTP OUTN switch_pair units=16
xswitch13 gp13 gn13 cs13 OUTP OUTN switch_pair units=16
xswitch14 gp14 gn14 cs14 OUTP OUTN switch_pair units=16
xswitch15 gp15 gn15 cs15 OUTP OUTN switch_pair units=16
xswitch16 gp16 gn16 cs16 OUTP OUTN switch_pair units=16
xswitch17 gp17 gn17 cs17 OUTP OUTN switch_pair units=16
xswitch18 gp18 gn18 cs18 OUTP OUTN switch_pair units=16

* current array and bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 VDDA VSSA current_array
xbias IREF PD vbp VDDA VSSA bias

* wire loads outside the drawn array, estimates
cw_vbp vbp VSSA 50f
cw_clk clk_int VSSD 100f
cw_cs0 cs0 VSSA 10f
cw_cs1 cs1 VSSA 10f
cw_cs2 cs2 VSSA 10f
cw_cs3 cs3 VSSA 10f
cw_cs4 cs4 VSSA 10f
cw_cs5 cs5 VSSA 10f
cw_cs6 cs6 VSSA 10f
cw_cs7 cs7 VSSA 10f
cw_cs8 cs8 VSSA 10f
cw_cs9 cs9 VSSA 10f
cw_cs10 cs10 VSSA 10f
cw_cs11 cs11 VSSA 10f
cw_cs12 cs12 VSSA 10f
cw_cs13 cs13 VSSA 10f
cw_cs14 cs14 VSSA 10f
cw_cs15 cs15 VSSA 10f
cw_cs16 cs16 VSSA 10f
cw_cs17 cs17 VSSA 10f
cw_cs18 cs18 VSSA 10f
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
cw_outp OUTP VSSA 100f
cw_outn OUTN VSSA 100f
.ends dac_core

