* analog path at DC: bias, current array, switch row and loads, each switch gate from a kit inverter on VDDD

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* reference current
.include benches/reference.sp

* bias, array, switch row and loads, as in the core and the macro
xbias iref 0 vbp vdda 0 bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 outp outn 0 switch_row
xload outp outn 0 load

* switch gates at the driver's rails, low on the side that takes the current
xinvp0 sel0 0 0 vddd vddd gp0 sky130_fd_sc_hd__inv_1
xinvn0 selb0 0 0 vddd vddd gn0 sky130_fd_sc_hd__inv_1
xinvp1 sel1 0 0 vddd vddd gp1 sky130_fd_sc_hd__inv_1
xinvn1 selb1 0 0 vddd vddd gn1 sky130_fd_sc_hd__inv_1
xinvp2 sel2 0 0 vddd vddd gp2 sky130_fd_sc_hd__inv_1
xinvn2 selb2 0 0 vddd vddd gn2 sky130_fd_sc_hd__inv_1
xinvp3 sel3 0 0 vddd vddd gp3 sky130_fd_sc_hd__inv_1
xinvn3 selb3 0 0 vddd vddd gn3 sky130_fd_sc_hd__inv_1
xinvp4 sel4 0 0 vddd vddd gp4 sky130_fd_sc_hd__inv_1
xinvn4 selb4 0 0 vddd vddd gn4 sky130_fd_sc_hd__inv_1
xinvp5 sel5 0 0 vddd vddd gp5 sky130_fd_sc_hd__inv_1
xinvn5 selb5 0 0 vddd vddd gn5 sky130_fd_sc_hd__inv_1
xinvp6 sel6 0 0 vddd vddd gp6 sky130_fd_sc_hd__inv_1
xinvn6 selb6 0 0 vddd vddd gn6 sky130_fd_sc_hd__inv_1
xinvp7 sel7 0 0 vddd vddd gp7 sky130_fd_sc_hd__inv_1
xinvn7 selb7 0 0 vddd vddd gn7 sky130_fd_sc_hd__inv_1
xinvp8 sel8 0 0 vddd vddd gp8 sky130_fd_sc_hd__inv_1
xinvn8 selb8 0 0 vddd vddd gn8 sky130_fd_sc_hd__inv_1
xinvp9 sel9 0 0 vddd vddd gp9 sky130_fd_sc_hd__inv_1
xinvn9 selb9 0 0 vddd vddd gn9 sky130_fd_sc_hd__inv_1
xinvp10 sel10 0 0 vddd vddd gp10 sky130_fd_sc_hd__inv_1
xinvn10 selb10 0 0 vddd vddd gn10 sky130_fd_sc_hd__inv_1
xinvp11 sel11 0 0 vddd vddd gp11 sky130_fd_sc_hd__inv_1
xinvn11 selb11 0 0 vddd vddd gn11 sky130_fd_sc_hd__inv_1
xinvp12 sel12 0 0 vddd vddd gp12 sky130_fd_sc_hd__inv_1
xinvn12 selb12 0 0 vddd vddd gn12 sky130_fd_sc_hd__inv_1
xinvp13 sel13 0 0 vddd vddd gp13 sky130_fd_sc_hd__inv_1
xinvn13 selb13 0 0 vddd vddd gn13 sky130_fd_sc_hd__inv_1
xinvp14 sel14 0 0 vddd vddd gp14 sky130_fd_sc_hd__inv_1
xinvn14 selb14 0 0 vddd vddd gn14 sky130_fd_sc_hd__inv_1
xinvp15 sel15 0 0 vddd vddd gp15 sky130_fd_sc_hd__inv_1
xinvn15 selb15 0 0 vddd vddd gn15 sky130_fd_sc_hd__inv_1
xinvp16 sel16 0 0 vddd vddd gp16 sky130_fd_sc_hd__inv_1
xinvn16 selb16 0 0 vddd vddd gn16 sky130_fd_sc_hd__inv_1
xinvp17 sel17 0 0 vddd vddd gp17 sky130_fd_sc_hd__inv_1
xinvn17 selb17 0 0 vddd vddd gn17 sky130_fd_sc_hd__inv_1
xinvp18 sel18 0 0 vddd vddd gp18 sky130_fd_sc_hd__inv_1
xinvn18 selb18 0 0 vddd vddd gn18 sky130_fd_sc_hd__inv_1

* bench currents into the loads, stepped in after the states to read each load
iprobe_p 0 outp 0
iprobe_n 0 outn 0
