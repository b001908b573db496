driver row clock skew: 19 drivers switching at one clock edge on their switch pairs

.include build/cells/clock_gate.spice
.include build/cells/switch_pair.spice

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

* switch pairs with their cell currents, and the drawn array's cell lines
xpair0 gp0 gn0 cs0 outp outn switch_pair units=1
xpair1 gp1 gn1 cs1 outp outn switch_pair units=2
xpair2 gp2 gn2 cs2 outp outn switch_pair units=4
xpair3 gp3 gn3 cs3 outp outn switch_pair units=8
xpair4 gp4 gn4 cs4 outp outn switch_pair units=16
xpair5 gp5 gn5 cs5 outp outn switch_pair units=16
xpair6 gp6 gn6 cs6 outp outn switch_pair units=16
xpair7 gp7 gn7 cs7 outp outn switch_pair units=16
xpair8 gp8 gn8 cs8 outp outn switch_pair units=16
xpair9 gp9 gn9 cs9 outp outn switch_pair units=16
xpair10 gp10 gn10 cs10 outp outn switch_pair units=16
xpair11 gp11 gn11 cs11 outp outn switch_pair units=16
xpair12 gp12 gn12 cs12 outp outn switch_pair units=16
xpair13 gp13 gn13 cs13 outp outn switch_pair units=16
xpair14 gp14 gn14 cs14 outp outn switch_pair units=16
xpair15 gp15 gn15 cs15 outp outn switch_pair units=16
xpair16 gp16 gn16 cs16 outp outn switch_pair units=16
xpair17 gp17 gn17 cs17 outp outn switch_pair units=16
xpair18 gp18 gn18 cs18 outp outn switch_pair units=16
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

.control
set num_threads=1
save vddd clki gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
tran 2p 80n 30n

meas tran vsup find v(vddd) at=31n
let half = vsup / 2
let failed = 0
let delay = vector(38)
let level = vector(38)
let index = 0
* the outputs of a low-crossing driver sit together near VSSD for a while, so the time of
* each switching is read where its falling output passes mid-swing
foreach edge 45 65
  let start = ($edge - 1) * 1e-9
  let stop = ($edge + 19) * 1e-9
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
    let delay[index] = tx - tck
    let level[index] = vx
    let index = index + 1
  end
end
if failed = 1
  quit 1
end

let skew_ps = (vecmax(delay) - vecmin(delay)) * 1e12
let delay_ns = vecmax(delay) * 1e9
let cross_v = vecmax(level)
echo "skew_ps = $&skew_ps"
echo "delay_ns = $&delay_ns"
echo "cross_v = $&cross_v"
.endc

.end
