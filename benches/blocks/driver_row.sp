driver row clock skew: 19 drivers switching at one clock edge on the switch row

.include build/cells/clock_gate.spice
.include build/cells/switch_row.spice

* supplies
vbench vb 0 {vdd}
vgate vdd_gate 0 {vdd}
vdrv vddd 0 {vdd}
vsw va 0 {vdd}

* clock through the clock gate, known codes clocked at 5 ns and 25 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 5)
vpd pd_src 0 0
xbclk clk_src 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xbpd pd_src 0 0 vb vb pd sky130_fd_sc_hd__buf_2
xgate clk pd clki vdd_gate 0 clock_gate

* eight input latch clock pins, the decoder clock pin and the wiring outside the row
cclk clki 0 40f

* even cells go from 0 to 1 at the 45 ns edge and back at 65 ns, odd cells the other way
vsel_even even_src 0 pwl(0 0 37n 0 37.1n {vdd} 57n {vdd} 57.1n 0)
vsel_odd odd_src 0 pwl(0 {vdd} 37n {vdd} 37.1n 0 57n 0 57.1n {vdd})
xbsel0 even_src 0 0 vb vb sel0 sky130_fd_sc_hd__buf_2
xbsel1 odd_src 0 0 vb vb sel1 sky130_fd_sc_hd__buf_2
xbsel2 even_src 0 0 vb vb sel2 sky130_fd_sc_hd__buf_2
xbsel3 odd_src 0 0 vb vb sel3 sky130_fd_sc_hd__buf_2
xbsel4 even_src 0 0 vb vb sel4 sky130_fd_sc_hd__buf_2
xbsel5 odd_src 0 0 vb vb sel5 sky130_fd_sc_hd__buf_2
xbsel6 even_src 0 0 vb vb sel6 sky130_fd_sc_hd__buf_2
xbsel7 odd_src 0 0 vb vb sel7 sky130_fd_sc_hd__buf_2
xbsel8 even_src 0 0 vb vb sel8 sky130_fd_sc_hd__buf_2
xbsel9 odd_src 0 0 vb vb sel9 sky130_fd_sc_hd__buf_2
xbsel10 even_src 0 0 vb vb sel10 sky130_fd_sc_hd__buf_2
xbsel11 odd_src 0 0 vb vb sel11 sky130_fd_sc_hd__buf_2
xbsel12 even_src 0 0 vb vb sel12 sky130_fd_sc_hd__buf_2
xbsel13 odd_src 0 0 vb vb sel13 sky130_fd_sc_hd__buf_2
xbsel14 even_src 0 0 vb vb sel14 sky130_fd_sc_hd__buf_2
xbsel15 odd_src 0 0 vb vb sel15 sky130_fd_sc_hd__buf_2
xbsel16 even_src 0 0 vb vb sel16 sky130_fd_sc_hd__buf_2
xbsel17 odd_src 0 0 vb vb sel17 sky130_fd_sc_hd__buf_2
xbsel18 even_src 0 0 vb vb sel18 sky130_fd_sc_hd__buf_2

xdut sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ clki gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ vddd 0 driver_row

* the switch row, dummy gates beside the binary pairs included, with its cell currents and the drawn
* array's cell lines on each pair's common-source node
xrow cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ outp outn 0 switch_row
itail0 va cs0 4u
itail1 va cs1 8u
itail2 va cs2 16u
itail3 va cs3 32u
itail4 va cs4 64u
itail5 va cs5 64u
itail6 va cs6 64u
itail7 va cs7 64u
itail8 va cs8 64u
itail9 va cs9 64u
itail10 va cs10 64u
itail11 va cs11 64u
itail12 va cs12 64u
itail13 va cs13 64u
itail14 va cs14 64u
itail15 va cs15 64u
itail16 va cs16 64u
itail17 va cs17 64u
itail18 va cs18 64u
cline0 cs0 0 50f
cline1 cs1 0 50f
cline2 cs2 0 50f
cline3 cs3 0 50f
cline4 cs4 0 120f
cline5 cs5 0 120f
cline6 cs6 0 120f
cline7 cs7 0 120f
cline8 cs8 0 120f
cline9 cs9 0 120f
cline10 cs10 0 120f
cline11 cs11 0 120f
cline12 cs12 0 120f
cline13 cs13 0 120f
cline14 cs14 0 120f
cline15 cs15 0 120f
cline16 cs16 0 120f
cline17 cs17 0 120f
cline18 cs18 0 120f
rload_p outp 0 250
rload_n outn 0 250
cout_p outp 0 0.2p
cout_n outn 0 0.2p

* fine steps only around the two clock edges that the figures read: every vertex of this source is a
* breakpoint, and ngspice cuts its step after a breakpoint to a tenth of the spacing and lets it grow at
* most twofold, so from 45.35 to 46.8 ns and from 65.35 to 66.8 ns (vertices every 8 ps) the steps are
* about 1.3 ps and none is over 4.2 ps; elsewhere the step is free up to 100 ps. Every switching of a
* sound row (falling output at mid-swing, gp and gn crossing) lies in these windows at every corner; the
* record runs on to 3 ns after each edge, so that a slow or faulty driver still gives its figures
vfine fine 0 pwl(45.350n 0 45.358n 0 45.366n 0 45.374n 0 45.382n 0 45.390n 0 45.398n 0 45.406n 0 45.414n 0 45.422n 0
+ 45.430n 0 45.438n 0 45.446n 0 45.454n 0 45.462n 0 45.470n 0 45.478n 0 45.486n 0 45.494n 0 45.502n 0
+ 45.510n 0 45.518n 0 45.526n 0 45.534n 0 45.542n 0 45.550n 0 45.558n 0 45.566n 0 45.574n 0 45.582n 0
+ 45.590n 0 45.598n 0 45.606n 0 45.614n 0 45.622n 0 45.630n 0 45.638n 0 45.646n 0 45.654n 0 45.662n 0
+ 45.670n 0 45.678n 0 45.686n 0 45.694n 0 45.702n 0 45.710n 0 45.718n 0 45.726n 0 45.734n 0 45.742n 0
+ 45.750n 0 45.758n 0 45.766n 0 45.774n 0 45.782n 0 45.790n 0 45.798n 0 45.806n 0 45.814n 0 45.822n 0
+ 45.830n 0 45.838n 0 45.846n 0 45.854n 0 45.862n 0 45.870n 0 45.878n 0 45.886n 0 45.894n 0 45.902n 0
+ 45.910n 0 45.918n 0 45.926n 0 45.934n 0 45.942n 0 45.950n 0 45.958n 0 45.966n 0 45.974n 0 45.982n 0
+ 45.990n 0 45.998n 0 46.006n 0 46.014n 0 46.022n 0 46.030n 0 46.038n 0 46.046n 0 46.054n 0 46.062n 0
+ 46.070n 0 46.078n 0 46.086n 0 46.094n 0 46.102n 0 46.110n 0 46.118n 0 46.126n 0 46.134n 0 46.142n 0
+ 46.150n 0 46.158n 0 46.166n 0 46.174n 0 46.182n 0 46.190n 0 46.198n 0 46.206n 0 46.214n 0 46.222n 0
+ 46.230n 0 46.238n 0 46.246n 0 46.254n 0 46.262n 0 46.270n 0 46.278n 0 46.286n 0 46.294n 0 46.302n 0
+ 46.310n 0 46.318n 0 46.326n 0 46.334n 0 46.342n 0 46.350n 0 46.358n 0 46.366n 0 46.374n 0 46.382n 0
+ 46.390n 0 46.398n 0 46.406n 0 46.414n 0 46.422n 0 46.430n 0 46.438n 0 46.446n 0 46.454n 0 46.462n 0
+ 46.470n 0 46.478n 0 46.486n 0 46.494n 0 46.502n 0 46.510n 0 46.518n 0 46.526n 0 46.534n 0 46.542n 0
+ 46.550n 0 46.558n 0 46.566n 0 46.574n 0 46.582n 0 46.590n 0 46.598n 0 46.606n 0 46.614n 0 46.622n 0
+ 46.630n 0 46.638n 0 46.646n 0 46.654n 0 46.662n 0 46.670n 0 46.678n 0 46.686n 0 46.694n 0 46.702n 0
+ 46.710n 0 46.718n 0 46.726n 0 46.734n 0 46.742n 0 46.750n 0 46.758n 0 46.766n 0 46.774n 0 46.782n 0
+ 46.790n 0 46.798n 0 65.350n 0 65.358n 0 65.366n 0 65.374n 0 65.382n 0 65.390n 0 65.398n 0 65.406n 0
+ 65.414n 0 65.422n 0 65.430n 0 65.438n 0 65.446n 0 65.454n 0 65.462n 0 65.470n 0 65.478n 0 65.486n 0
+ 65.494n 0 65.502n 0 65.510n 0 65.518n 0 65.526n 0 65.534n 0 65.542n 0 65.550n 0 65.558n 0 65.566n 0
+ 65.574n 0 65.582n 0 65.590n 0 65.598n 0 65.606n 0 65.614n 0 65.622n 0 65.630n 0 65.638n 0 65.646n 0
+ 65.654n 0 65.662n 0 65.670n 0 65.678n 0 65.686n 0 65.694n 0 65.702n 0 65.710n 0 65.718n 0 65.726n 0
+ 65.734n 0 65.742n 0 65.750n 0 65.758n 0 65.766n 0 65.774n 0 65.782n 0 65.790n 0 65.798n 0 65.806n 0
+ 65.814n 0 65.822n 0 65.830n 0 65.838n 0 65.846n 0 65.854n 0 65.862n 0 65.870n 0 65.878n 0 65.886n 0
+ 65.894n 0 65.902n 0 65.910n 0 65.918n 0 65.926n 0 65.934n 0 65.942n 0 65.950n 0 65.958n 0 65.966n 0
+ 65.974n 0 65.982n 0 65.990n 0 65.998n 0 66.006n 0 66.014n 0 66.022n 0 66.030n 0 66.038n 0 66.046n 0
+ 66.054n 0 66.062n 0 66.070n 0 66.078n 0 66.086n 0 66.094n 0 66.102n 0 66.110n 0 66.118n 0 66.126n 0
+ 66.134n 0 66.142n 0 66.150n 0 66.158n 0 66.166n 0 66.174n 0 66.182n 0 66.190n 0 66.198n 0 66.206n 0
+ 66.214n 0 66.222n 0 66.230n 0 66.238n 0 66.246n 0 66.254n 0 66.262n 0 66.270n 0 66.278n 0 66.286n 0
+ 66.294n 0 66.302n 0 66.310n 0 66.318n 0 66.326n 0 66.334n 0 66.342n 0 66.350n 0 66.358n 0 66.366n 0
+ 66.374n 0 66.382n 0 66.390n 0 66.398n 0 66.406n 0 66.414n 0 66.422n 0 66.430n 0 66.438n 0 66.446n 0
+ 66.454n 0 66.462n 0 66.470n 0 66.478n 0 66.486n 0 66.494n 0 66.502n 0 66.510n 0 66.518n 0 66.526n 0
+ 66.534n 0 66.542n 0 66.550n 0 66.558n 0 66.566n 0 66.574n 0 66.582n 0 66.590n 0 66.598n 0 66.606n 0
+ 66.614n 0 66.622n 0 66.630n 0 66.638n 0 66.646n 0 66.654n 0 66.662n 0 66.670n 0 66.678n 0 66.686n 0
+ 66.694n 0 66.702n 0 66.710n 0 66.718n 0 66.726n 0 66.734n 0 66.742n 0 66.750n 0 66.758n 0 66.766n 0
+ 66.774n 0 66.782n 0 66.790n 0 66.798n 0)
rfine fine 0 1meg

.control
set num_threads=1
save vddd clki gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
tran 1p 68n 45.35n 100p

meas tran vsup find v(vddd) at=45.35n
let half = vsup / 2
let failed = 0
let delay = vector(38)
let index = 0
* the outputs of a low-crossing driver sit together near VSSD for a while, so the time of
* each switching is read where its falling output passes mid-swing
foreach edge 45 65
  let start = ($edge + 0.35) * 1e-9
  let stop = ($edge + 3) * 1e-9
  let fine_end = ($edge + 1.8) * 1e-9
  let tck = -1
  meas tran tck when v(clki)=$&half rise=1 from=$&start to=$&stop
  if tck < 0
    echo error: no clock edge near $edge ns
    let failed = 1
  end
  if $edge = 45
    set even = gp
    set odd = gn
  else
    set even = gn
    set odd = gp
  end
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    set falling = $even
    if $cell % 2 = 1
      set falling = $odd
    end
    let tx = -1
    let vx = -1
    meas tran tx when v($falling$cell)=$&half fall=1 from=$&start to=$&stop
    meas tran vx find v(gp$cell) when v(gp$cell)=v(gn$cell) cross=1 from=$&start to=$&stop
    if tx < 0 | vx < -0.5
      echo error: driver $cell did not switch at the $edge ns edge
      let failed = 1
    end
    if tx > fine_end
      echo note: driver $cell fell after the fine steps of the $edge ns edge, so its time is coarse
    end
    let delay[index] = tx - tck
    let index = index + 1
  end
end
if failed = 1
  quit 1
end

let skew_ps = (vecmax(delay) - vecmin(delay)) * 1e12
let delay_ns = vecmax(delay) * 1e9
echo "skew_ps = $&skew_ps"
echo "delay_ns = $&delay_ns"

* the record of the two windows, for the crossing voltages that the post script reads
set wr_singlescale
set wr_vecnames
wrdata skew.txt clki gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
.endc

.end
