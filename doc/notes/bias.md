# Bias

The bias turns the 64 uA reference at IREF into VBP, the gate line of all 255 unit sources (and the
one dummy ring) of the current array. It is a cascoded NMOS mirror of gain 4 into a PMOS diode of 64
unit sources, so the diode carries 256 uA, 4 uA a unit, and the array copies it at 255/64. After a
power-down a release path brings NG to its operating point and VBP close to its own within a window
of about 40 ns, so the outputs settle within 100 ns of the release at every corner.

## Circuit

| Port | Direction | Description |
|---|---|---|
| IREF | input | 64 uA reference current into the pin |
| PD | input | Power-down, active high |
| VBP | output | Gate line of the array's unit sources |
| VDDA, VSSA | supply | Analog supply |

- Reference stack: IREF enters through Mref_off (open in power-down and during the release window)
  into NG, the drain of an lvt cascode Mref_cas over the bottom device Mref. Both gates sit on NG, a
  self-cascode pair.
- Four sink stacks, each the same pair (Msink_casK over MsinkK, gates on NG), drain VBP. The sinks'
  bottom drains (sink1_mid to sink4_mid) sit within 10 mV of the reference's bottom drain
  (ref_mid), so the mirror does not see VBP.
- The lvt cascode has a threshold about 0.1 V below the bottom device and a W/L of 1530, so it holds
  each bottom drain at 0.17 to 0.25 V with the bottom device just in saturation.
- The PMOS diode is 64 copies of the unit's own source and cascode (W 4 L 1.4 and W 8 L 0.5, mult
  64), not one device of 64 fingers. The kit scales its corner threshold shift with a device's total
  width, so a single 256 um device missed the array's 4 um units by 0.6 % at ss_cold.
- Power-down opens the IREF path, pulls NG to VSSA and VBP to VDDA. Every release device is off, so
  the power-down current is leakage alone.

### Release path

The falling edge of PD opens a window of 35 to 46 ns (ff_hot to ss_cold). A 7 by 7 um gate is held
at VDDA in power-down and discharged through 135 um of res_high_po after release, and three
inverters square the ramp. The resistor's switch is off in power-down, so the window costs no
standing current.

During the window IREF is steered from NG into a copy path (Mcopy_on, Mcopy_in, Mcopy), and a PMOS
mirror (Mcopy_p, Mlift_src) feeds the same current into LIFT. Two stacks set LIFT. In the replica
stack an lvt shifter (Mlift_shift) with its drain at VDDA follows LIFT into a replica of the
reference stack (Mng_replica, nfet_01v8 W 30 L 0.75). In the sense stack the copied current flows
from LIFT through a copy of the shifter (Mlift_sense_cas, gate and drain on LIFT) into Mlift_sense,
a copy of the replica with its gate on the replica's. LIFT rises until Mlift_sense takes the whole
copied current, so the replica carries that current and sits at the reference stack's level for
it. The replica has a sixth of the reference stack's gate area per microampere and is driven by a
follower, so it reaches its level within a few nanoseconds.

LIFT drives the gate of Mlift, an lvt follower from VDDA into NG. Mlift and the shifter are the same
device (W 40 L 0.35), and each has its drain at VDDA through a PMOS switch of the same size (Mlift_on,
Mshift_on), so at equal current they have the same gate-source voltage and NG stands where the
replica stands, whatever the supply. The follower delivers milliamperes while NG is low and falls
back to the reference current as NG reaches the replica's level. The charge it delivers is set by
that voltage, not by time, so a power-down pulse shorter than NG's discharge starts the same
approach from a higher NG and ends at the same level.

LIFT sits 0.72 V above NG at ss_cold, which leaves the PMOS copy 0.17 V at 1.62 V, so the copied
current is 17 % low there and the replica level a few millivolts low (see Wake). At the end of the
window IREF returns to NG two gate delays before the copy switch opens, so the pin never floats.
The follower and the shifter are then opened at their drains, because pulling LIFT down would couple
about 13 mV out of NG through the follower's gate capacitance. LIFT is discharged in power-down.

VBP is pulled down during the same window. Seven copies of the unit source and cascode (Msense)
have their gates on VBP and face a quarter of IREF's copy (Mclamp_ref, W 8.5 L 0.75 with its gate
on copy_in, 16 uA). The copy carries IREF from the release on, so the bound is set by the reference
and not by NG on its way up, and the sink puts no gate or drain of its own on NG. While the seven
units carry less than the sink, the shortfall flows through the diode Mclamp_p. It is
mirrored by 8 (Mclamp_mirror) into the diode Mclamp_n and by 2.5 into Mpull, which pulls VBP down
with up to about 0.35 mA. The pull-down lets go where a unit at VBP carries 57 % of a unit's
current, 55 to 75 mV above VBP's operating point, and the mirrors' delay of about 2 ns takes it
to 11 to 22 mV above. The diode and the sinks finish the approach from above with a time constant
near 8 ns. The bound is the operating
point of the array's own unit against IREF, so it needs no timing.

The pull-down starts 16 to 18 ns after the release, once clamp_p has fallen through the threshold
of the L 0.5 diode. After the long power-down it is still active when the window closes at tt,
ss_hot and ff_hot, with VBP about 20, 20 and 80 to 95 mV above its operating point. After the 20 ns pulse VBP starts lower and the pull-down lets go by its own bound at every
corner, 11 to 22 mV above. The mirror devices are L 0.5. At L 0.15 the sense mirror leaked 2 uA at
ff_hot, which held a standing 30 uA in Mpull, 15 mV of VBP, until the window closed, and its
drain-induced barrier lowering raised the ratio from 8 to 11.

The coupling through the sink cascodes' gate-drain capacitance (four devices 536 um wide) takes NG
down by about 20 mV while VBP falls 1.05 to 1.30 V. The window covers that fall, so the follower
restores NG before it lets go.

## Figures

The bias has two block testbenches. Each holds the bias, the array, the switch row and the loads,
every cell on into OUTP, with 1 pF on VBP for its wiring. They read nets and terminal currents only,
so they run unchanged once the bias is extracted. signoff/bias.toml lists the bias alone, with no
layout until the drawing is merged, so its two rows (bias_gain_error and bias_headroom_vbp) are
met on the schematic and stay in signoff/pending until then.

| Testbench | Configuration | Contents |
|---|---|---|
| benches/blocks/bias.sp | signoff/bias.toml, crossings | operating point, gain and headroom at DC |
| benches/blocks/bias_wake.sp | benches/blocks/bias.toml, crossings | power-down current and the wake after a long and a short power-down |

### Operating point and headroom

The headroom is read from a second bias in the same deck, fed by its own copy of the bench's
reference mirror, with VBP held by a source and ramped down from the first bias's operating point.
The sinks' current is the current of that bias's VSSA pin less its IREF. The ramp runs for 1 ms in a
transient, because under signoff's ngspice settings every point of a dc sweep fell back to gmin
stepping, about 0.4 s a point with the array in the deck. A dc sweep of a copy of the ss_hot deck
in plain ngspice gave the same curve within 0.03 uA.

| Figure | Definition |
|---|---|
| vbp_headroom_v | fall of VBP below its operating point at which the four sinks have lost 1 % of their current |
| sink1_headroom_v to sink4_headroom_v | fall of each sink's bottom drain (sink1_mid to sink4_mid) at that point |
| ref_headroom_v | ref_mid above the highest of the sinks' bottom drains at that point, each sink being a copy of Mref |

The reference cascode has its gate on its drain, so it is saturated by construction and has no
figure. Schematic, no mismatch, run with `signoff sim signoff/bias.toml bias --corner
tt,ss_hot,ss_cold,ff_hot -j 1 --out build/scratch/bias4` on revision 0e26c4d. The saturation margins
against the model's vdsat are those that the bench read from device probes on revision 0695c86.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| IREF (uA) | 63.90 | 63.82 | 63.16 | 64.55 |
| full scale (mA) | 1.018 | 1.016 | 1.003 | 1.030 |
| gain error against 255/16 IREF (%) | -0.05 | -0.10 | -0.33 | +0.12 |
| diode current against 4 IREF (%) | -0.05 | -0.09 | -0.31 | +0.58 |
| VBP (V) | 0.600 | 0.537 | 0.321 | 0.924 |
| reference bottom drain, ref_mid (V) | 0.208 | 0.232 | 0.179 | 0.250 |
| bottom sink drain, sink1_mid (V) | 0.207 | 0.230 | 0.171 | 0.255 |
| VBP headroom (mV) | 387 | 282 | 146 | 656 |
| bottom sink headroom (mV) | 22.5 | 19.0 | 18.0 | 27.5 |
| reference bottom headroom (mV) | 24.0 | 21.3 | 25.4 | 22.6 |
| sink cascode saturation margin, vdsat, 0695c86 (mV) | 347 | 244 | 113 | 608 |
| bottom sink saturation margin, vdsat, 0695c86 (mV) | 69 | 52 | 62 | 78 |
| reference bottom saturation margin, vdsat, 0695c86 (mV) | 71 | 55 | 70 | 73 |

The VBP headroom reads 33 to 48 mV more than the cascode's margin, because the sinks keep their
current for a while after the cascodes leave saturation, until the bottom drains have fallen too.
The bottom headroom reads about a third of the vdsat margin. The bottom devices' current still rises
with their drain at the operating point, by about 0.5 % for 10 mV at ss_hot, so 1 % is lost after
19 mV, while at the model's vdsat, 52 mV down, the sinks have lost 4 % (read from a copy of the
ss_hot deck that writes the ramp's nodes). The same slope sets the diode's error against 4 IREF.
The sinks' bottom drains sit 7.4 mV below ref_mid at ss_cold (-0.31 %) and 4.9 mV above it at ff_hot
(+0.58 %). At ss_hot the old deck on revision 1b8ce3a (`signoff sim benches/blocks/bias.toml bias
--corner ss_hot -j 1 --out build/scratch/bias_old_ss_hot`) read 244 mV for the sink cascode, 52.3 mV
for the bottom sink and 54.6 mV for the reference bottom, as in the table.

![Headroom ramp at ss_hot](../plots/bias_headroom.png)

The plot shows the sinks' current in percent of its operating-point value and the bottom drains
against VBP of the second bias at ss_hot, with the 1 % edge (dotted) and the operating point
(grey). It comes from a copy of the generated deck of an ss_hot run of this testbench that also
writes the ramp's nodes, run by plain ngspice with signoff's .spiceinit, and gives the same figures. The
current falls smoothly, with no step or kink, and ref_mid does not move.

### The drawn bias

With the bias drawn (layout/bias.tcl, design note Layout, Bias layout), `signoff run signoff/bias.toml`
on f276326 runs the same testbench on the extracted bias, with the array, switch row and load still
their schematics in that deck:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| gain error against 255/16 IREF (%) | -0.32 | -0.34 | -0.64 | -0.11 |
| diode current against 4 IREF (%) | -0.05 | -0.09 | -0.31 | +0.58 |
| full scale against 255/64 times the diode current (%) | -0.27 | -0.24 | -0.33 | -0.70 |
| VBP (V) | 0.6004 | 0.5372 | 0.3211 | 0.9247 |
| VBP headroom (mV) | 387 | 282 | 147 | 656 |
| bottom sink headroom (mV) | 22.5 | 18.9 | 18.0 | 27.6 |
| reference bottom headroom (mV) | 24.0 | 21.2 | 25.3 | 22.7 |

The mirror's own ratio is that of the schematic to 0.01 % and every headroom within 1 mV. The whole
shift in the gain lies between the diode's 64 drawn units and the schematic array, whose units the
deck takes from build/cells: in the extraction the diode is 64 devices of each kind, in the schematic
one device of mult 64. This was not traced further. In the macro's own
testbenches both the array and the diode are drawn, and the gain error row reads -0.91 to +0.90 %
with mismatch (README, Results).

### Power-down and wake

The wake figures below are from revision 0695c86, when one deck held the operating point and the
wake, run with `signoff sim benches/blocks/bias.toml bias --corner tt,ss_hot,ss_cold,ff_hot -j 2
--out build/scratch/bias2`. Schematic, no mismatch. The wake deck of revision 0e26c4d gives the same
power-down current and wake figures at ss_hot (`signoff sim benches/blocks/bias.toml bias_wake
--corner ss_hot -j 1 --out build/scratch/bias_wake_ss_hot`). PD is high from 20 to 500 ns and again
for 20 ns from 700 ns. Times run from the middle of the PD falling edge. NG is up when it first
reaches 95 % of its final value and settled within 1 mV (about 2 % of the sink current). The
full-scale band of 8 uA is the wake bench's 4 uA on one output at mid-code scaled to full scale.
The release window is read from the WAKE node of the same runs.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| power-down current, bias and array (uA) | 0.35 | 0.42 | 0.29 | 1.75 |
| release window (ns) | 38.8 | 40.5 | 45.9 | 34.8 |
| NG up after release (ns) | 12.4 | 15.2 | 12.9 | 13.2 |
| NG within 1 mV (ns) | 59.0 | 64.3 | 60.2 | 69.4 |
| VBP within 1 mV (ns) | 70.2 | 77.3 | 71.2 | 81.8 |
| full scale within 8 uA (ns) | 73.0 | 78.1 | 75.0 | 83.0 |
| full scale within 2 uA (ns) | 90.4 | 99.5 | 91.0 | 102.8 |
| highest NG above final (mV) | 0.0 | 0.0 | 0.0 | 0.0 |
| highest full scale above final (uA) | 0 | 0 | 0 | 0 |
| after the 20 ns pulse: NG up (ns) | 11.8 | 14.0 | 13.0 | 11.8 |
| after the 20 ns pulse: NG within 1 mV (ns) | 44.5 | 46.7 | 46.1 | 37.7 |
| after the 20 ns pulse: VBP within 1 mV (ns) | 45.9 | 50.7 | 65.2 | 53.3 |
| after the 20 ns pulse: full scale within 8 uA (ns) | 47.1 | 51.9 | 69.0 | 54.5 |
| after the 20 ns pulse: highest NG above final (mV) | 3.2 | 3.2 | 0.0 | 2.6 |
| after the 20 ns pulse: highest full scale above final (uA) | 2 | 0 | 0 | 0 |

The macro's wake bench (benches/wake.sp) holds code 128, enters power-down at 135 ns, releases it
at 255 ns, and runs a second power-down of 20 ns from 395 ns, once the outputs have settled. Its
figures come from `signoff sim signoff/tresdac.toml wake --corner tt,ss_hot,ss_cold,ff_hot -j 2
--out build/scratch/wake2` on revision 0695c86, with current_array, switch_row, driver_row and load
extracted and the bias and the other blocks as schematics. The peak is the highest value of each
output after the release, in percent of its settled mid-code value, read up to the next power-down
edge and after the 20 ns pulse up to the probe step. It is 100 % where the output approaches from
below.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake_ns, after the long power-down (ns) | 70.8 | 76.7 | 75.9 | 80.4 |
| wake_short_ns, after the 20 ns pulse (ns) | 48.8 | 52.9 | 70.4 | 54.6 |
| peak of OUTP after the long power-down (%) | 100 | 100 | 100 | 100 |
| peak of OUTN after the long power-down (%) | 100 | 100 | 100 | 100 |
| peak of OUTP after the 20 ns pulse (%) | 100.1 | 100 | 100 | 100 |
| peak of OUTN after the 20 ns pulse (%) | 100.1 | 100 | 100 | 100 |
| peak_pct, worst of the four (%) | 100.1 | 100 | 100 | 100 |

The previous revision (98920e3) read 87.7, 97.4, 92.9 and 87.3 ns (wake_ns) and peaks of 104.7,
101.8, 100 and 154.5 % on the same bench. The four runs took 781 CPU seconds, two at a time, about
195 s a corner. The same revision gives a power-down current of 4.03 uA at ff_hot (`signoff sim
signoff/tresdac.toml pd --corner ff_hot -j 1 --out build/scratch/pd2`), against 5.52 uA before.

![Release at ff_hot and ss_hot](../plots/bias_release.png)

The plot shows OUTP and OUTN in percent of their settled values and VBP, NG, clamp_p (the
pull-down's sense node) and WAKE at both releases at ff_hot and ss_hot. It comes from copies of the
ff_hot and ss_hot decks of the wake2 runs above, with the same views, whose .save and wrdata lines
also take those four nodes, run by plain ngspice (`ngspice -b run.sp` in each copy's folder,
about 290 CPU seconds each). Without signoff's own .spiceinit the peaks read from it (99.9 to
100.1 %) differ from the table in the last digit.

## Wake

NG is up 12 to 15 ns after release. The pull-down on VBP starts 16 to 18 ns after release, once
clamp_p has fallen through the sense diode's threshold, and VBP reaches its operating point from
above. After the long power-down VBP first rises 30 to 38 mV above VDDA as NG comes up, through the
sink cascodes' gate-drain capacitance. What remains after the window is VBP's last tens of
millivolts, which the diode removes with a time constant near 8 ns, and the error that NG carries,
a few millivolts from the replica's spread and from the sink coupling, which the reference stack
alone then removes with a time constant near 15 ns. The 20 ns pulse discharges NG only partway (to
0.05 V at ss_cold and 0.2 V at ss_hot) and lifts VBP to 1.1 to 1.8 V. The wake that follows is
shorter, and NG rises no further above its final value than after the long power-down, so no charge
is stacked.

Each output's peak during the wake (wake_peak, at most 110 % of the settled mid-code value) is 100
to 100.1 % at every corner, because the array's current rises from below while VBP comes down from
above. The replica still stands about 7 mV above the reference stack's operating point at ff_hot
(+2 mV at tt, +0.6 mV at ss_hot and -3 mV at ss_cold), because the L 0.75 replica and the
self-cascode reference differ over the corners and the copied current is 2 % high at ff_hot and 6 to
17 % low at the other corners. On the block bench NG stays under its final value after the long
power-down and rises at most 3.2 mV above it after the 20 ns pulse, while VBP is still above its own.

In the plot the outputs rise without a step or a ring at both releases. At ss_hot after the 20 ns
pulse they stand at 89 % when the window closes, with VBP 13 mV above its operating point, and the
rest follows the diode. At ff_hot after the long power-down the window closes with VBP 82 mV above
and the outputs still at zero. Before the 20 ns pulse's release the outputs still carry the tail
of the power-down entry, 5 to 7 % at 410 ns. clamp_p falls from VDDA to 0.7 V at ff_hot and 0.3 V at ss_hot while the
shortfall flows and returns to VDDA within 4 to 6 ns of the window's end.

The release devices leak at ff_hot, which raises the block's power-down current from 0.55 to
1.75 uA and the macro's to 4.03 uA, against the specification's 20 uA. The sense mirror at L 0.15
leaked another 1.5 uA there. The bottom devices are no larger than the gain's mismatch needs (W/L 25.6 for a 0.12 V saturation voltage and about 0.45 % sigma of
the gain).

The window's length matters. At ss_hot a window of 90 um of resistor gave 103 ns, 120 um gave
94 ns and 200 um gave 113 ns on the first release path, because a short window closes before the
sink coupling has been restored and a long one holds NG at the replica's level, which is a few
millivolts off. The resistor moves with the passive corner, so 135 um was chosen to hold the wake
under 100 ns at the crossings as well as at the corners (120 um gave 103 ns at ss_hot_rclow).
On this revision the block bench's wake at ss_hot_rclow is 100.9 ns (103.5 ns before), against
78.1 ns at ss_hot, because the shorter window closes the pull-down with VBP further above its
operating point and the diode finishes the approach. The crossing stays open. The block bench's
full-scale peak at the crossings is at most 106.2 % (ff_hot_rchigh), see the crossings table.

## Design failures

### Wake overshoot at ff_hot (mended)

The first release path woke the macro in 82 to 96 ns, but each output rose to 166 % of its settled
mid-code value at ff_hot about 20 ns after the release (151 % after the 20 ns pulse), 111 % at tt and
107 % at ss_hot. The shifter that set LIFT was a diode with its drain at LIFT, while the follower's
drain sat at VDDA, so drain-induced barrier lowering moved NG with the supply, 13 mV high at ff_hot.
With the twin shifter and five sense units the macro still read 154.5 % at ff_hot (138.4 % after the
20 ns pulse).

The cause was the VBP pull-down. Its sink hung on NG, so it started only once NG was up, 15 to 17 ns
after the release, and at ss_hot VBP reached its operating point barely 5 ns before the window
closed. The pull-down therefore had to be strong (0.65 mA, a slew near 70 mV/ns at ff_hot), and it
let go only 33 mV above the operating point at ff_hot, less than half a nanosecond of that slew,
while the sense mirror's nodes need about 2 ns to turn Mpull off. Mpull still carried 350 to
560 uA as VBP passed its operating point, and VBP fell 67 mV below it (0.86 V against 0.92 V), which
alone gives (0.31/0.25)^2 = 1.54 at a unit's overdrive near 0.25 V. At ff_hot the sense mirror at
L 0.15 also leaked 2 uA, which held Mpull at a standing 30 uA until the window closed.

The quarter sink now mirrors IREF's copy instead of hanging on NG, the pull-down has half the
strength (Mpull W 5) and a bound well above the operating point (seven sense units, 57 % of a
unit's current), and the sense mirror is L 0.5. VBP now comes down from above at every corner and
wake_peak reads 100 to 100.1 %. The wake is also 7 to 21 ns shorter, mostly because NG settles
within 1 mV 9 to 20 ns sooner on the block bench and no longer rises above its final value after
the long power-down. That was not isolated. The sink no longer loads NG, and VBP no longer swings
back up through the sink cascodes' gate-drain capacitance after the window. The time gained is what
pays for the weaker pull-down at ss_hot, where on the old sink VBP reached its operating point
barely 5 ns before the window closed.

The attempts below were made on the block bench at ff_hot first and then at the other corners. Its
peak is the highest full-scale current after either release in percent of its settled value (100 %
from below), the wake is the block bench's wake_ns. The starting point reads 159.5 % there.

| Attempt | Peak at ff_hot | Wake at ff_hot | Wake at ss_hot | Kept |
|---|---|---|---|---|
| shifter as a follower from VDDA with its own switch, LIFT set by the sense stack | 165.0 % | | 96.6 ns | yes |
| and five sense units against the quarter sink (macro wake bench, 154.5 %) | 159.5 % | 86.5 ns | 97.8 ns | yes |
| and a replica of W 33, which centres its level 3 to 4 mV lower | 152.9 % | | 101.4 ns | no |
| dead band, a sink of 8 uA on clamp_n from NG | 144.5 % | | 99.4 ns | no |
| quarter sink switched by a device whose gate sits on LIFT | 169.5 % | | | no |
| ten sense units, bound at 40 % of a unit's current | 137.7 % | 89.7 ns | | no |
| Mpull W 5, gain 20 | 127.8 % | 89.8 ns | | no |
| Mpull W 2.5 | 100 % | 101.1 ns | | no |
| twenty sense units | 100 % | 104.6 ns | 121.7 ns | no |
| ten sense units and Mpull W 5 | 113.7 % | 99.3 ns | 114.8 ns | no |
| ten sense units and Mpull W 2.5 | 100 % | 108.7 ns | | no |
| standing 4 uA (8 uA) in the sense diode, the mirrored 32 uA (64 uA) taken off clamp_n | 153.5 % (150.7 %) | 92.7 ns (98.4 ns) | | no |
| sink of 4 uA on clamp_n from NG | 156.6 % | 87.9 ns | | no |
| MIM capacitor of 20 by 20 um (30 by 30 um) from VBP to clamp_n | 181.8 % (185.2 %) | 86.5 ns (102.9 ns) | | no |
| coarse stage of twenty units with Mpull W 10 beside the five-unit stage with Mpull W 2.5 (W 5) | 115.8 % (131.5 %) | 108.2 ns (104.7 ns) | 122.3 ns (117.3 ns) | no |
| sense mirror at L 0.5 | 135.0 % | 94.9 ns | | no |
| sense mirror at L 0.5 and a 4 uA sink on clamp_n | 131.5 % | 96.7 ns | | no |
| quarter sink from IREF's copy, five units, Mpull W 10 | 179.8 % | 76.3 ns | 65.2 ns | no |
| the same with Mpull W 5 | 134.3 % | 75.5 ns | 58.6 ns | no |
| seven units, Mpull W 5 | 127.5 % | 73.7 ns | 74.6 ns | no |
| ten units, Mpull W 5 | 119.7 % | 66.8 ns | 88.6 ns | no |
| seven units, Mpull W 2.5 | 100.2 % | 79.3 ns | 97.2 ns | no |
| ten units, Mpull W 2.5 | 100 % | 88.9 ns | 102.6 ns | no |
| seven units, Mpull W 5, sense mirror at L 0.5 (100 to 100.2 % at the four corners, macro wake bench 100.1 %) | 100 % | 83.0 ns | 78.1 ns | yes |

Raising the bound or weakening Mpull on the old sink traded the peak at ff_hot for the wake at
ss_hot, where VBP had no time to spare. The standing bias, the dead bands and the Miller capacitor
did not remove the mirror's delay, and the capacitor held charge from one release to the next. The
sense mirror at L 0.5 alone met the peak after the long power-down only because the window closed
first. A pull-down from a replica of VBP's own operating point through a PMOS follower was judged
out by analysis, because its gate would have to sit about 0.6 V under ground at ss_cold.

### Bottom devices' headroom under 50 mV (open)

The crossing rows hold the headroom of the sinks' and the reference's bottom devices at 50 mV or
more. Read from the bottom drains as the fall that costs the sinks 1 % of their current, it is 18.0
to 27.5 mV for the sinks and 21.3 to 25.4 mV for the reference at the four corners (table above),
and 18.0 to 27.5 mV and 21.0 to 26.7 mV at the crossings, so both rows are missed everywhere. The
vdsat margins that the bench read before from device probes were 52 to 78 mV and met them.

The lvt cascodes hold the bottom drains at 0.17 to 0.25 V, where the L 2.5 devices' current still
rises with their drain (about 0.5 % for 10 mV at ss_hot), so their first 1 % is lost long before the
model's vdsat. The same slope turns the few
millivolts between the sinks' bottom drains and ref_mid into the diode's error against 4 IREF
(-0.31 % at ss_cold, +0.58 % at ff_hot). In the self-cascode the bottom drain sits at NG less the
cascode's gate-source voltage, so a fix must lower that voltage or raise NG. The cascode is already
the lowest-threshold 1.8 V device at W/L 1530, so the choices are a larger overdrive on the bottom
devices or a cascode gate biased apart from NG (a low-voltage cascode), each keeping the VBP headroom
at ss_cold (146 mV) above its 50 mV and the wake's replica in step. No fix has been tried, and the
rows stay as listed misses in signoff/pending.
