# Tresdac

Tresdac is an 8-bit segmented current-steering DAC hard macro on SKY130 for the excitation channel of
an inductive-position and motor-drive chip. It updates at 50 MS/s and steers 1.024 mA full scale
(4 uA a step) into two on-chip 250 ohm res_high_po loads, one from each output to ground. It sleeps
between excitation bursts with a fast wake, and a cell-walk test mode lets a tester read every cell
current at DC.

The four upper bits drive 15 unary cells of 16 units and the four lower bits drive binary cells of 1,
2, 4 and 8 units. Every unit is a 4 uA pfet_01v8 source under a pfet_01v8 cascode whose gate sits at
VSSA. Each cell steers its current through a pfet_01v8_lvt pair into OUTP or OUTN. The pair is driven
by a latched driver whose two outputs cross near ground, so both switches conduct for a moment at
every code change and the common-source node of the cell stays put.

```
 D[7:0] -->[input_latch x8]--> code[7:0] -->+----------+-- sel[18:0] -->[switch_driver x19]--> gp, gn
 WALK, WIDX[4:0], RST_N ------------------->| decoder  |                        ^                |
                                   clk_int ->| (SV)     |                        |clk_int        v
 CLK --->[clock_gate]--- clk_int -------------+----------+------------------------+      [switch_pair x19]
 PD ---->[clock_gate], [bias]                                                          ^ cs[18:0] |  |
 IREF -->[bias]---- VBP ------------------------------------------->[current_array]---+    OUTP  OUTN
                                                                                            [load 2 x 250 ohm]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Array, bias, switches and load, 1.62 to 1.98 V |
| VDDD, VSSD | supply | Latches, drivers, clock gate and decoder, at the VDDA voltage |
| CLK | input | Update clock, 50 MHz. D is sampled on the falling edge and the output updates on the next rising edge |
| D[7:0] | input | Offset-binary code |
| PD | input | Power-down, active high, asynchronous |
| RST_N | input | Active-low reset of the decoder, which clears cell-walk mode |
| WALK, WIDX[4:0] | input | Cell-walk mode and cell index, synchronised to CLK in the decoder |
| IREF | input | 64 uA reference current into the pin |
| OUTP, OUTN | output | Current outputs with their 250 ohm loads inside the macro |

Cell k is 0 to 3 for the binary cells of 1, 2, 4 and 8 units and 4 to 18 for unary cells 1 to 15.
In cell-walk mode the cell named by WIDX steers to OUTP and all others to OUTN. An index above 18
sends every cell to OUTN.

## Results

The signal path is now drawn: switch_row, driver_row and load run extracted in every bench beside the
current array, and the bias has its wake paths (design note Bias). The runs of this revision made while designing, each one bench at one corner with `signoff sim
signoff/tresdac.toml BENCH --corner CORNER`, gave these figures. The sign-off figures follow them.

| Run (this revision) | Blocks extracted | Figures |
|---|---|---|
| step, ss_hot | all four | settle_ns 4.99, glitch_pvs 6.12, cross_v 0.009 V, cs_excursion 122 mV, cs_rise 25 mV |
| step, ss_hot | array, switch_row, load | settle_ns 4.77, glitch_pvs 6.78 |
| step, tt, with the driver_crossing patch | all four | cross_v 1.73 V, settle_ns 6.70, glitch_pvs 15.3 |
| wake, ss_hot | array, switch_row, load | wake_ns 95.6, wake_short_ns 94.8, loads 291.5 ohm |
| wake, four corners (bias repair alone) | array | wake_ns 85.6 / 95.6 / 92.4 / 82.1, wake_short_ns 85.2 / 94.8 / 92.2 / 82.4 (tt / ss_hot / ss_cold / ff_hot) |
| pd, ff_hot (bias repair alone) | array | idd_ua 5.53 |
| zunit, tt | array, switch_row, load | zunit_mohm 1094, margin_source 0.269 V, margin_cascode 0.825 V |
| inl, tt, no mismatch | array | inl_lsb 0.0020, full_scale 1.0207 mA, loads 249.5 ohm from the probe step |
| walk, tt | array | error_lsb 0.00099 |
| agreement, tt, two samples | array | inl_agreement_lsb 0.0057 and 0.0138, transistor INL 0.27 and 0.30 LSB |
| model, ss_hot | array | driver delay 1.25 ns, tau 0.260 ns, sfdr 67.6 dBc |
| flow | | slack 1.453 ns slow, 0.423 ns fast (hold), 0 route violations, 0.0762 mW |
| logic | | 0 failures in 289 vectors, 0 unknowns after reset on RTL and gates |

The macro's sign-off inside the clean clone's `.ci/run` of commit 7b56ee4 (current_array, switch_row,
driver_row and load extracted; bias, latches and clock gate schematic; decoder in XSPICE) passed all
29 spec items in 2,922 s. Rows with samples give the worst of five fixed-seed samples, or the range.

| Row (figure, unit) | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function (error_lsb, LSB) | at most 1.0 | 0.0040 | 0.011 | 0.0025 | 0.017 |
| inl (inl_lsb, LSB, 5 samples) | at most 1.0 | 0.39 | 0.33 | 0.44 | 0.34 |
| settle (settle_ns, ns) | at most 10 | 3.96 | 4.99 | 4.52 | 4.35 |
| glitch (glitch_pvs, pV s) | at most 30 | 4.35 | 6.12 | 5.83 | 3.86 |
| wake (wake_ns, ns) | at most 300 | 85.4 | 95.6 | 92.4 | 82.1 |
| wake_fast (wake.wake_ns, ns), own row | at most 100 | 85.4 | 95.6 | 92.4 | 82.1 |
| wake_short (wake.wake_short_ns, ns), own row | at most 100 | 85.2 | 94.8 | 92.2 | 82.4 |
| pd_current (idd_ua, uA) | at most 20, at ff_hot | | | | 5.52 |
| power (power_mw, mW) | at most 5, at tt | 2.70 | | | |
| walk (error_lsb, LSB) | at most 0.1 | 0.0012 | 0.0037 | 0.0010 | 0.0045 |
| zunit (zunit_mohm, Mohm) | at least 16.4, at ss_hot | | 677 | | |
| full_scale (inl.full_scale_ma, mA, 5 samples) | 0.969 to 1.071 | 1.010 to 1.043 | 1.009 to 1.037 | 0.994 to 1.032 | 1.023 to 1.052 |
| gain_error (inl.gain_error_pct, %, 5 samples) | -2 to 2 | -0.21 to 0.29 | -0.22 to 0.17 | -0.54 to 0.06 | 0.01 to 0.40 |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.010 | 0.009 | 0.005 | 0.015 |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 153 | 122 | 122 | 179 |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 31 | 25 | 30 | 33 |
| margin_source (zunit.margin_source_v, V) | at least 0.05 | 0.27 | 0.23 | 0.12 | 0.41 |
| margin_cascode (zunit.margin_cascode_v, V) | at least 0.05 | 0.82 | 0.65 | 0.59 | 0.98 |
| model_agreement (model.inl_agreement_lsb, LSB) | at most 0.3, at tt | 0.0022 | | | |
| agreement_mismatch (agreement.inl_agreement_lsb, LSB, 5 samples), own row | at most 0.1, at tt | 4.1e-5 to 7.1e-5 | | | |
| sfdr (model.sfdr_dbc, dBc), stretch | at least 50, at ss_hot | | 67.6 | | |

The logic and flow rows of that run: logic_bench 0 failures, logic_vectors 289, logic_reset 0,
flow_violations 0, flow_slack_slow 1.453 ns, flow_slack_fast 0.423 ns, flow_derate 5 %,
decoder_power 0.0762 mW, and the goal macro_power_mw 2.70 + 0.076 = 2.78 mW against 5 mW. The model
bench of that run fitted a driver delay and time constant of 0.98 and 0.249 ns at tt and 1.43 and
0.321 ns at ss_hot. In the agreement bench the transistor INL of the five draws is 0.18 to 0.30 LSB,
and the model fed with each draw's cells predicts it within 7.1e-5 LSB.

Each mismatch sample of the inl bench now reads its own loads, which differ by up to 4 % between OUTP
and OUTN in one draw, since each load is two short segments of the kit's res_high_po with their own
mismatch.

Against the architecture's budgets, the mid-code glitch at ss_hot (6.1 pV s with every row drawn)
and settling at ss_hot (4.99 ns) run over their budgets of 5 pV s and 3.5 ns while staying far inside
the specification's 30 pV s and 10 ns, and the model's fitted output time constant at ss_hot is
0.321 ns against the 0.30 ns of the output pole budget (P4), with the driver delay at 1.43 ns. The wake now meets its budget of about 100 ns. The power-down
current rose from 2.85 to 5.53 uA at ff_hot with the wake paths, against the specification's 20 uA.

The figures of the revision before, with only current_array drawn, follow.

The figures come from two runs of this revision's circuits in ngspice 45. The first number in each
cell is from `signoff run signoff/tresdac.toml` (the run inside `.ci/run` below gave the same
figures), in which current_array is its extracted layout (devices and
wiring capacitance from Magic) and every other cell is its xschem schematic with estimated wire
loads outside the array. Signoff labels these figures "on the schematic", because most cells are not
drawn. The number in parentheses is from `signoff sim signoff/tresdac.toml function inl step wake
pd walk zunit --schematic`, with current_array as its schematic too. Rows with samples give the worst
of five fixed-seed mismatch samples (seeds 1 to 5), or the range for full_scale and gain_error.
The model, logic and flow rows follow in a table of their own.

| Row (figure, unit) | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function (error_lsb, LSB) | at most 1.0 | 0.0040 (0.00004) | 0.012 (0.0002) | 0.0025 (0.00003) | 0.016 (0.0001) |
| inl (inl_lsb, LSB, 5 samples) | at most 1.0 | 0.28 (0.31) | 0.23 (0.26) | 0.32 (0.35) | 0.23 (0.26) |
| settle (settle_ns, ns) | at most 10 | 3.51 (3.31) | 4.41 (4.17) | 3.95 (3.81) | 3.87 (3.64) |
| glitch (glitch_pvs, pV s) | at most 30 | 3.55 (3.44) | 5.13 (4.85) | 4.84 (4.45) | 2.91 (2.97) |
| wake (wake_ns, ns) | at most 300 | 154 (150) | 161 (157) | 156 (151) | 157 (153) |
| pd_current (idd_ua, uA) | at most 20, at ff_hot | | | | 2.85 (2.79) |
| power (power_mw, mW) | at most 5, at tt | 2.59 (2.59) | | | |
| walk (error_lsb, LSB) | at most 0.1 | 0.0010 (0.0002) | 0.0038 (0.0007) | 0.0006 (0.0004) | 0.0040 (0.0004) |
| zunit (zunit_mohm, Mohm) | at least 16.4, at ss_hot | 1095 (1101) | 678 (681) | 517 (520) | 1835 (1844) |

The zunit row is judged at ss_hot. Its deck runs at every corner for the margin rows below, and
signoff/current_array.toml holds the same four extracted figures.

Against the budgets of the Tresdac architecture (Budgets), three extracted figures run over their
budget while staying well inside their limits: settling at ss_hot takes 4.41 ns against 3.5 ns, the
mid-code glitch at ss_hot is 5.13 pV s against under 5 pV s, and the wake at ss_hot takes 161 ns
against about 100 ns. The wake's excess is the cascoded bias's gate node, which only IREF charges
after release (see the design note Bias). Power (2.59 mW against 2.8 mW) and power-down current
(2.85 uA against 13.5 uA) are under budget.

The model, logic and flow rows come from `signoff sim signoff/tresdac.toml model --corner tt,ss_hot`,
`signoff sim signoff/tresdac.toml logic` and `signoff sim signoff/tresdac.toml flow` of this
revision. The model bench simulates its blocks on the extracted array (see the design note
Real-number model). The logic rows are Icarus runs of the RTL decoder around the model, with the
reset test also on the synthesised gate netlist. The flow rows are OpenSTA on the routed decoder
(sky130hd) with a derate of 5 %, each corner alone (see the design note Decoder flow).

| Row (figure, unit) | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| model_agreement (model.inl_agreement_lsb, LSB) | at most 0.3 | tt | 0.0020 | model against its own transistor run, extracted array |
| sfdr (model.sfdr_dbc, dBc), stretch | at least 50 | ss_hot | 67.6 (67.5 at tt) | model from block runs, extracted array, no mismatch |
| logic_bench (logic.failures) | 0 | none | 0 | Icarus, RTL decoder and model |
| logic_vectors (logic.vectors) | at least 288 | none | 289 | Icarus |
| logic_reset (logic.reset_unknowns) | 0 | none | 0 (RTL 0, gates 0) | Icarus, RTL and gate netlist |
| flow_violations (flow.route_violations) | 0 | none | 0 | routed decoder |
| flow_slack_slow (flow.slack_slow_ns, ns) | at least 0 | ss_100C_1v60 | 0.573 (hold; setup 4.49) | routed decoder, OpenSTA |
| flow_slack_fast (flow.slack_fast_ns, ns) | at least 0 | ff_n40C_1v95 | 0.105 (hold; setup 4.85) | routed decoder, OpenSTA |
| flow_derate (flow.derate_pct, %) | at least 5 | both | 5 | read back from OpenSTA |
| decoder_power (flow.power_mw, mW), own row | at most 0.2 | tt_025C_1v80 | 0.076 | flow's power report, an estimate |

The decoder runs in XSPICE in the transistor benches and draws no current there, so its power comes
from the flow's report at the typical Liberty with the input activity of the 4.9 MHz full-scale sine.
The goal macro_power_mw adds it to the transistor power row: 2.59 + 0.076 = 2.67 mW against the
specification's 5 mW.

Five mismatch samples stand behind each transistor INL figure. `make mismatch` (outside CI) feeds
200 samples of the cell currents at tt and at ss_cold, from the model's DC block run on the
extracted array, to the model: every sample meets 1.0 LSB, with a worst full-code INL of 0.70 LSB
at tt and 0.79 LSB at ss_cold and a worst DNL of 0.48 and 0.54 LSB (doc/mismatch.md).

Rows of the project's own configuration (signoff/tresdac.toml). They are rows rather than goals
because signoff's goals see only the figures of rows.

| Row (figure, unit) | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| full_scale (inl.full_scale_ma, mA, 5 samples) | 0.969 to 1.071 | 1.009 to 1.048 (1.004 to 1.046) | 1.009 to 1.041 (1.005 to 1.040) | 0.993 to 1.037 (0.987 to 1.036) | 1.023 to 1.055 (1.018 to 1.055) |
| gain_error (inl.gain_error_pct, %, 5 samples) | -2 to 2 | -0.28 to 0.93 (-0.68 to 0.90) | -0.30 to 0.70 (-0.60 to 0.68) | -0.59 to 0.79 (-1.07 to 0.76) | -0.08 to 0.95 (-0.39 to 0.93) |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.007 (0.010) | 0.007 (0.011) | 0.003 (0.005) | 0.014 (0.016) |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 149 (286) | 118 (204) | 116 (221) | 172 (334) |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 26 (49) | 21 (42) | 28 (42) | 28 (57) |
| margin_source (zunit.margin_source_v, V) | at least 0.05 | 0.27 (0.27) | 0.23 (0.24) | 0.12 (0.12) | 0.41 (0.41) |
| margin_cascode (zunit.margin_cascode_v, V) | at least 0.05 | 0.82 (0.82) | 0.65 (0.65) | 0.59 (0.59) | 0.98 (0.98) |

The full-scale current also carries the error of the bench's reference. IREF comes from a kit
mirror whose own mismatch spreads it from 63.4 to 65.6 uA over the five samples at tt, so
full_scale is held within 5 % while gain_error, against the measured IREF, is held within 2 %.
Without mismatch the gain error is -0.05, -0.10, -0.33 and +0.12 % at tt, ss_hot, ss_cold and
ff_hot (bias block bench, schematic). The drawn array's cell lines put about 110 fF on each unary
common-source node, which halves the common-source swing at a code change against the schematic
with its 10 fF estimate. The switch of a full cell runs in triode at full scale at ss_hot and ff_hot
(an earlier zunit deck read its saturation margin as -0.09 and -0.24 V through a device probe, which the drawn switch row no longer allows; the deck now prints the switch's drain-source voltage, switch_vds_v) as planned, because the cascode sets the output
impedance. The pd figure runs the external clock through power-down and includes the decoder as
kit gates on VDDD. The decoder runs in XSPICE in every other bench and draws no current there, so
the power figure leaves it out, and the flow's estimate stands beside it (above).

Four blocks are drawn in Magic and extracted (capacitance only), each with a configuration of kind
analog of its own that runs DRC, LVS, extraction and one row on the block alone. Every bench of
signoff/tresdac.toml runs on their extracted netlists; the bias, latches, clock gate and decoder are
still schematics, and the wiring between blocks is an estimate in dac_core (VBP 50 fF, clk_int 100 fF,
each gp and gn 10 fF, each output 20 fF from the switch row's taps to the load).

| Block | Size (um) | Area (um^2) | Extracted wiring | Own row |
|---|---|---|---|---|
| current_array | 84.05 by 186.8 | 15,701 | 4,532 fF: VBP 820 fF, unary cell lines 103 to 132 fF, binary 31 to 68 fF | zunit, at least 16.4 Mohm at every corner |
| switch_row | 136.8 by 41.8 | 5,724 | 651 fF: OUTP 137.5 fF, OUTN 133.8 fF, 16.3 to 20.5 fF added to each unary cell line and 10.3 to 15.5 fF to each binary one (worst line, cell 16, 147.9 fF with the array's part) | output_pole, at most 0.30 ns |
| driver_row | 136.8 by 49.7 | 6,796 | 1,590 fF: clk_int 114.5 fF, each gp and gn 4.7 to 4.9 fF | clock_skew, at most 20 ps; driver_crossing, at most 0.45 V |
| load | 40.2 by 8.5 | 343 | 14.1 fF | resistance_ohm, 200 to 310 ohm |

| Block row (extracted) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| switch_row output_pole (ns) | 0.125 | 0.209 | 0.108 | 0.294 |
| driver_row clock_skew (ps) | 5.96 | 6.59 | 6.76 | 5.89 |
| driver_row driver_crossing (V) | 0.009 | 0.009 | 0.007 | 0.016 |
| load resistance_ohm (ohm) | 249.7 | 291.4 | 277.9 | 222.9 |

The block figures come from `signoff run` on each block's configuration (signoff/switch_row.toml,
signoff/driver_row.toml, signoff/load.toml) at the revisions that drew them, and the CI run below
repeats them, except the switch_row and driver_row figures, which come from the revision that gives
the binary drivers dummy load. Every driver's falling output now keeps pace with a unary driver's: beside
each binary pair, switch_row carries nfet_01v8 dummy gate on its GP and GN with source, drain and body on
VSSA, sized by gate charge, and the skew bench runs on switch_row. That meets the driver row's skew (it
read 16.8, 20.69, 20.65 and 16.4 ps with the binary drivers on 1 to 8 um of gate) and leaves the switch
row's output pole as it was before any dummy, because the dummy touches neither the cell lines nor the
outputs. A first form of the dummy, pfet on the cell lines, pushed the output pole to 0.306 ns at ff_hot
(design note Switch row layout, Pole attempts). With both rows extracted, the step bench at ss_hot
(`signoff sim signoff/tresdac.toml step --corner ss_hot -j 1`) gives a mid-code glitch of 4.60 pV s and a
settling time of 5.04 ns (6.12 pV s and 4.99 ns before any dummy). The skew bench also prints the highest
GP and GN crossing of any driver, which driver_row's own row driver_crossing bounds at 0.45 V; the planted
fault driver_crossing now runs on that row (1.57 to 1.85 V patched), four runs of about 40 CPU s in place
of four runs of the step bench, whose own driver_crossing row stays. The current array's VDDA grid
drops 0.72 to 0.94 mV at full scale, which moves a unit by 0.87 % of an LSB.

`make crossings` runs the block benches at the crossings of the supply, temperature and passive
ranges, outside CI. Every block meets its bounds there; the table is in doc/crossings.md.

### Run time

CPU time of one run at tt on this machine, one thread each, on the extracted array. The walk run
was timed alone (`signoff sim signoff/tresdac.toml walk --corner tt`), and the others were read from
the sign-off run above while six to eight runs shared the eight cores, which slows each run by about
a quarter.

| Bench | CPU time at tt (s) |
|---|---|
| walk | 437, alone |
| function | 460 |
| inl | 274 to 348 a sample |
| wake | 212 |
| pd | 179, at ff_hot, its only corner |
| step | 120 |
| zunit | under 100 |
| model | about 420 at tt, about 180 at ss_hot |
| flow | 80, on two threads |
| logic | 3 |

That sign-off run took 200 CPU minutes, about two thirds of it in the 20 inl samples and the four
walk runs, and 37.7 minutes on six cores beside other runs. The schematic run took 160 CPU minutes
(24 minutes on eight cores), and `signoff run signoff/current_array.toml` 5.5 CPU minutes.

A whole `.ci/run` on a fresh clone of 6f7b4d8 with an empty HOME took 34.0 minutes on the eight
cores (215 CPU minutes), against the specification's aim of 30 minutes, and ended in SIGNOFF PASS
for both configurations with every transistor figure equal to the table above. It spent 27 minutes
in the macro's spec check (the model bench, logic and flow included), 4.3 minutes in its three
planted faults, and the rest in the current_array configuration, the build and the tests. The CPU
time alone would fill the eight cores for 27 minutes. The rest is idle time. Signoff starts the
benches in the order of the rows of the locked limits file, so the four walk runs (about 550 s each
with the machine loaded) start near the end and run with cores idle beside them, and the faults then
rerun the step bench at four corners and the model bench at tt.

The revision that draws the signal path adds the block configurations (run beside the macro's in
`make signoff`), the agreement bench (about 26 CPU s a sample, five samples), the probe clock at the end
of the inl, wake and walk records (20 ns each) and the extracted rows in every macro run. The driver
row's skew bench took 5 to 11 CPU minutes a corner; it now runs fine steps only around the two edges
it reads and takes about 40 CPU s a corner (design note Driver row layout, Clock skew testbench). A clean clone's `.ci/run` of commit 7b56ee4 with an empty HOME ended
with exit 0: SIGNOFF PASS for tresdac (29 of 29 spec items, the goal, 3 of 3 faults), current_array,
switch_row and load, and SIGNOFF OPEN for driver_row with only the pending clock_skew row failing. It
took 55.6 minutes of wall time and 385 CPU minutes on the eight cores, which it shared in its first
half hour with a mismatch campaign of three jobs and two design runs, so part of that is contention.
The macro's spec check took 2,922 s and its three faults 328 s; the block configurations ran beside it
and finished within its first 20 minutes. This is over the specification's aim of 30 minutes and over
the 200 CPU minutes that a two-core machine allows within CI's 120 minutes. The driver row's skew
bench (5 to 11 CPU minutes a corner) and the extracted rows in every macro run are the new cost.

## Measurements

The transient benches drive CLK and the inputs through kit standard cells from sources with 100 ps
edges, feed IREF from a kit PMOS mirror on a separate bench supply, load each output with 0.2 pF and
start with two cycles of reset at code 0. A code launched 2 ns after a rising edge is latched on the
falling edge and reaches the output at the next rising edge (the update edge). A settled value is read
1 ns before the following rising edge. The inl and walk benches are DC decks of bias, current_array,
switch_row and load, with every switch gate driven by a kit inverter on VDDD (design note Testbenches).
The figures are computed by `tresdac/post.py` from what each deck writes, with the functions of
`tresdac/measure.py`.

| Figure | Definition |
|---|---|
| LSB | the differential output step per code, from the endpoint line (inl) or the fitted line (function) |
| function.error_lsb | worst settled sample of 24 samples of a 4.9 MHz full-scale sine against the least-squares line through them, in LSB of that line |
| function.power_mw | VDDA times the mean of the VDDA, VDDD and IREF currents over the 24 samples |
| inl.inl_lsb | worst untrimmed INL at the 21 segment codes against the line through codes 0 and 255, at DC |
| inl.full_scale_ma | current in the two loads at code 255 |
| inl.gain_error_pct | 100 times the load current at code 255 over 255/16 times the measured IREF, less 1 |
| step.settle_ns | time from the bench clock's mid-swing at the update edge until the differential output stays within 0.5 LSB of the value it settles to, worst of the 0 to 255 and 255 to 0 steps |
| step.glitch_pvs | integral of the absolute differential error against the settled value over 18 ns from the update edge of 127 to 128 (both lobes, and the 1 LSB step itself until the output moves) |
| step.cs_excursion_mv | largest move of the common-source node of unary cell 8 (cell 11) in that window |
| step.cs_rise_mv | highest rise of that node above its value before the edge, in the same window |
| step.cross_v | highest voltage at which gp and gn of cell 11 cross, over the three edges that switch it |
| wake.wake_ns | time from PD release until each output stays within 4 uA times its own load (0.5 LSB of the differential output) of its settled mid-code value before power-down, worse of the two |
| wake.wake_short_ns | the same time after a 20 ns power-down pulse that starts once the outputs have settled from the first release |
| wake.peak_pct | highest value of either output after each release, up to the next power-down edge or the probe clock, in percent of its settled mid-code value (100 % when it approaches from below) |
| agreement.inl_agreement_lsb | worst difference at the 21 segment codes between the model's INL and the transistor INL of one DC deck and one mismatch draw, the model fed with that draw's cells read at their lines (design note Real-number model) |
| pd.idd_ua | mean of the VDDA, VDDD and IREF currents over the last 50 ns of power-down, with the decoder present as kit gates on VDDD |
| load_p_ohm, load_n_ohm | each load's resistance, from the voltage that a 256 uA bench current adds to its output (the last state of the inl and walk decks, one extra clock at the end of the wake and walk_mode records); each load's current is its output voltage over it |
| walk.error_lsb | worst difference between the OUTP current in a cell-walk state and the step between the two codes that switch only that cell, in LSB of the mean unit step, at DC |
| walk_mode.error_lsb | the same comparison with both readings clocked through the synchroniser, decoder and drivers |
| zunit.zunit_mohm | 100 mV over the change in the one-unit cell's current when its common-source node is moved 50 mV either side of the others', with every cell on into OUTP |
| zunit.margin_cascode_v | how far the line of the one-unit cell (cell 0, held at the common-source voltage of the others at full scale) can rise, in 20 mV steps up to 1.0 V and interpolated, before that cell loses 1 % of its current (the cascode's headroom) |
| zunit.margin_source_v | how far the array's cascode-gate pin (VSSA of current_array) can rise from ground, in 20 mV steps up to 0.6 V and interpolated, before the one-unit cell loses 1 % of its current; this lifts every source's drain by as much, so it is the source's headroom under its cascode |
| skew.skew_ps | spread of the 19 drivers' times from clk_int's mid-swing to their falling output's mid-swing, over both directions (driver_row's own bench) |
| skew.cross_v | highest voltage at which any driver's gp and gn cross over those two edges |

## Building and testing

The project needs ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, Magic, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`, with Python 3 and
numpy and pytest. The layout picture also needs KLayout's Python module, and the datasheet's plots
need matplotlib. It also needs `signoff`, the project's sign-off tool: only a run that
ends in SIGNOFF PASS is signed off. Every figure not yet met, and every part not yet built, is listed
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the decoder and the stimuli, draws the four drawn blocks, and runs the function bench at tt |
| `make layout` | draws current_array, switch_row, driver_row and load in Magic, each into build/layout/NAME.gds from a build folder of its own |
| `make layout-plot`, `make layout-plot-blocks` | render the drawings to doc/plots/NAME_layout.png, with `$PYTHON_EXE` (KLayout's Python) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, the block configurations beside the macro's |
| `signoff sim signoff/tresdac.toml BENCH --corner CORNER` | one bench at one corner, while designing |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, outside CI |
| `make mismatch` | the model's DC block run for 200 mismatch seeds at tt, ss_cold and ss_hot, the model's INL, DNL and SFDR of each, and the yield table doc/mismatch.md, outside CI |
| `make logic` | the decoder's self-checking bench and reset test in Icarus, into build/logic |
| `make flow` | the decoder through OpenROAD-flow-scripts, into build/flow |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: unit_source, switch_pair, switch_driver, input_latch, clock_gate, bias, load |
| spice/ | current_array (generated by tresdac/array_plan.py), switch_row, driver_row, dac_core, tresdac, and the decoder's d_cosim wrapper |
| rtl/ | decoder in SystemVerilog, its co-simulation wrapper and synthesis script |
| model/ | the real-number model of the macro in SystemVerilog |
| flow/ | the decoder's OpenROAD flow script, its configuration and SDC |
| layout/ | the Magic scripts of current_array, switch_row, driver_row and load, and the script for their pictures |
| benches/ | one ngspice deck a bench, the shared bench surroundings, block benches in benches/blocks/, the model bench's decks and testbench in benches/model/, and the decoder's Icarus testbenches in benches/logic/ |
| tresdac/ | netlister, array plan, stimuli, measurements, the model bench, the logic bench runner and the yield table |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design notes, and plots in doc/plots/ |
