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
mirror (Mcopy_p, Mlift_src) feeds the same current into a diode stack: an lvt level shifter
(Mlift_shift) over a replica of the reference stack (Mng_replica, nfet_01v8 W 30 L 0.75). The
replica sits within 2 mV of the reference stack at 64 uA at every corner with a sixth of its gate
area per microamp, so it reaches its level within a few nanoseconds. LIFT, the top of that stack,
drives the gate of Mlift, an lvt follower from VDDA into NG (W 38 against the shifter's 40, which
centres its level over the corners). The follower delivers milliamperes while NG is low and falls back to the reference current as NG reaches the
replica's level. The charge it delivers is set by that voltage, not by time, so a power-down pulse
shorter than NG's discharge starts the same approach from a higher NG and ends at the same level.

NG follows within 10 mV of the replica during the window. LIFT sits 0.72 V above NG at ss_cold,
which leaves the PMOS copy 0.17 V at 1.62 V, and the follower's drain sits at VDDA while the
shifter's sits at LIFT, so the level moves with the supply: 10 to 13 mV high at ff_hot and up to
6 mV low at ss_cold. At the end of the window IREF returns to NG two gate delays before the copy
switch opens, so the pin never floats. The follower is then opened at its drain (Mlift_on), because
pulling its gate down would couple about 13 mV out of NG through its gate capacitance. LIFT is
discharged in power-down.

VBP is pulled down during the same window. Four copies of the unit source and cascode (Msense) have
their gates on VBP and face a sink of a quarter of one sink stack (Mclamp_ref, gates on NG, 16 uA).
While VBP is above its operating point the units carry less than the sink, and the shortfall flows
through the diode Mclamp_p. It is mirrored by 8 (Mclamp_mirror) into the diode Mclamp_n and by 5 into Mpull, which pulls VBP
down with up to 0.6 mA. As a unit at VBP comes to carry a unit's current the pull-down fades. The
bound is the operating point of the array's own unit against the sinks' own density, so it follows
NG. This closes a loop around VBP for the length of the window, with a loop gain of about 2.5
(40 times the transconductance of 4 of the diode's 64 units). The gain of 40 keeps the approach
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
this revision. Times run from the middle of the PD falling edge. NG is up when it first reaches
95 % of its final value and settled within 1 mV (about 2 % of the sink current). The full-scale
band of 8 uA is the wake bench's 4 uA on one output at mid-code scaled to full scale.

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
| power-down current, bias and array (uA) | 0.36 | 0.43 | 0.29 | 3.22 |
| release window (ns) | 38.7 | 40.4 | 45.7 | 34.8 |
| NG up after release (ns) | 12.1 | 15.3 | 12.8 | 13.5 |
| NG within 1 mV (ns) | 71.3 | 82.3 | 77.5 | 68.2 |
| VBP within 1 mV (ns) | 82.3 | 94.9 | 88.1 | 80.0 |
| full scale within 8 uA (ns) | 85.1 | 95.7 | 91.8 | 81.2 |
| full scale within 2 uA (ns) | 103.3 | 117.7 | 108.2 | 103.2 |
| highest NG above final (mV) | 5.3 | 1.9 | 0 | 13.5 |
| highest full scale above final (uA) | 174 | 101 | 0 | 733 |
| after the 20 ns pulse: NG up (ns) | 11.4 | 14.3 | 12.6 | 11.7 |
| after the 20 ns pulse: NG within 1 mV (ns) | 71.0 | 80.9 | 77.2 | 68.7 |
| after the 20 ns pulse: VBP within 1 mV (ns) | 81.8 | 93.5 | 87.8 | 80.7 |
| after the 20 ns pulse: full scale within 8 uA (ns) | 84.6 | 94.3 | 91.6 | 81.7 |
| after the 20 ns pulse: highest NG above final (mV) | 5.9 | 4.1 | 0 | 13.4 |
| after the 20 ns pulse: highest full scale above final (uA) | 162 | 75 | 0 | 528 |

The macro's wake bench (benches/wake.sp) holds code 128, enters power-down at 135 ns, releases it
at 255 ns, and runs a second power-down of 20 ns from 395 ns, once the outputs have settled. Its
figures come from `signoff sim signoff/tresdac.toml wake --corner tt,ss_hot,ss_cold,ff_hot -j 2
--out build/scratch/wake` on this revision, with current_array extracted and every other block a
schematic.

| Figure (ns) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake_ns, after the long power-down | 85.6 | 95.6 | 92.4 | 82.1 |
| wake_short_ns, after the 20 ns pulse | 85.2 | 94.8 | 92.2 | 82.4 |

Before the release path the same wake bench read 154, 161, 156 and 157 ns. Each run took 194 to
233 CPU seconds (two at a time), against about 212 s before, because the record is 570 ns long
instead of 610 ns. The same revision gives a power-down current of 5.53 uA at ff_hot (`signoff sim
signoff/tresdac.toml pd --corner ff_hot`, 2.85 uA before), unchanged zunit and margin figures at
the four corners, and an INL of 0.22 and 0.32 LSB with gain errors of -0.05 and -0.07 % for two
mismatch samples at ss_cold (`signoff sim signoff/tresdac.toml inl --corner ss_cold --samples 2`).

## Wake

NG is up 12 to 15 ns after release and VBP reaches its operating point 20 to 40 ns after release.
What remains is the error that NG carries when the window closes, a few millivolts from the
replica's spread and from the sink coupling, which the reference stack alone then removes with a
time constant near 15 ns. This tail sets the figures. The 20 ns pulse discharges NG only partway
(to 0.05 V at ss_cold and 0.2 V at ss_hot) and lifts VBP to 1.1 to 1.8 V. The wake that follows is
no slower, and NG rises no further above its final value than after the long power-down, so no
charge is stacked.

At ff_hot the follower holds NG about 13 mV high during the window, and full scale runs up to
733 uA (72 %) above its final value for about 10 ns before VBP settles. The outputs of the macro
reach 190 mV against 115 mV settled at mid-code. Nothing in the specification bounds this, and it
is inside the wake time, but a stage after the DAC sees it.

The release devices leak at ff_hot, which raises the block's power-down current from 0.55 to
3.2 uA and the macro's from 2.85 to 5.53 uA, against the specification's 20 uA. The bottom devices are no larger than the gain's mismatch needs (W/L 25.6 for a 0.12 V
saturation voltage and about 0.45 % sigma of the gain).

The window's length matters. At ss_hot a window of 90 um of resistor gave 103 ns, 120 um gave
94 ns and 200 um gave 113 ns, because a short window closes before the sink coupling has been
restored and a long one holds NG at the replica's level, which is a few millivolts off. The
resistor moves with the passive corner, so 135 um was chosen to hold the wake under 100 ns at the
crossings as well as at the corners (120 um gave 103 ns at ss_hot_rclow).
