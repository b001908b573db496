tresdac model block run: cell currents and output conductances at DC

* bench supply and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
.include benches/reference.sp

* bias, array and switch row, every cell steered to OUTP
xbias iref 0 vbp vdda 0 bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xswitch_row line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda outp outn 0 switch_row

* each cell read on its own line, since the switch row joins the drains on one bus
vline0 cs0 line0 0
vline1 cs1 line1 0
vline2 cs2 line2 0
vline3 cs3 line3 0
vline4 cs4 line4 0
vline5 cs5 line5 0
vline6 cs6 line6 0
vline7 cs7 line7 0
vline8 cs8 line8 0
vline9 cs9 line9 0
vline10 cs10 line10 0
vline11 cs11 line11 0
vline12 cs12 line12 0
vline13 cs13 line13 0
vline14 cs14 line14 0
vline15 cs15 line15 0
vline16 cs16 line16 0
vline17 cs17 line17 0
vline18 cs18 line18 0

* OUTP held at one voltage and read through its source
vhold outp 0 0
von outn 0 0.15

* loads alone, at full-scale current
xload load_p load_n 0 load
iload_p 0 load_p 1.02m
iload_n 0 load_n 1.02m

.option num_threads=1
.option klu
.control
op
let load_p_ohm = v(load_p) / 1.02m
let load_n_ohm = v(load_n) / 1.02m
echo "load_p_ohm = $&load_p_ohm"
echo "load_n_ohm = $&load_n_ohm"
echo "vbp_v = $&v(vbp)"
* the two voltages span the output range of every corner
dc vhold 0 0.3 0.3
let held = v(outp)
let cell0 = i(vline0)
let cell1 = i(vline1)
let cell2 = i(vline2)
let cell3 = i(vline3)
let cell4 = i(vline4)
let cell5 = i(vline5)
let cell6 = i(vline6)
let cell7 = i(vline7)
let cell8 = i(vline8)
let cell9 = i(vline9)
let cell10 = i(vline10)
let cell11 = i(vline11)
let cell12 = i(vline12)
let cell13 = i(vline13)
let cell14 = i(vline14)
let cell15 = i(vline15)
let cell16 = i(vline16)
let cell17 = i(vline17)
let cell18 = i(vline18)
set wr_singlescale
set wr_vecnames
wrdata cells.txt held cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18
.endc
.end
