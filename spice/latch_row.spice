* latch row: the eight input latches and the clock gate, CLK to every latch through one clk_int spine
* from the clock gate, which also leaves the row at CLKI for the decoder and the driver row

.subckt latch_row CLK PD D0 D1 D2 D3 D4 D5 D6 D7 CLKI Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDD VSSD
xclock_gate CLK PD CLKI VDDD VSSD clock_gate
xlatch0 D0 CLKI Q0 VDDD VSSD input_latch
xlatch1 D1 CLKI Q1 VDDD VSSD input_latch
xlatch2 D2 CLKI Q2 VDDD VSSD input_latch
xlatch3 D3 CLKI Q3 VDDD VSSD input_latch
xlatch4 D4 CLKI Q4 VDDD VSSD input_latch
xlatch5 D5 CLKI Q5 VDDD VSSD input_latch
xlatch6 D6 CLKI Q6 VDDD VSSD input_latch
xlatch7 D7 CLKI Q7 VDDD VSSD input_latch
.ends latch_row
