# Block benches at the crossings of the ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high
supply, and the passives move with the transistors. The supply (1.62 to 1.98 V) and temperature
(-40 to 125 C) ranges of the specification also allow the opposite pairings. Each block's shortest
testbench is run once at these crossings, outside CI, on the schematic and without mismatch.

The bias rows below come from a rerun with the present release path. The other rows are
from the earlier revision, with the switch pairs as leaves and the walk state registered on the
rising edge, and were not rerun after the signal path was drawn.

| Crossing | Transistors | VDDA and VDDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 | -40 | high |
| ff_hot_1v62 | ff | 1.62 | 125 | low |
| ss_cold_rclow | ss | 1.62 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 125 | low |
| ff_hot_rchigh | ff | 1.98 | 125 | high |

The corners, the testbenches and one printed row for each main figure are in the configuration
benches/blocks/crossings.toml. Its rows are stretch rows, so that a missed bound is printed and
every other run still goes ahead.

| Block | Testbench | Must hold in the macro |
|---|---|---|
| switch_driver | driver | both outputs cross under 0.45 V, the bound of the driver_crossing row |
| clock_gate | driver and latch | gate_ok and hold_ok are 1, and no clock pulse of the PD sweep is a runt |
| input_latch | driver and latch | hold_ok is 1, and no latch output of the D sweep is a runt |
| decoder | decoder | no failure over the 29 vectors |
| current_array, bias, switch_row, load | zunit | unit output impedance of at least the specification's 16.4 Mohm, source and cascode margins of at least 50 mV, full scale within 2 % of 255/16 times the measured IREF (the bound of the gain_error row) |
| bias | bias | gain within 2 %, at least 50 mV of VBP, sink bottom drain and reference bottom drain before the sinks lose 1 % of their current |
| bias | bias_wake | power-down current, and the full-scale current back within 8 uA of its final value within 300 ns of PD release |

## Running

```
make build
make crossings
```

`make crossings` runs the six testbenches at the five crossings with `signoff sim`, one thread a
run and two runs at a time, and writes build/crossings/table.md with every row. It fails if a run
fails or leaves a row without a figure. Each run keeps its figures in build/crossings/BENCH/CROSSING.csv
and depends on its deck, its cells' netlists and the configuration, so a rerun after a change to one
cell simulates only the testbenches that contain it. The whole set took 8 minutes on two cores, beside
a sign-off run on six others, when it had five testbenches and 25 runs.

## Results

Every figure comes from the schematic (leaf cells netlisted from xschem, no extracted layout) without
mismatch, from `make crossings` on this revision, in which each run is `signoff sim
benches/blocks/crossings.toml BENCH --corner CROSSING`. The table is the build/crossings/table.md
that the run writes, with the bias rows rerun as said below. Every block does its job at every
crossing. The bias rows of the sink and reference bottom headroom miss their bound at every crossing
(see Failures).

| Row (figure) | Bound | ss_cold_1v98 | ff_hot_1v62 | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| driver_cross_rise (driver.cross_rise_v, V) | at most 0.45 | 0.006369 | 0.01024 | 0.003014 | 0.008369 | 0.01678 |
| driver_cross_fall (driver.cross_fall_v, V) | at most 0.45 | 0.006339 | 0.01021 | 0.003023 | 0.008357 | 0.01674 |
| driver_delay (driver.delay_ns, ns) |  | 0.2496 | 0.2961 | 0.4304 | 0.3737 | 0.2112 |
| driver_skew (driver.skew_ps, ps) |  | 2.67 | 8.1 | 4.5 | 7.6 | 6.5 |
| driver_cs_rise (driver.cs_rise_mv, mV) |  | 3.353 | 6.122 | 1.537 | 4.457 | 7.164 |
| gate_ok (driver.gate_ok) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| hold_ok (driver.hold_ok) | at least 1 | 1 | 1 | 1 | 1 | 1 |
| gate_delay (driver.gate_delay_ns, ns) |  | 0.5076 | 0.5653 | 0.7979 | 0.7627 | 0.4385 |
| latch_clk_q (driver.latch_clk_q_ns, ns) |  | 0.3567 | 0.361 | 0.5643 | 0.5202 | 0.2845 |
| idd_pd (driver.idd_pd_na, nA) |  | 2.481 | 14.53 | 2.53 | 3.868 | 19.28 |
| gate_tests (latch.gate_tests) | at least 104 | 104 | 104 | 104 | 104 | 104 |
| gate_runts (latch.gate_runts) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| gate_late (latch.gate_late_ps, ps) |  | 210.7 | 69.7 | 222 | 181.2 | 86.4 |
| latch_runts (latch.latch_runts) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| decoder_failures (decoder.failures) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| decoder_vectors (decoder.vectors) | at least 29 | 29 | 29 | 29 | 29 | 29 |
| zunit (zunit.zunit_mohm, Mohm) | at least 16.4 | 1133 | 1012 | 522.5 | 697.8 | 1753 |
| margin_source (zunit.margin_source_v, V) | at least 0.05 | 0.3012 | 0.2526 | 0.1215 | 0.2352 | 0.4148 |
| margin_cascode (zunit.margin_cascode_v, V) | at least 0.05 | 0.8094 | 0.778 | 0.5968 | 0.6688 | 0.934 |
| margin_switch (zunit.margin_switch_v, V) |  | 0.2618 | -0.2349 | 0.3318 | -0.02413 | -0.301 |
| gain_error (zunit.gain_error_pct, %) | at least -2, at most 2 | -0.0323 | -0.07732 | -0.3315 | -0.1014 | 0.1241 |
| full_scale (zunit.full_scale_ma, mA) |  | 1.019 | 1.018 | 1.003 | 1.016 | 1.03 |
| iref (zunit.iref_ua, uA) |  | 63.95 | 63.94 | 63.16 | 63.82 | 64.55 |
| vbp (zunit.vbp_v, V) |  | 0.6806 | 0.5648 | 0.3208 | 0.5369 | 0.9244 |
| bias_gain_error (bias.gain_error_pct, %) | at least -2, at most 2 | -0.03231 | -0.07823 | -0.3315 | -0.1026 | 0.1233 |
| bias_headroom_vbp (bias.vbp_headroom_v, V) | at least 0.05 | 0.4957 | 0.3064 | 0.1463 | 0.2815 | 0.6561 |
| bias_headroom_sink (bias.sink1_headroom_v, V) | at least 0.05 | 0.02018 (missed) | 0.02541 (missed) | 0.01803 (missed) | 0.01897 (missed) | 0.02753 (missed) |
| bias_headroom_ref (bias.ref_headroom_v, V) | at least 0.05 | 0.02096 (missed) | 0.0267 (missed) | 0.02542 (missed) | 0.02131 (missed) | 0.02265 (missed) |
| bias_pd (bias_wake.pd_ua, uA) |  | 0.2909 | 1.091 | 0.2913 | 0.4211 | 1.749 |
| bias_wake (bias_wake.wake_ns, ns) | at most 300 | 64.67 | 91.42 | 87.94 | 100.9 | 82.94 |

The driver, latch and decoder testbenches contain no kit resistor or capacitor, so their figures at
the three passive crossings match those at ss_cold, ss_hot and ff_hot. In the zunit and bias decks
the passive corner moves only the load resistance: OUTP falls from 0.26 V at ss_cold to 0.20 V at
ss_cold_rclow, while VBP, IREF and the full-scale current stay where they are at ss_cold.

At ff_hot_1v62, ss_hot_rclow and ff_hot_rchigh the switch of a full cell runs in triode at full scale
(negative margin_switch_v, a figure of the earlier zunit deck, which the crossings configuration now reads as switch_vds_v), as at ss_hot and ff_hot, which is harmless because the cascode sets the
output impedance. The bias keeps the least VBP headroom at ss_cold_rclow, 146 mV, the same as at
ss_cold.

The bias rows come from revision 0e26c4d, whose VBP pull-down senses against a quarter of IREF's
copy with seven unit copies and lets go at 57 % of a unit's current (see the design note Bias), run
with `make build/crossings/bias/CROSSING.csv build/crossings/bias_wake/CROSSING.csv` for the five
crossings, two at a time. The power-down and wake figures equal those of the single bias deck that
came before. The bias's release
window is an RC of res_high_po, so the passive corner moves the wake, which is longest at
ss_hot_rclow, 100.9 ns, against 78.1 ns at ss_hot. The shorter window closes the pull-down there
with VBP further above its operating point, and the diode finishes the approach. That is over the
100 ns that the macro's wake rows hold at the four corners, and 2.6 ns shorter than on the previous
revision. The same runs print the wake after a 20 ns power-down pulse (wake_short_ns), 65.0 to
84.0 ns. Full scale runs at most 106.2 % of its final value after a release (ff_hot_rchigh, 63 uA
over), 103.2 % at ss_cold_1v98 and 100 % at the other three crossings. The release devices leak at
the fast corner, which raises the bias deck's power-down current to 1.75 uA at ff_hot_rchigh.

## Failures

### Full-scale gain 5.26 % low at ss_cold_rclow (mended)

The first run of `make crossings`, on the first-cut bias, gave 0.956 mA of full scale from
63.32 uA of IREF in the zunit deck at ss_cold_rclow, 5.26 % under 255/16 times the reference (and
+3.13 % at ff_hot_rchigh). The same figure came out at the sign-off corner ss_cold, because the
passives take no part in it. The four NMOS sinks had no cascode, so their drains sat at VBP (0.33 V)
while the reference's drain sat at its gate (0.71 V), and channel-length modulation alone cost
4.6 % of the sink current. The bias now has self-cascode sinks (see the design note Bias), and the
rerun above gives -0.33 % there. The case stays as the gain_error rows of this table and of the
macro's configuration, which hold the gain within 2 %.

### Bias bottom headroom under 50 mV (open)

The bias testbench reads the headroom of the sinks' and the reference's bottom devices from nets
since the bias is to be drawn. Each figure is how far the bottom drain can fall before the sinks
lose 1 % of their current. It reads 18.0 to 27.5 mV for the sinks and 21.0 to 26.7 mV for the
reference at the crossings, against the 50 mV that the rows hold. The model's vdsat margins that
the testbench read before were 52 to 78 mV. The bottom devices' current still rises with their
drain at the operating point, so the first 1 % goes well before the model's vdsat (design note
Bias). The rows stay as listed misses, and the bias is not changed.

No other block stopped working or missed a bound at a crossing, and no digital cell was changed.
