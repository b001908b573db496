switch row output pole at full scale, with the load and the next stage

.include build/cells/load.spice

* every cell on into OUTP, gates held at the driver's rails
vgp gp 0 0
vgn gn 0 {vdd}

* cell currents, 4 uA a unit
icell0 0 cs0 4u
icell1 0 cs1 8u
icell2 0 cs2 16u
icell3 0 cs3 32u
icell4 0 cs4 64u
icell5 0 cs5 64u
icell6 0 cs6 64u
icell7 0 cs7 64u
icell8 0 cs8 64u
icell9 0 cs9 64u
icell10 0 cs10 64u
icell11 0 cs11 64u
icell12 0 cs12 64u
icell13 0 cs13 64u
icell14 0 cs14 64u
icell15 0 cs15 64u
icell16 0 cs16 64u
icell17 0 cs17 64u
icell18 0 cs18 64u

xrow cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn outp outn 0 switch_row
xload outp outn 0 load
cnext_p outp 0 0.2p
cnext_n outn 0 0.2p

* unit test current into OUTP
itest 0 outp dc 0 ac 1

.option num_threads=1
.control
op
let cs = vector(19)
let k = 0
while k < 19
  let cs[k] = v(cs{$&k})
  let k = k + 1
end
let cs_spread_mv = 1000 * (vecmax(cs) - vecmin(cs))
echo "cs_spread_mv = $&cs_spread_mv"
echo "cs_unary_v = $&v(cs16)"
echo "cs_binary_v = $&v(cs0)"
echo "outp_v = $&v(outp)"

ac dec 100 1meg 100g
let z = mag(v(outp))
let z_low = z[0]
let edge = z_low / sqrt(2)
meas ac f3db_hz when z=edge fall=1
let tau_ns = 1e9 / (2 * pi * f3db_hz)
echo "r_out_ohm = $&z_low"
echo "tau_ns = $&tau_ns"
.endc
.end
