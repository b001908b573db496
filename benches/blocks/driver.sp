switch driver, input latch and clock gate on the internal clock

* supplies
vbench vb 0 {vdda}
vgate vdd_gate 0 {vdda}
vdrv vdd_drv 0 {vdda}
vdrv2 vdd_drv2 0 {vdda}
vlat vdd_lat 0 {vdda}
vsw va 0 {vdda}

* stimulus through kit buffers, with a known code clocked at 5 ns and 25 ns
vclk clk_src 0 pulse(0 {vdda} 5n 100p 100p 9.9n 20n 10)
vpd pd_src 0 pwl(0 0 90n 0 90.1n {vdda} 110n {vdda} 110.1n 0 140n 0 140.1n {vdda}
+ 164.6n {vdda} 164.7n 0 175.2n 0 175.3n {vdda})
vda da_src 0 pwl(0 0 37n 0 37.1n {vdda} 57n {vdda} 57.1n 0 200n 0 200.1n {vdda})
vdb db_src 0 pwl(0 {vdda} 37n {vdda} 37.1n 0 57n 0 57.1n {vdda} 200n {vdda} 200.1n 0)
vdl dl_src 0 pwl(0 0 47n 0 47.1n {vdda} 67n {vdda} 67.1n 0 200n 0 200.1n {vdda})
xbclk clk_src 0 0 vb vb clk sky130_fd_sc_hd__buf_2
xbpd pd_src 0 0 vb vb pd sky130_fd_sc_hd__buf_2
xbda da_src 0 0 vb vb da_buf sky130_fd_sc_hd__buf_2
xbdb db_src 0 0 vb vb db sky130_fd_sc_hd__buf_2
xbdl dl_src 0 0 vb vb dl sky130_fd_sc_hd__buf_2

* clock gate and its load
xgate clk pd clki_out vdd_gate 0 clock_gate
vck clki_out clki 0
vic clki ck_a 0
vid da_buf da 0
xdrv_a da ck_a gp_a gn_a vdd_drv 0 switch_driver
xdrv_b db clki gp_b gn_b vdd_drv2 0 switch_driver
vil clki ck_l 0
xlat dl ck_l q vdd_lat 0 input_latch

* the other 17 drivers and 7 latches (about 110 fF of clock pins), the decoder clock pin and wiring
cload clki 0 240f

* decoder input and wire on the latch output
xqload q 0 0 vb vb q_load sky130_fd_sc_hd__inv_1
cq q 0 18f

* switch pairs of a 16-unit cell on driver a and a 1-unit cell on driver b, with their cell currents
xsw_ap outp_a gp_a cs_a va sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsw_an outn_a gn_a cs_a va sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsw_bp outp_b gp_b cs_b va sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw_bn outn_b gn_b cs_b va sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
itail_a va cs_a 64u
itail_b va cs_b 4u
rload_ap outp_a 0 250
rload_an outn_a 0 250
rload_bp outp_b 0 250
rload_bn outn_b 0 250
cwire_ap gp_a 0 10f
cwire_an gn_a 0 10f
cwire_bp gp_b 0 10f
cwire_bn gn_b 0 10f

.control
set num_threads=1
save va clk clki ck_a gp_a gn_a gp_b gn_b cs_a q i(vck) i(vic) i(vid) i(vil) i(vgate) i(vdrv) i(vlat)
tran 5p 260n

foreach name vsup tk2 tk3 ta2 ta3 tb2 tb3 va2 va3 vb2 vb3 ha2 ha3 hb2 hb3 rp1 rn1 rp2 rn2 rp3 rn3 qd qck qlat qtree tr tf tg3 tg6 c1 c2 c3 c4 c5lo c5hi c6 tl1 tl2 sp1 sn1 sq1 sp2 sn2 sq2 ig id il cs2 cs3 cshi2 cshi3 cslo2 cslo3
  let $name = -1e3
end
meas tran vsup find v(va) at=1n
let half = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup

* driver a takes 0 to 1 at 45 ns and 1 to 0 at 65 ns, driver b the opposite
meas tran tk2 when v(ck_a)=$&half rise=1 from=44n to=64n
meas tran tk3 when v(ck_a)=$&half rise=1 from=64n to=84n
meas tran ta2 when v(gp_a)=v(gn_a) cross=1 from=44n to=64n
meas tran ta3 when v(gp_a)=v(gn_a) cross=1 from=64n to=84n
meas tran tb2 when v(gp_b)=v(gn_b) cross=1 from=44n to=64n
meas tran tb3 when v(gp_b)=v(gn_b) cross=1 from=64n to=84n
meas tran va2 find v(gp_a) when v(gp_a)=v(gn_a) cross=1 from=44n to=64n
meas tran va3 find v(gp_a) when v(gp_a)=v(gn_a) cross=1 from=64n to=84n
meas tran vb2 find v(gp_b) when v(gp_b)=v(gn_b) cross=1 from=44n to=64n
meas tran vb3 find v(gp_b) when v(gp_b)=v(gn_b) cross=1 from=64n to=84n
meas tran ha2 when v(gn_a)=$&half rise=1 from=44n to=64n
meas tran ha3 when v(gp_a)=$&half rise=1 from=64n to=84n
meas tran hb2 when v(gp_b)=$&half rise=1 from=44n to=64n
meas tran hb3 when v(gn_b)=$&half rise=1 from=64n to=84n

* common-source node of the 16-unit cell through both updates
meas tran cs2 find v(cs_a) at=44n
meas tran cs3 find v(cs_a) at=64n
meas tran cshi2 max v(cs_a) from=44n to=50n
meas tran cshi3 max v(cs_a) from=64n to=70n
meas tran cslo2 min v(cs_a) from=44n to=50n
meas tran cslo3 min v(cs_a) from=64n to=70n

* rails before the next update
meas tran rp1 find v(gp_a) at=63n
meas tran rn1 find v(gn_a) at=63n
meas tran rp2 find v(gp_b) at=63n
meas tran rn2 find v(gn_b) at=63n
meas tran rp3 find v(gp_a) at=83n
meas tran rn3 find v(gn_a) at=83n

* pin charge over one edge
meas tran qd integ i(vid) from=36.9n to=39n
meas tran qck integ i(vic) from=64.9n to=67n
meas tran qlat integ i(vil) from=64.9n to=67n
meas tran qtree integ i(vck) from=64.9n to=67n

* clock gate edges, and its delay before and after a release
meas tran tr trig v(clki) val=$&low rise=1 td=64n targ v(clki) val=$&high rise=1 td=64n
meas tran tf trig v(clki) val=$&high fall=1 td=74n targ v(clki) val=$&low fall=1 td=74n
meas tran tg3 trig v(clk) val=$&half rise=1 td=64n targ v(clki) val=$&half rise=1 td=64n
meas tran tg6 trig v(clk) val=$&half rise=1 td=124n targ v(clki) val=$&half rise=1 td=124n

* pd rises at 90 ns (clk high), falls at 110 ns (clk high), rises at 140 ns (clk low),
* falls 0.4 ns before the 165 ns edge and rises 0.2 ns after the 175 ns fall
meas tran c1 min v(clki) from=86.5n to=94n
meas tran c2 max v(clki) from=96.5n to=124n
meas tran c3 min v(clki) from=126.5n to=134n
meas tran c4 max v(clki) from=136.5n to=164n
meas tran c5lo min v(clki) from=166.5n to=174n
meas tran c5hi max v(clki) from=164n to=176n
meas tran c6 max v(clki) from=176.5n to=260n

* latch clock to q at the 55 ns and 75 ns falling edges
meas tran tl1 trig v(clki) val=$&half fall=1 td=54n targ v(q) val=$&half rise=1 td=54n
meas tran tl2 trig v(clki) val=$&half fall=1 td=74n targ v(q) val=$&half fall=1 td=74n

* every d changes at 200 ns with the clock stopped, and no output may follow
meas tran sp1 find v(gp_a) at=199n
meas tran sn1 find v(gn_a) at=199n
meas tran sq1 find v(q) at=199n
meas tran sp2 find v(gp_a) at=259n
meas tran sn2 find v(gn_a) at=259n
meas tran sq2 find v(q) at=259n

* static current with the clock stopped and pd high
meas tran ig avg i(vgate) from=230n to=260n
meas tran id avg i(vdrv) from=230n to=260n
meas tran il avg i(vlat) from=230n to=260n

let failed = 0
foreach name vsup tk2 tk3 ta2 ta3 tb2 tb3 va2 va3 vb2 vb3 ha2 ha3 hb2 hb3 rp1 rn1 rp2 rn2 rp3 rn3 qd qck qlat qtree tr tf tg3 tg6 c1 c2 c3 c4 c5lo c5hi c6 tl1 tl2 sp1 sn1 sq1 sp2 sn2 sq2 ig id il cs2 cs3 cshi2 cshi3 cslo2 cslo3
  if $name < -100
    echo error: measure $name failed
    let failed = 1
  end
end
if tl1 > 5e-9 | tl2 > 5e-9
  echo error: a latch edge came from a later clock
  let failed = 1
end
if failed = 1
  quit 1
end

let gate_ok = 1
if c1 < high | c2 > low | c3 < high | c4 > low | c6 > low
  let gate_ok = 0
end
if c5lo < high & c5hi > low
  let gate_ok = 0
end
if abs(tg6 - tg3) > 20e-12
  let gate_ok = 0
end
let hold_ok = 1
if abs(sp2 - sp1) > low | abs(sn2 - sn1) > low | abs(sq2 - sq1) > low
  let hold_ok = 0
end

let rise = vector(2)
let rise[0] = va2
let rise[1] = vb3
let fall = vector(2)
let fall[0] = vb2
let fall[1] = va3
let delay = vector(4)
let delay[0] = ta2 - tk2
let delay[1] = tb2 - tk2
let delay[2] = ta3 - tk3
let delay[3] = tb3 - tk3
let rising = vector(4)
let rising[0] = ha2 - tk2
let rising[1] = hb2 - tk2
let rising[2] = ha3 - tk3
let rising[3] = hb3 - tk3
let rail = vector(6)
let rail[0] = abs(rp1)
let rail[1] = abs(vsup - rn1)
let rail[2] = abs(vsup - rp2)
let rail[3] = abs(rn2)
let rail[4] = abs(vsup - rp3)
let rail[5] = abs(rn3)
let cs_up = vector(2)
let cs_up[0] = cshi2 - cs2
let cs_up[1] = cshi3 - cs3
let cs_down = vector(2)
let cs_down[0] = cs2 - cslo2
let cs_down[1] = cs3 - cslo3
let clk_q = vector(2)
let clk_q[0] = tl1
let clk_q[1] = tl2

let cross_rise_v = vecmax(rise)
let cross_fall_v = vecmax(fall)
let delay_ns = vecmax(delay) * 1e9
let skew_ps = (vecmax(delay) - vecmin(delay)) * 1e12
let rise_half_ns = vecmax(rising) * 1e9
let rail_mv = vecmax(rail) * 1e3
let cs_rise_mv = vecmax(cs_up) * 1e3
let cs_dip_mv = vecmax(cs_down) * 1e3
let cin_d_ff = qd / vsup * 1e15
let cin_clk_ff = qck / vsup * 1e15
let cin_latch_clk_ff = qlat / vsup * 1e15
let clk_load_ff = qtree / vsup * 1e15
let clki_rise_ps = tr * 1e12
let clki_fall_ps = tf * 1e12
let gate_delay_ns = tg3 * 1e9
let latch_clk_q_ns = vecmax(clk_q) * 1e9
let idd_gate_na = -ig * 1e9
let idd_driver_na = -id * 1e9
let idd_latch_na = -il * 1e9
let idd_pd_na = idd_gate_na + idd_driver_na + idd_latch_na

echo "cross_rise_v = $&cross_rise_v"
echo "cross_fall_v = $&cross_fall_v"
echo "delay_ns = $&delay_ns"
echo "skew_ps = $&skew_ps"
echo "rise_half_ns = $&rise_half_ns"
echo "rail_mv = $&rail_mv"
echo "cs_rise_mv = $&cs_rise_mv"
echo "cs_dip_mv = $&cs_dip_mv"
echo "cin_d_ff = $&cin_d_ff"
echo "cin_clk_ff = $&cin_clk_ff"
echo "cin_latch_clk_ff = $&cin_latch_clk_ff"
echo "clk_load_ff = $&clk_load_ff"
echo "clki_rise_ps = $&clki_rise_ps"
echo "clki_fall_ps = $&clki_fall_ps"
echo "gate_delay_ns = $&gate_delay_ns"
echo "gate_ok = $&gate_ok"
echo "hold_ok = $&hold_ok"
echo "latch_clk_q_ns = $&latch_clk_q_ns"
echo "idd_gate_na = $&idd_gate_na"
echo "idd_driver_na = $&idd_driver_na"
echo "idd_latch_na = $&idd_latch_na"
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
