tresdac bias: mirror gain and stack headroom at DC, array at full scale

.include build/cells/current_array.spice
.include build/cells/switch_row.spice
.include build/cells/load.spice

* bench supplies and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
.include benches/reference.sp

* bias on supply pins of its own, so its currents are read at its terminals
xbias iref 0 vbp vdda_bias vssa_bias bias
vssa_bias vssa_bias 0 0
cw_vbp vbp 0 1p

* a second bias with VBP held by the bench, for the headroom sweep, fed by its own copy of the reference
xmout_head iref_head_mirror pref vbench vbench sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=82.3 ps=102.9
viref_head iref_head_mirror iref_head 0
xhead iref_head 0 vbp_head vdda vssa_head bias
vssa_head vssa_head 0 0
vhead vbp_head 0 pwl(0 0 1m 0)

* array with every cell on into OUTP
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 current_array
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ sw_outp outn 0 switch_row
vfs sw_outp outp 0
xload outp outn 0 load

.option num_threads=1
.option klu
.save v(vbp) v(iref) v(xbias.ng) v(xbias.ref_mid) v(xbias.sink1_mid) v(xbias.sink2_mid) v(xbias.sink3_mid)
+ v(xbias.sink4_mid) i(vfs) i(vdda_bias) i(viref) v(vbp_head) v(xhead.ref_mid) v(xhead.sink1_mid)
+ v(xhead.sink2_mid) v(xhead.sink3_mid) v(xhead.sink4_mid) i(vssa_head) i(viref_head)

.control
op

* gain from the reference pin to the loads, split at the bias supply pin
let iref_ua = i(viref) * 1e6
let bias_supply_ua = -i(vdda_bias) * 1e6
let full_scale_ma = i(vfs) * 1e3
let gain_error_pct = 100 * (i(vfs) / (255 / 16 * i(viref)) - 1)
let mirror_error_pct = 100 * (-i(vdda_bias) / (4 * i(viref)) - 1)
let array_error_pct = 100 * (i(vfs) / (255 / 64 * -i(vdda_bias)) - 1)
echo "iref_ua = $&iref_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "full_scale_ma = $&full_scale_ma"
echo "gain_error_pct = $&gain_error_pct"
echo "mirror_error_pct = $&mirror_error_pct"
echo "array_error_pct = $&array_error_pct"
echo "vbp_v = $&v(vbp)"
echo "iref_pin_v = $&v(iref)"
echo "ng_v = $&v(xbias.ng)"
echo "ref_mid_v = $&v(xbias.ref_mid)"
foreach index 1 2 3 4
  let mid = v(xbias.sink{$index}_mid)
  echo "sink{$index}_mid_v = $&mid"
end

* the second bias's VBP taken down from the first one's operating point, no lower than VSSA
* a ramp of 1 ms stands in for a dc sweep, every point of which fell back to gmin stepping here
* (0.4 s a point with the array), and its displacement currents are nanoamperes
set vbp_op = "$&v(vbp)"
let low = v(vbp) - 0.9
if low < 0
  let low = 0
end
set vbp_low = "$&low"
alter @vhead[pwl] = [ 0 $vbp_op 1m $vbp_low ]
tran 2u 1m 0 2u

* sinks' current: the VSSA pin's less IREF
let sink = i(vssa_head) - i(viref_head)
let points = length(sink)
let k = 1
let found = 0
while k < points
  if sink[k] < 0.99 * sink[0]
    let fraction = (sink[k - 1] - 0.99 * sink[0]) / (sink[k - 1] - sink[k])
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "error: the sinks keep 99 % of their current down to $vbp_low V on VBP"
  quit 1
end

* vbp_headroom_v: fall of VBP below its operating point at which the sinks have lost 1 % of their current
let edge = v(vbp_head)[k - 1] + fraction * (v(vbp_head)[k] - v(vbp_head)[k - 1])
let vbp_headroom_v = v(vbp_head)[0] - edge
echo "vbp_headroom_v = $&vbp_headroom_v"

* sink{k}_headroom_v: fall of sink{k}_mid below its operating point at that same edge
let highest_edge = 0
foreach index 1 2 3 4
  let mid = v(xhead.sink{$index}_mid)
  let edge = mid[k - 1] + fraction * (mid[k] - mid[k - 1])
  let highest_edge = highest_edge + (edge - highest_edge) * (edge gt highest_edge)
  let headroom = mid[0] - edge
  echo "sink{$index}_headroom_v = $&headroom"
end

* ref_headroom_v: ref_mid above the highest sink bottom drain at that edge, each sink being a twin of Mref
let ref_headroom_v = v(xhead.ref_mid)[0] - highest_edge
echo "ref_headroom_v = $&ref_headroom_v"

.endc
.end
