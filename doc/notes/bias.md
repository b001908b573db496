# Bias

The bias turns the 64 uA reference at IREF into VBP, the gate line of all 255 unit sources (and the
one dummy ring) of the current array. It is a cascoded NMOS mirror of gain 4 into a PMOS diode of 64
unit sources, so the diode carries 256 uA, 4 uA a unit, and the array copies it at 255/64. After a
power-down a release path brings NG and VBP back to their operating points within the first 40 ns,
so the outputs settle within 100 ns of the release at every corner.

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

VBP is pulled down during the same window. Five copies of the unit source and cascode (Msense) have
their gates on VBP and face a sink of a quarter of one sink stack (Mclamp_ref, gates on NG, 16 uA).
While the five units carry less than the sink, the shortfall flows through the diode Mclamp_p.
It is mirrored by 8 (Mclamp_mirror) into the diode Mclamp_n and by 5 into Mpull, which pulls VBP
down with up to 0.6 mA. The pull-down lets go where a unit at VBP carries 80 % of a unit's current,
20 to 30 mV above VBP's operating point, so the mirrors' delay of about 2 ns is spent before VBP
reaches it and the diode takes VBP the rest of the way. The bound is the operating point of the
array's own unit against the sinks' own density, so it follows NG.
This closes a loop around VBP for the length of the window, with a loop gain of about 3 (40 times
the transconductance of 5 of the diode's 64 units). The gain of 40 keeps the approach
slower than the mirrors' delay of about 2 ns. A gain of 80 overshot VBP by 30 mV. The block bench
shows the approach without ringing at the four corners.

The coupling through the sink cascodes' gate-drain capacitance (four devices 536 um wide) takes NG
down by about 20 mV while VBP falls 1.05 to 1.30 V. The window covers that fall, so the follower
restores NG before it lets go.

## Figures

Block bench benches/blocks/bias.sp (configuration benches/blocks/bias.toml): bias, array, switch
pairs and loads, every cell on into OUTP, 1 pF on VBP for its wiring. PD is high from 20 to 500 ns
and again for 20 ns from 700 ns. Schematic, no mismatch, run with `signoff sim
benches/blocks/bias.toml bias --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/scratch/bias` on
revision 98920e3. Times run from the middle of the PD falling edge. NG is up when it first reaches
95 % of its final value and settled within 1 mV (about 2 % of the sink current). The full-scale
band of 8 uA is the wake bench's 4 uA on one output at mid-code scaled to full scale. The release
window is read from the WAKE node of the same runs.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| IREF (uA) | 63.90 | 63.82 | 63.16 | 64.55 |
| full scale (mA) | 1.018 | 1.016 | 1.003 | 1.030 |
| gain error against 255/16 IREF (%) | -0.05 | -0.10 | -0.33 | +0.12 |
| VBP (V) | 0.60 | 0.54 | 0.32 | 0.92 |
| bottom sink drain, sink1_mid (V) | 0.207 | 0.230 | 0.171 | 0.255 |
| bottom sink saturation margin (mV) | 69 | 52 | 62 | 78 |
| sink cascode saturation margin (mV) | 347 | 244 | 113 | 608 |
| reference bottom margin (mV) | 71 | 55 | 70 | 73 |
| power-down current, bias and array (uA) | 0.36 | 0.43 | 0.29 | 3.23 |
| release window (ns) | 38.7 | 40.4 | 45.8 | 34.8 |
| NG up after release (ns) | 12.5 | 15.4 | 13.0 | 14.4 |
| NG within 1 mV (ns) | 73.6 | 84.4 | 78.0 | 73.1 |
| VBP within 1 mV (ns) | 84.6 | 97.0 | 88.6 | 85.3 |
| full scale within 8 uA (ns) | 87.4 | 97.8 | 92.4 | 86.5 |
| full scale within 2 uA (ns) | 105.4 | 119.6 | 108.8 | 107.7 |
| highest NG above final (mV) | 2.4 | 0.0 | 0.0 | 9.5 |
| highest full scale above final (uA) | 112 | 54 | 0 | 613 |
| after the 20 ns pulse: NG up (ns) | 12.0 | 14.8 | 13.0 | 13.0 |
| after the 20 ns pulse: NG within 1 mV (ns) | 72.8 | 82.2 | 77.4 | 73.7 |
| after the 20 ns pulse: VBP within 1 mV (ns) | 83.8 | 95.0 | 88.0 | 85.9 |
| after the 20 ns pulse: full scale within 8 uA (ns) | 86.6 | 95.6 | 92.0 | 87.1 |
| after the 20 ns pulse: highest NG above final (mV) | 4.0 | 3.3 | 0.0 | 9.6 |
| after the 20 ns pulse: highest full scale above final (uA) | 108 | 29 | 0 | 409 |

The macro's wake bench (benches/wake.sp) holds code 128, enters power-down at 135 ns, releases it
at 255 ns, and runs a second power-down of 20 ns from 395 ns, once the outputs have settled. Its
figures come from `signoff sim signoff/tresdac.toml wake --corner tt,ss_hot,ss_cold,ff_hot -j 2
--out build/scratch/wake` on revision 98920e3, with current_array, switch_row, driver_row and load
extracted and the bias and the other blocks as schematics. The peak is the highest value of each
output after the release, in percent of its settled mid-code value, read up to the next power-down
edge and after the 20 ns pulse up to the probe step. It is 100 % where the output approaches from
below.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake_ns, after the long power-down (ns) | 87.7 | 97.4 | 92.9 | 87.3 |
| wake_short_ns, after the 20 ns pulse (ns) | 87.2 | 96.2 | 92.5 | 87.7 |
| peak of OUTP after the long power-down (%) | 104.6 | 101.8 | 100 | 154.5 |
| peak of OUTN after the long power-down (%) | 103.1 | 101.4 | 100 | 154.0 |
| peak of OUTP after the 20 ns pulse (%) | 104.7 | 101.0 | 100 | 138.4 |
| peak of OUTN after the 20 ns pulse (%) | 103.7 | 100.9 | 100 | 138.2 |
| peak_pct, worst of the four (%) | 104.7 | 101.8 | 100 | 154.5 |

The previous release path read 85.6, 95.6, 92.4 and 82.1 ns (wake_ns) and peaks of 111, 107, 100
and 166 % on the same bench. The four runs took 1001 CPU seconds, two at a time, about 250 s a
corner. The same revision gives a power-down current of 5.52 uA at ff_hot (`signoff sim
signoff/tresdac.toml pd --corner ff_hot -j 1 --out build/scratch/pd`), as before.

## Wake

NG is up 12 to 15 ns after release and VBP reaches its operating point 20 to 40 ns after release.
What remains is the error that NG carries when the window closes, a few millivolts from the
replica's spread and from the sink coupling, which the reference stack alone then removes with a
time constant near 15 ns. This tail sets the figures. The 20 ns pulse discharges NG only partway
(to 0.05 V at ss_cold and 0.2 V at ss_hot) and lifts VBP to 1.1 to 1.8 V. The wake that follows is
no slower, and NG rises no further above its final value than after the long power-down, so no
charge is stacked.

Each output's peak during the wake (wake_peak, at most 110 % of the settled mid-code value) is met
at tt, ss_hot and ss_cold and missed at ff_hot, where each output reaches 154 % of its settled value
about 25 ns after the release (138 % after the 20 ns pulse). Two causes add there. The replica stands
about 7 mV above the reference stack's operating point at ff_hot (+2 mV at tt, +0.6 mV at ss_hot and
-3 mV at ss_cold), because the L 0.75 replica and the self-cascode reference differ over the corners
and the copied current is 2 % high at ff_hot and 6 to 17 % low at the other corners. NG ends the
window about 9 mV high, so the sinks run about 15 % high. The larger part is the VBP pull-down. At
ff_hot VBP approaches its operating point at about 50 mV/ns, while the mirror node clamp_p (about
0.15 pF, most of it the drain of the quarter sink's cascode) has to rise some 0.2 V on a few
microamperes before Mpull lets go. Mpull still carries about 400 uA when VBP crosses its operating
point, and VBP falls 60 to 70 mV below it.

In the wake bench's waveforms (OUTP, OUTN, NG, LIFT, VBP and WAKE at both releases and every corner)
the outputs at ss_cold approach from below, reaching 90 % of their settled value 40 ns after the
release and their band about 50 ns later. After the long power-down VBP first rises 20 to 29 mV
above VDDA at tt, ss_hot and ss_cold as NG comes up, through the sink cascodes' gate-drain
capacitance, before the pull-down takes it down. After the 20 ns pulse it starts 0.16 to 0.46 V
under VDDA. At ss_cold the power-down edge itself lifts both outputs to 101.4 % for a nanosecond, after
the end of the first window.

The release devices leak at ff_hot, which raises the block's power-down current from 0.55 to
3.2 uA and the macro's from 2.85 to 5.52 uA, against the specification's 20 uA. The bottom
devices are no larger than the gain's mismatch needs (W/L 25.6 for a 0.12 V saturation voltage and
about 0.45 % sigma of the gain).

The window's length matters. At ss_hot a window of 90 um of resistor gave 103 ns, 120 um gave
94 ns and 200 um gave 113 ns, because a short window closes before the sink coupling has been
restored and a long one holds NG at the replica's level, which is a few millivolts off. The
resistor moves with the passive corner, so 135 um was chosen to hold the wake under 100 ns at the
crossings as well as at the corners (120 um gave 103 ns at ss_hot_rclow).
With the five sense units of this revision the block bench's wake at ss_hot_rclow is 103.5 ns
again (98.6 ns before). The likely cause is the earlier release of the pull-down, which leaves
the diode to finish VBP's approach, but the twin shifter alone was not run at the crossings, so the
cause is not confirmed and the crossing is open.

## Design failures

### Wake overshoot at ff_hot (open)

The first release path woke the macro in 82 to 96 ns, but each output rose to 166 % of its settled
mid-code value at ff_hot about 20 ns after the release (151 % after the 20 ns pulse), 111 % at tt and
107 % at ss_hot. The shifter that set LIFT was a diode with its drain at LIFT, while the follower's
drain sat at VDDA, so drain-induced barrier lowering moved NG with the supply, 13 mV high at ff_hot.
The pull-down on VBP also let go late at ff_hot (see Wake). A shorter window is no remedy, because at
ff_hot the excess starts about 15 ns after the release, and a window of 90 um of resistor already gave
a 103 ns wake at ss_hot.

Three changes were tried against the wake_peak row. The peaks of the first two are from the macro's
wake bench for the kept design and from the block bench (full scale, every cell on) otherwise.

| Attempt | tt | ss_hot | ss_cold | ff_hot | Wake at ss_hot | Kept |
|---|---|---|---|---|---|---|
| shifter as a follower from VDDA with its own switch, LIFT set by the sense stack (block bench) | 114.5 % | 109.1 % | 100 % | 165.0 % | 96.6 ns | yes |
| and five sense units against the quarter sink (macro wake bench) | 104.7 % | 101.8 % | 100 % | 154.5 % | 97.4 ns | yes |
| and a replica of W 33, which centres its level 3 to 4 mV lower (block bench) | 105.9 % | 100.4 % | 100 % | 152.9 % | 101.4 ns | no |

Two more changes on the block bench did no better at ff_hot. A dead band in the pull-down, a sink of
8 uA on clamp_n from NG, gave 144.5 % with a 99.4 ns wake at ss_hot, and switching the quarter sink
through a device whose gate sits on LIFT, to keep its drain capacitance off clamp_p, gave 169.5 %.
The row stays failing at ff_hot. A fix needs a pull-down that lets go without the lag of a
high-impedance mirror node, or a replica whose current does not depend on the PMOS copy's headroom.
