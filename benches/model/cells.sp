tresdac model block run: cell currents and output conductances at DC

* bench supply and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
.include benches/reference.sp

* bias, array and switch pairs, every cell steered to an OUTP of its own
xbias iref 0 vbp vdda 0 bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xsw0 gp gn cs0 outp0 outn switch_pair units=1
xsw1 gp gn cs1 outp1 outn switch_pair units=2
xsw2 gp gn cs2 outp2 outn switch_pair units=4
xsw3 gp gn cs3 outp3 outn switch_pair units=8
xsw4 gp gn cs4 outp4 outn switch_pair units=16
xsw5 gp gn cs5 outp5 outn switch_pair units=16
xsw6 gp gn cs6 outp6 outn switch_pair units=16
xsw7 gp gn cs7 outp7 outn switch_pair units=16
xsw8 gp gn cs8 outp8 outn switch_pair units=16
xsw9 gp gn cs9 outp9 outn switch_pair units=16
xsw10 gp gn cs10 outp10 outn switch_pair units=16
xsw11 gp gn cs11 outp11 outn switch_pair units=16
xsw12 gp gn cs12 outp12 outn switch_pair units=16
xsw13 gp gn cs13 outp13 outn switch_pair units=16
xsw14 gp gn cs14 outp14 outn switch_pair units=16
xsw15 gp gn cs15 outp15 outn switch_pair units=16
xsw16 gp gn cs16 outp16 outn switch_pair units=16
xsw17 gp gn cs17 outp17 outn switch_pair units=16
xsw18 gp gn cs18 outp18 outn switch_pair units=16
vgp gp 0 0
vgn gn 0 {vdd}

* each OUTP held at one voltage and read through its own source
vhold hold 0 0
vread0 outp0 hold 0
vread1 outp1 hold 0
vread2 outp2 hold 0
vread3 outp3 hold 0
vread4 outp4 hold 0
vread5 outp5 hold 0
vread6 outp6 hold 0
vread7 outp7 hold 0
vread8 outp8 hold 0
vread9 outp9 hold 0
vread10 outp10 hold 0
vread11 outp11 hold 0
vread12 outp12 hold 0
vread13 outp13 hold 0
vread14 outp14 hold 0
vread15 outp15 hold 0
vread16 outp16 hold 0
vread17 outp17 hold 0
vread18 outp18 hold 0
von outn 0 0.15

* loads alone, at full-scale current
xload load_p load_n 0 load
iload_p 0 load_p 1.02m
iload_n 0 load_n 1.02m

.option num_threads=1
.control
op
let load_p_ohm = v(load_p) / 1.02m
let load_n_ohm = v(load_n) / 1.02m
echo "load_p_ohm = $&load_p_ohm"
echo "load_n_ohm = $&load_n_ohm"
echo "vbp_v = $&v(vbp)"
* the two voltages span the output range of every corner
dc vhold 0 0.3 0.3
let held = v(hold)
let cell0 = i(vread0)
let cell1 = i(vread1)
let cell2 = i(vread2)
let cell3 = i(vread3)
let cell4 = i(vread4)
let cell5 = i(vread5)
let cell6 = i(vread6)
let cell7 = i(vread7)
let cell8 = i(vread8)
let cell9 = i(vread9)
let cell10 = i(vread10)
let cell11 = i(vread11)
let cell12 = i(vread12)
let cell13 = i(vread13)
let cell14 = i(vread14)
let cell15 = i(vread15)
let cell16 = i(vread16)
let cell17 = i(vread17)
let cell18 = i(vread18)
set wr_singlescale
set wr_vecnames
wrdata cells.txt held cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 cell16 cell17 cell18
.endc
.end
