* tresdac macro: core and on-chip loads

.subckt tresdac VDDA VSSA VDDD VSSD CLK D0 D1 D2 D3 D4 D5 D6 D7 PD RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 IREF OUTP OUTN
xcore CLK D0 D1 D2 D3 D4 D5 D6 D7 PD RST_N WALK WIDX0 WIDX1 WIDX2 WIDX3 WIDX4 IREF OUTP OUTN VDDA VSSA VDDD VSSD dac_core
xload OUTP OUTN VSSA load
.ends tresdac
