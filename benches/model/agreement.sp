tresdac model agreement run: the segment codes at DC, each cell read on its own line, one draw of the array

* bench supply and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
.include benches/reference.sp

* bias, array, switch row and loads, as in the core
xbias iref 0 vbp vdda 0 bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xswitch_row line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 outp outn 0 switch_row
xload load_p load_n 0 load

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

* each output into its load through a source that reads its current; the offset on OUTP lifts it
* above its load for the cells' output conductance
voffset_p outp load_p 0
vsense_n outn load_n 0

* step 0 to 20 holds segment code 0, 1, 2, 4, 8, then 16 to 240 by 16, then 255,
* so binary cell k is on at step k + 1 and unary cell 3 + j from step 4 + j
vstep step 0 0
bon0 on0 0 v = (((v(step) > 0.5) && (v(step) < 1.5)) || (v(step) > 19.5)) ? 1 : 0
bon1 on1 0 v = (((v(step) > 1.5) && (v(step) < 2.5)) || (v(step) > 19.5)) ? 1 : 0
bon2 on2 0 v = (((v(step) > 2.5) && (v(step) < 3.5)) || (v(step) > 19.5)) ? 1 : 0
bon3 on3 0 v = (((v(step) > 3.5) && (v(step) < 4.5)) || (v(step) > 19.5)) ? 1 : 0
bon4 on4 0 v = (v(step) > 4.5) ? 1 : 0
bon5 on5 0 v = (v(step) > 5.5) ? 1 : 0
bon6 on6 0 v = (v(step) > 6.5) ? 1 : 0
bon7 on7 0 v = (v(step) > 7.5) ? 1 : 0
bon8 on8 0 v = (v(step) > 8.5) ? 1 : 0
bon9 on9 0 v = (v(step) > 9.5) ? 1 : 0
bon10 on10 0 v = (v(step) > 10.5) ? 1 : 0
bon11 on11 0 v = (v(step) > 11.5) ? 1 : 0
bon12 on12 0 v = (v(step) > 12.5) ? 1 : 0
bon13 on13 0 v = (v(step) > 13.5) ? 1 : 0
bon14 on14 0 v = (v(step) > 14.5) ? 1 : 0
bon15 on15 0 v = (v(step) > 15.5) ? 1 : 0
bon16 on16 0 v = (v(step) > 16.5) ? 1 : 0
bon17 on17 0 v = (v(step) > 17.5) ? 1 : 0
bon18 on18 0 v = (v(step) > 18.5) ? 1 : 0
bgp0 gp0 0 v = {vdd} * (1 - v(on0))
bgn0 gn0 0 v = {vdd} * v(on0)
bgp1 gp1 0 v = {vdd} * (1 - v(on1))
bgn1 gn1 0 v = {vdd} * v(on1)
bgp2 gp2 0 v = {vdd} * (1 - v(on2))
bgn2 gn2 0 v = {vdd} * v(on2)
bgp3 gp3 0 v = {vdd} * (1 - v(on3))
bgn3 gn3 0 v = {vdd} * v(on3)
bgp4 gp4 0 v = {vdd} * (1 - v(on4))
bgn4 gn4 0 v = {vdd} * v(on4)
bgp5 gp5 0 v = {vdd} * (1 - v(on5))
bgn5 gn5 0 v = {vdd} * v(on5)
bgp6 gp6 0 v = {vdd} * (1 - v(on6))
bgn6 gn6 0 v = {vdd} * v(on6)
bgp7 gp7 0 v = {vdd} * (1 - v(on7))
bgn7 gn7 0 v = {vdd} * v(on7)
bgp8 gp8 0 v = {vdd} * (1 - v(on8))
bgn8 gn8 0 v = {vdd} * v(on8)
bgp9 gp9 0 v = {vdd} * (1 - v(on9))
bgn9 gn9 0 v = {vdd} * v(on9)
bgp10 gp10 0 v = {vdd} * (1 - v(on10))
bgn10 gn10 0 v = {vdd} * v(on10)
bgp11 gp11 0 v = {vdd} * (1 - v(on11))
bgn11 gn11 0 v = {vdd} * v(on11)
bgp12 gp12 0 v = {vdd} * (1 - v(on12))
bgn12 gn12 0 v = {vdd} * v(on12)
bgp13 gp13 0 v = {vdd} * (1 - v(on13))
bgn13 gn13 0 v = {vdd} * v(on13)
bgp14 gp14 0 v = {vdd} * (1 - v(on14))
bgn14 gn14 0 v = {vdd} * v(on14)
bgp15 gp15 0 v = {vdd} * (1 - v(on15))
bgn15 gn15 0 v = {vdd} * v(on15)
bgp16 gp16 0 v = {vdd} * (1 - v(on16))
bgn16 gn16 0 v = {vdd} * v(on16)
bgp17 gp17 0 v = {vdd} * (1 - v(on17))
bgn17 gn17 0 v = {vdd} * v(on17)
bgp18 gp18 0 v = {vdd} * (1 - v(on18))
bgn18 gn18 0 v = {vdd} * v(on18)

.option num_threads=1
.option klu
.control
dc vstep 0 20 1
let current_p = i(voffset_p)
let current_n = i(vsense_n)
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
wrdata agreement_codes.txt step outp outn load_p load_n current_p current_n cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18
* full scale again with OUTP lifted
alter voffset_p dc = 0.3
dc vstep 20 20 1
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
wrdata agreement_lifted.txt step outp cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18
.endc
.end
