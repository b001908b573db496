tresdac bias: power-down current and the wake after a long and a short power-down, array at full scale

.include build/cells/current_array.spice
.include build/cells/switch_row.spice
.include build/cells/load.spice

* bench supplies and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
.include benches/reference.sp

* power-down from 20 ns to 500 ns, then a 20 ns pulse from 700 ns once the first wake is over
vpd pd 0 pwl(0 0 20n 0 21n {vdd} 500n {vdd} 501n 0 700n 0 701n {vdd} 720n {vdd} 721n 0)

* bias on its own supply pin, so its current is the diode's
xbias iref pd vbp vdda_bias 0 bias
cw_vbp vbp 0 1p

* array with every cell on into OUTP
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ sw_outp outn 0 switch_row
vfs sw_outp outp 0
xload outp outn 0 load
cnext_p outp 0 0.2p
cnext_n outn 0 0.2p

.option num_threads=1
.option klu
* gear integration: trapezoidal ringing on the load current hides the last microamps of the wake
.option method=gear
.save v(vbp) v(pd) v(xbias.ng) i(vfs) i(vdda) i(vdda_bias) i(viref)

.control
op

* operating point kept as variables, because the transient is a new plot
set vbp_final = "$&v(vbp)"
set ng_final = "$&v(xbias.ng)"
set fs_final = "$&i(vfs)"

tran 0.1n 1000n 0 0.2n

* power-down current over its last 50 ns, bench mirror included through the pin
let isupply = -i(vdda) - i(vdda_bias) + i(viref)
meas tran pd_mean avg isupply from=450n to=500n
let pd_ua = pd_mean * 1e6
echo "pd_ua = $&pd_ua"

* wake from the middle of each PD falling edge, at 500.5 ns and after the short pulse at 720.5 ns
* wake_ns takes 8 uA, the wake bench's 4 uA on one output at mid-code scaled to full scale
* NG is up at 95 % of its final value and settled within 1 mV, about 2 % of the sink current
* each time is the last sample outside its band before the next PD edge, so the step is held to 0.2 ns
let ng_dev = abs(v(xbias.ng) - $ng_final)
let vbp_dev = abs(v(vbp) - $vbp_final)
let fs_dev = abs(i(vfs) - $fs_final)
let fs_over = i(vfs) - $fs_final
let ng_over = v(xbias.ng) - $ng_final
let failed = 0
foreach release 500.5e-9 720.5e-9
  let start = $release
  let stop = 1000n
  set tag = "_short"
  if start < 700n
    let stop = 700n
    set tag = ""
  end
  let span = (time ge start) and (time le stop)
  let last = vector(4)
  let last[0] = vecmax(time * span * (ng_dev gt 1m))
  let last[1] = vecmax(time * span * (vbp_dev gt 1m))
  let last[2] = vecmax(time * span * (fs_dev gt 8u))
  let last[3] = vecmax(time * span * (fs_dev gt 2u))
  if vecmax(last) ge stop - 1n
    echo error: a node is still outside its band at {$&stop}
    let failed = 1
  end
  let ng_wake_ns = (last[0] - start) * 1e9
  let vbp_wake_ns = (last[1] - start) * 1e9
  let wake_ns = (last[2] - start) * 1e9
  let wake_fine_ns = (last[3] - start) * 1e9
  let reached = span and (v(xbias.ng) ge 0.95 * $ng_final)
  let ng_up_ns = (vecmin(time * reached + (1 - reached)) - start) * 1e9
  let ng_peak_mv = vecmax(ng_over * span) * 1e3
  let fs_peak_ua = vecmax(fs_over * span) * 1e6
  echo "ng_up{$tag}_ns = $&ng_up_ns"
  echo "ng_wake{$tag}_ns = $&ng_wake_ns"
  echo "vbp_wake{$tag}_ns = $&vbp_wake_ns"
  echo "wake{$tag}_ns = $&wake_ns"
  echo "wake_fine{$tag}_ns = $&wake_fine_ns"
  echo "ng_peak{$tag}_mv = $&ng_peak_mv"
  echo "fs_peak{$tag}_ua = $&fs_peak_ua"
end
if failed = 1
  quit 1
end

.endc
.end
