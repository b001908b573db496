# Block benches at the crossings of the ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high
supply, and the passives move with the transistors. The supply (1.62 to 1.98 V) and temperature
(-40 to 125 C) ranges of the specification also allow the opposite pairings. Each block's shortest
testbench is run once at these crossings, outside CI, on the schematic and without mismatch.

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
| current_array, bias, switch_pair, load | zunit | unit output impedance of at least the specification's 16.4 Mohm, source and cascode margins of at least 50 mV, full scale within 5 % of 255/16 times the measured IREF |

## Running

```
make build
make crossings
```

`make crossings` runs the four testbenches at the five crossings with `signoff sim`, one thread a
run and two runs at a time, and writes build/crossings/table.md with every row. It fails if a run
fails or leaves a row without a figure. Each run keeps its figures in build/crossings/BENCH/CROSSING.csv
and depends on its deck, its cells' netlists and the configuration, so a rerun after a change to one
cell simulates only the testbenches that contain it. The whole set took 21.5 CPU minutes (11 minutes
on two cores). The five zunit runs alone take 4.7 CPU minutes.

## Results

Every figure comes from the schematic (leaf cells netlisted from xschem, no extracted layout) without
mismatch, from `make crossings` on this revision, in which each run is `signoff sim
benches/blocks/crossings.toml BENCH --corner CROSSING`. Every block does its job at every crossing
except the bias, whose full-scale gain misses at ss_cold_rclow.

| Block | Figure | ss_cold_1v98 | ff_hot_1v62 | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| switch_driver | crossing, worse of cross_rise_v and cross_fall_v (V) | 0.006 | 0.010 | 0.003 | 0.008 | 0.017 |
| switch_driver | delay_ns | 0.25 | 0.30 | 0.43 | 0.37 | 0.21 |
| switch_driver | skew_ps | 2.7 | 8.1 | 4.5 | 7.6 | 6.5 |
| switch_driver | cs_rise_mv | 3.4 | 6.1 | 1.5 | 4.5 | 7.2 |
| clock_gate | gate_ok | 1 | 1 | 1 | 1 | 1 |
| clock_gate | gate_runts of 104 gate_tests | 0 | 0 | 0 | 0 | 0 |
| clock_gate | gate_delay_ns | 0.51 | 0.57 | 0.80 | 0.76 | 0.44 |
| clock_gate | gate_late_ps | 211 | 70 | 222 | 181 | 86 |
| input_latch | hold_ok | 1 | 1 | 1 | 1 | 1 |
| input_latch | latch_runts | 0 | 0 | 0 | 0 | 0 |
| input_latch | latch_clk_q_ns | 0.36 | 0.36 | 0.56 | 0.52 | 0.28 |
| gate, driver and latch | idd_pd_na | 2.5 | 14.5 | 2.5 | 3.9 | 19.3 |
| decoder | failures of 29 vectors | 0 | 0 | 0 | 0 | 0 |
| current_array | zunit_mohm | 1145 | 1005 | 568 | 709 | 1670 |
| current_array | margin_source_v | 0.30 | 0.25 | 0.12 | 0.24 | 0.41 |
| current_array | margin_cascode_v | 0.81 | 0.78 | 0.60 | 0.67 | 0.92 |
| switch_pair | margin_switch_v | 0.26 | -0.24 | 0.34 | -0.02 | -0.31 |
| bias | iref_ua | 64.00 | 64.02 | 63.32 | 63.90 | 64.62 |
| bias | full_scale_ma | 1.011 | 1.022 | 0.956 | 1.006 | 1.062 |
| bias | gain_error_pct | -0.89 | +0.21 | **-5.26** | -1.19 | +3.13 |
| bias | vbp_v | 0.68 | 0.56 | 0.33 | 0.54 | 0.92 |

The driver, latch and decoder testbenches contain no kit resistor or capacitor, so their figures at
the three passive crossings match those at ss_cold, ss_hot and ff_hot. In the
zunit deck the passive corner moves only the load resistance. OUTP falls from 0.26 V at ss_cold to
0.20 V at ss_cold_rclow, while VBP, IREF and the full-scale current stay where they are at ss_cold.

At ff_hot_1v62 and ss_hot_rclow the switch of a full cell runs in triode at full scale (negative
margin_switch_v), as at ss_hot and ff_hot, which is harmless because the cascode sets the output
impedance.

## Failures

### Full-scale gain 5.26 % low at ss_cold_rclow

The zunit deck gave 0.956 mA of full scale from 63.32 uA of IREF, 5.26 % under 255/16 times the
reference and outside the 5 % bound. The same figure comes out at the sign-off corner ss_cold,
because the passives take no part in it. The cause is the first-cut bias. Its four NMOS sinks have
no cascode, so their drains sit at VBP (0.33 V) while the reference diode's drain sits at its gate
(0.71 V). Each sink then carries 60.4 uA against the reference's 63.3 uA. A diagnostic operating
point of the same run showed the sinks still in saturation (VDSAT 75 mV), so the loss is
channel-length modulation alone.

Not mended. The bias is being redesigned with a cascoded sink, as the Tresdac architecture (Blocks)
describes, and `make crossings` will then rerun the five zunit runs alone. At ff_hot_rchigh the same
cause gives +3.13 %, inside the bound.

No other block stopped working or missed a bound at a crossing, and no digital cell was changed.
