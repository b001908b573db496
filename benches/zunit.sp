tresdac unit output impedance and array headroom at DC

.include build/cells/bias.spice
.include build/cells/switch_row.spice
.include build/cells/load.spice

* bench supply and reference mirror
vbench vbench 0 {vdd}
vdda vdda 0 {vdd}
.include benches/reference.sp

* array and bias, every cell on into OUTP at full scale
xbias iref 0 vbp vdda 0 bias
xarray vbp cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda cascode_gate current_array
vcascode cascode_gate 0 0
* every pair but cell 0's steered to OUTP; both switches of cell 0 off, so its line carries the unit alone
xswitch_row cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda sw_outp outn 0 switch_row
vfs sw_outp outp 0
xload outp outn 0 load

* the one-unit cell held at the common-source voltage of the others
vcs0 cs0 0 0.5

.option num_threads=1
.control
op
set vcs = "$&v(cs1)"
let top = v(cs1) + 1.0
set vcs_top = "$&top"
let hi = $vcs + 0.05
set vcs_hi = "$&hi"
let lo = $vcs - 0.05
set vcs_lo = "$&lo"
dc vcs0 $vcs_lo $vcs_hi 0.1
let di = i(vcs0)[0] - i(vcs0)[1]
set di = "$&di"
alter vcs0 dc = $vcs
op

let zunit_mohm = 0.1 / $di / 1e6
let unit_ua = i(vcs0) * 1e6
let full_scale_ma = (i(vfs) + i(vcs0)) * 1e3
let iref_ua = i(viref) * 1e6
let gain_error_pct = 100 * (full_scale_ma * 1e3 / (255 / 16 * iref_ua) - 1)
let switch_vds_v = v(cs1) - v(outp)
echo "zunit_mohm = $&zunit_mohm"
echo "unit_ua = $&unit_ua"
echo "full_scale_ma = $&full_scale_ma"
echo "iref_ua = $&iref_ua"
echo "gain_error_pct = $&gain_error_pct"
echo "vbp_v = $&v(vbp)"
echo "cs_v = $&v(cs1)"
echo "outp_v = $&v(outp)"
echo "switch_vds_v = $&switch_vds_v"

* headroom from the terminals, since an extracted array keeps no device names: each margin is
* how far a terminal can move from the full-scale point before the unit loses 1 % of its current
* (0.01 LSB a unit, 0.16 LSB for a unary cell)

* cascode: the unit's own line raised
dc vcs0 $vcs $vcs_top 0.02
let cur = i(vcs0)
let points = length(cur)
let k = 1
let found_cascode = 0
while k < points
  if cur[k] < 0.99 * cur[0]
    let margin_cascode_v = 0.02 * (k - 1 + (cur[k - 1] - 0.99 * cur[0]) / (cur[k - 1] - cur[k]))
    set margin_cascode_v = "$&margin_cascode_v"
    let found_cascode = 1
    break
  end
  let k = k + 1
end
set found_cascode = "$&found_cascode"

* source: the cascode gates raised, which lifts the source drain by as much with VDDA and VBP in place
alter vcs0 dc = $vcs
dc vcascode 0 0.6 0.02
let cur = i(vcs0)
let points = length(cur)
let k = 1
let found_source = 0
while k < points
  if cur[k] < 0.99 * cur[0]
    let margin_source_v = 0.02 * (k - 1 + (cur[k - 1] - 0.99 * cur[0]) / (cur[k - 1] - cur[k]))
    set margin_source_v = "$&margin_source_v"
    let found_source = 1
    break
  end
  let k = k + 1
end
set found_source = "$&found_source"

if $found_cascode = 0
  echo "no cascode edge within 1.0 V"
else
  echo "margin_cascode_v = $margin_cascode_v"
end
if $found_source = 0
  echo "no source edge within 0.6 V"
else
  echo "margin_source_v = $margin_source_v"
end
.endc
.end
