# Tresdac datasheet

Tresdac is an 8-bit segmented current-steering DAC hard macro on SKY130. It updates at 50 MS/s and
steers 255 unit currents of 4 uA, 1.020 mA at code 255, between two on-chip 250 ohm res_high_po
loads, one from each output to VSSA. The differential output spans about +-255 mV in steps of
2 mV. The four upper bits drive 15 unary cells of 16 units and the four lower bits drive binary
cells of 1, 2, 4 and 8 units. Each cell steers its current through a PMOS pair whose latched driver
makes both switches conduct for a moment at every code change, so the cell's common-source node
stays put and the mid-code glitch is small. The macro has a power-down mode, with a wake within
88 ns after a 120 ns power-down, and a cell-walk test mode in which a tester reads each cell current at DC.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Array, bias, switches and loads |
| VDDD, VSSD | supply | Input latches, switch drivers, clock gate and decoder, at the VDDA voltage |
| CLK | input | Update clock. D is sampled on the falling edge and the output updates on the next rising edge |
| D[7:0] | input | Code, offset binary. Code 255 steers every unit to OUTP |
| PD | input | Power-down, active high, asynchronous |
| RST_N | input | Active-low reset of the decoder. It clears cell-walk mode |
| WALK | input | Cell-walk mode, active high, synchronised to CLK |
| WIDX[4:0] | input | Cell index in cell-walk mode, synchronised to CLK |
| IREF | input | Reference current of 64 uA, sourced into the pin, which sits at about one NMOS gate-source voltage above VSSA. In power-down the pin rises to the supply of the reference source, which must not exceed VDDA |
| OUTP, OUTN | output | Current outputs, each with its 250 ohm load to VSSA inside the macro |

OUTP carries code times IREF/16 and OUTN carries (255 - code) times IREF/16, so OUTP - OUTN is
(2 code - 255) times 4 uA times 250 ohm at the nominal reference.

## Block diagram

```
 D[7:0] -->[input_latch x8]--> code[7:0] -->+----------+-- sel[18:0] -->[switch_driver x19]--> gp, gn
 WALK, WIDX[4:0], RST_N ------------------->| decoder  |                        ^                |
                                   clk_int ->|          |                        |clk_int        v
 CLK --->[clock_gate]--- clk_int -------------+----------+------------------------+      [switch_pair x19]
 PD ---->[clock_gate], [bias]                                                          ^ cs[18:0] |  |
 IREF -->[bias]---- VBP ------------------------------------------->[current_array]---+    OUTP  OUTN
                                                                                            [load 2 x 250 ohm]
```

The bias mirrors IREF by 4 into a diode of 64 unit sources, which sets VBP, the gate line of all
255 units. Each unit is a pfet_01v8 source under a pfet_01v8 cascode with its gate at VSSA. The
current array is drawn in common-centroid order with a dummy ring, 84.05 by 186.8 um. All six analog
blocks (current_array, switch_row, driver_row, load, bias and latch_row, which holds the input latches
and the clock gate) are drawn, and every macro figure comes from their extraction.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD (equal) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Update rate | | 50 | 50 | MS/s |
| IREF, into the pin | | 64 | | uA |
| External load on each output | | 0.2 | | pF |

The figures below were simulated at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C),
ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with high resistance and capacitance at ss and
low at ff. Every testbench drives CLK and the inputs through kit standard cells from sources with
100 ps edges and feeds IREF from a kit PMOS mirror on a separate supply. A resistive external load
adds in parallel with the internal 250 ohm and lowers the output voltage accordingly.

## Timing

```
            update edge             sampling edge            update edge
                 |                        |                       |
 CLK   __________/''''''''''''''''''''''''\_______________________/''''''''''''
 D     ====== n ======X========== n+1 ================================X=== n+2 ===
                              |<- setup ->|<- hold ->|
                 |                        |                       |
 OUTP, OUTN  ==================== n =================================X== n+1 ==
                                                                  |<- settle ->|
```

D is sampled at the falling edge of CLK and the new code reaches OUTP and OUTN at the next rising
edge, half a clock period later. The output settles within 0.5 LSB after that rising edge in the
settle time that Results gives for each corner. The testbenches change D 2 ns after a rising edge, which leaves
8 ns before the sampling edge and 12 ns after the previous one.

Set-up and hold are the macro's input timing, taken at the pins of the drawn latch row (CLK and D at
half supply), with clk_int loaded as in the core by the driver row, its drawn spine and the decoder's
clock pin. Set-up is the least time by which D precedes the falling CLK edge for which Q takes the new value with
its CLK-to-Q delay at most 10 % over that of a D edge 5 ns ahead. Hold is the least delay of D after
the edge for which Q keeps the old value within 10 % of the supply. Both are read in one transient in
which D's edge steps across the falling edge in 50 ps steps, for rising and falling D, and the table
gives the worse of the two. A negative figure means that D may change after the CLK pin falls (set-up)
or before it (hold). Each latch delays D through four inverters before its master, so that the clock
gate's insertion delay does not push hold out at the slow corners.

| Figure (ns) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| set-up | -0.040 | 0.014 | 0.041 | -0.133 |
| hold | 0.465 | 0.594 | 0.824 | 0.411 |
| CLK to Q | 1.391 | 2.096 | 2.344 | 1.117 |

Over the four corners D must therefore be stable from 0.041 ns before to 0.824 ns after the falling
CLK edge at the row's pins, a window of 0.87 ns that sits inside the 10 ns low phase of the clock. The
figures come from the latch row's extraction (capacitance only) without mismatch, from the sign-off run
of signoff/latch_row.toml (rows setup and hold, each bounded from -2 to 1 ns) in the clean clone's
`.ci/run` given under Results. The wiring between the latch row and the macro's pins is not drawn yet.

## Power-down and wake

PD high opens the IREF path inside the bias, pulls the mirror gates to VSSA and pulls VBP to VDDA,
so the array carries no current and both outputs fall to VSSA. The clock gate acts only while CLK is
low, so a PD edge at any phase neither cuts nor adds a clock pulse, and with PD high the internal
clock stays low. The input latches and drivers keep the last code. CLK and the reference may keep
running in power-down, and every current there is leakage (6.83 uA at ff_hot including the IREF
pin, taken with CLK running).

When PD falls, a release window of 35 to 46 ns opens inside the bias. During the window a follower
lifts the NMOS mirror gates to the level of a replica stack that carries a copy of IREF, and a loop
pulls VBP down until a unit copy carries about 57 % of its own current, measured against a quarter of
the reference current. The loop lets go above VBP's operating point, and the 64-unit diode and the
mirror finish the approach, so VBP comes down from above and the output current rises to its final
value from below. Every release path is bounded by a voltage, not by a charge, so a power-down pulse
shorter than the mirror's discharge stacks no charge and the wake after it is no slower. The
reference must be present at release.

The outputs come back at the last code. The wake time runs from the release until each output stays
within 0.5 LSB (4 uA in its own load) of its settled mid-code value, and the peak is each output's
highest value after the release in percent of that settled value (100 % when it approaches from
below).

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake after a 120 ns power-down (ns) | 74.3 | 54.2 | 81.7 | 87.7 |
| wake after a 20 ns power-down pulse (ns) | 68.3 | 75.8 | 79.1 | 63.6 |
| peak of either output after a release (%) | 102.6 | 101.8 | 100.0 | 100.0 |

The wake figures come from the wake bench with every analog block extracted (current_array,
switch_row, driver_row, load, bias and latch_row), in the sign-off run named under Results. A longer
power-down, or another reference source than the testbench's mirror (Operating conditions), can wake
later.

## Cell-walk mode

In cell-walk mode the cell named by WIDX steers to OUTP and every other cell steers to OUTN,
whatever the code on D. An index above 18 steers every cell to OUTN. WALK and WIDX each pass
through two flip-flops on the falling edge of the internal clock inside the decoder, so CLK must
run, and a change made after one rising edge reaches the outputs at the second rising edge after
it (D reaches them at the first). The select lines therefore change only while CLK is low in both
modes. The walk testbench reads each state two clock cycles after its launch. RST_N low clears the mode in the decoder at once, and the outputs return to the
code on D at the next rising edge.

| Cell index | Cell | Units | Normal-mode code pair that switches only this cell |
|---|---|---|---|
| 0 to 3 | binary cell of 2^k units | 1, 2, 4, 8 | 0 and 2^k |
| 4 to 18 | unary cell j = index - 3 | 16 | 16 (j - 1) and 16 j |

A tester sets WALK high, steps WIDX from 0 to 18, waits at least two clock cycles and the output
settling at each index, and reads OUTP at DC. Index 31 gives OUTP with no cell on. Each cell's
OUTP current in walk mode matches the normal-mode step of its code pair within 0.0038 LSB in
simulation at tt through the decoder and drivers, and within 0.0008 LSB at every corner at DC (walk
rows below), so the walk reading screens each cell for its own current. Because
both readings go through the same internal load, the ratio of each cell to the sum of all cells
does not depend on the load resistance.

## Results

Every figure below comes from the sign-off run inside the clean clone's `.ci/run` of commit 18843f2,
in ngspice 45, which ended in SIGNOFF PASS for every configuration. Every analog block is its
extracted layout (devices and wiring capacitance from Magic): current_array, switch_row, driver_row,
load, bias and latch_row. The decoder runs in XSPICE, and the wiring between blocks is an estimate
(VBP 50 fF, clk_int 100 fF, each gp and gn 10 fF, each output 20 fF) until the macro is assembled.
The inl and walk figures come from DC decks of bias, array, switch row and load, with every switch
gate driven by a kit inverter on VDDD; every other transistor figure comes from a transient of the
whole macro. Rows with samples give the range of five fixed-seed mismatch samples.

| Row (figure, unit) | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function (error_lsb, LSB) | at most 1.0 | 0.0046 | 0.013 | 0.0029 | 0.019 |
| inl (inl_lsb, LSB, 5 samples) | at most 1.0 | 0.19 to 0.31 | 0.16 to 0.26 | 0.21 to 0.36 | 0.16 to 0.27 |
| settle (settle_ns, ns) | at most 10 | 4.37 | 5.65 | 5.19 | 4.67 |
| glitch (glitch_pvs, pV s) | at most 30 | 3.96 | 6.03 | 5.79 | 3.39 |
| wake (wake_ns, ns) | at most 300 | 74.3 | 54.2 | 81.7 | 87.7 |
| pd_current (idd_ua, uA) | at most 20, at ff_hot | | | | 6.83 |
| power (power_mw, mW) | at most 5, at tt | 2.78 | | | |
| walk (error_lsb, LSB, DC) | at most 0.1 | 0.00024 | 0.00071 | 0.00032 | 0.00045 |
| zunit (zunit_mohm, Mohm) | at least 16.4, at ss_hot | 1092 | 678 | 517 | 1825 |

The zunit figures at tt, ss_cold and ff_hot come from the current array's own configuration in the same
run; the row is judged at ss_hot, where the macro's configuration gives 679 Mohm.

| Row (figure, unit) | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| full_scale (inl.full_scale_ma, mA, 5 samples) | 0.969 to 1.071 | 1.007 to 1.046 | 1.007 to 1.040 | 0.991 to 1.036 | 1.021 to 1.054 |
| gain_error (inl.gain_error_pct, %, 5 samples) | -2 to 2 | -0.55 to 0.89 | -0.53 to 0.67 | -0.91 to 0.75 | -0.31 to 0.90 |
| walk_mode (walk_mode.error_lsb, LSB, cells 0 to 8) | at most 0.1, at tt | 0.00021 | | | |
| walk_mode_upper (walk_mode_upper.error_lsb, LSB, cells 9 to 18) | at most 0.1, at tt | 0.0038 | | | |
| mid_step (step.mid_step_lsb, LSB) | 0.5 to 1.5, at tt | 1.000 | | | |
| wake_fast (wake.wake_ns, ns) | at most 100 | 74.3 | 54.2 | 81.7 | 87.7 |
| wake_short (wake.wake_short_ns, ns) | at most 100 | 68.3 | 75.8 | 79.1 | 63.6 |
| wake_peak (wake.peak_pct, %) | at most 110 | 102.6 | 101.8 | 100.0 | 100.0 |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.0099 | 0.0094 | 0.0049 | 0.015 |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 153 | 122 | 123 | 180 |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 32 | 25 | 30 | 34 |
| margin_source (zunit.margin_source_v, V) | at least 0.05 | 0.269 | 0.235 | 0.121 | 0.414 |
| margin_cascode (zunit.margin_cascode_v, V) | at least 0.05 | 0.823 | 0.650 | 0.591 | 0.979 |
| bias_gain_error (bias.gain_error_pct, %, bias's own bench) | -2 to 2 | -0.32 | -0.34 | -0.64 | -0.11 |
| bias_headroom_vbp (bias.vbp_headroom_v, V) | at least 0.05 | 0.387 | 0.282 | 0.147 | 0.656 |
| setup (latch_row.setup_ns, ns) | -2 to 1 | -0.040 | 0.014 | 0.041 | -0.133 |
| hold (latch_row.hold_ns, ns) | -2 to 1 | 0.465 | 0.594 | 0.824 | 0.411 |

| Row (figure, unit) | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| model_agreement (model.inl_agreement_lsb, LSB) | at most 0.3 | tt | 0.0028 | model from block runs on the drawn blocks, against its own transient of the whole macro |
| agreement_mismatch (agreement.inl_agreement_lsb, LSB, 5 samples) | at most 0.1 | tt | 2.2e-4 to 7.3e-4 | model fed with each draw's cells, against the DC transistor INL of the same draw |
| sfdr (model.sfdr_dbc, dBc), stretch | at least 50 | ss_hot | 67.7 | model from block runs, no mismatch |
| logic_bench (logic.failures) | 0 | none | 0 | RTL decoder and model in Icarus |
| logic_vectors (logic.vectors) | at least 288 | none | 289 | the same bench |
| logic_reset (logic.reset_unknowns) | 0 | none | 0 | RTL and gate netlist in Icarus |
| flow_violations (flow.route_violations) | 0 | none | 0 | routed decoder, sky130hd |
| flow_slack_slow (flow.slack_slow_ns, ns) | at least 0 | ss_100C_1v60 | 1.453 | routed decoder, OpenSTA, 5 % derate |
| flow_slack_fast (flow.slack_fast_ns, ns) | at least 0 | ff_n40C_1v95 | 0.423 | routed decoder, OpenSTA, 5 % derate |
| flow_derate (flow.derate_pct, %) | at least 5 | both | 5 | read back from OpenSTA |
| decoder_power (flow.power_mw, mW) | at most 0.2 | tt_025C_1v80 | 0.076 | flow's power report, an estimate |

Active power of the whole macro at tt is 2.78 mW from transistors plus 0.076 mW for the decoder from
the flow, 2.86 mW against the specification's 5 mW.

Five mismatch samples stand behind each transistor INL figure. The model, fed with the cell
currents of 200 fixed-seed samples of its DC block run on the extracted array, gives these
statistics (`make mismatch` at revision da74edf, with the switch pairs and loads as schematics, the
table in doc/mismatch.md; not rerun on this revision).

| Corner | Full-code INL, mean and worst (LSB) | DNL, mean and worst (LSB) | INL at the segment codes, worst (LSB) | SFDR, worst (dBc) | Samples within 1.0 LSB |
|---|---|---|---|---|---|
| tt | 0.33, 0.70 | 0.24, 0.48 | 0.62 | 54.1 | 200 of 200 |
| ss_cold | 0.38, 0.79 | 0.28, 0.54 | 0.70 | 53.0 | 200 of 200 |
| ss_hot | 0.28, 0.59 | 0.20, 0.40 | 0.52 | 55.7 | 200 of 200 |

INL is untrimmed, against the line through codes 0 and 255, at the 21 segment codes (0, each binary
weight, every multiple of 16 and 255). The settling time runs from the bench clock's mid-swing at
the update edge until the differential output stays within 0.5 LSB, worse of the 0 to 255 and
255 to 0 steps. The glitch area is the integral of the absolute differential error over 18 ns
from the update edge of 127 to 128, including the 1 LSB step itself until the output moves. The
full-scale current includes the spread of the bench reference, while gain_error is taken against
the measured IREF.

## Curves

The step, glitch, wake and model curves were made by `make plots` on revision c7ceb51 (current_array,
switch_row, driver_row and load extracted); the mismatch curve comes from the campaign at da74edf.

![Full-scale step](plots/step.png)

Full-scale step from code 0 to 255 and back at tt, from `signoff sim
signoff/tresdac.toml step --corner tt` (`make plots`). The lower panel shows the error against
the settled value with the 0.5 LSB band.

![Mid-code transition](plots/glitch.png)

Transition from code 127 to 128 and its glitch area at tt, from the same step
run.

![Wake from power-down](plots/wake.png)

OUTP and OUTN through the 120 ns power-down and the 20 ns pulse at code 128 at tt, from `signoff sim
signoff/tresdac.toml wake --corner tt` (`make plots`). The lower panel shows each output's 0.5 LSB
band about its value before power-down.

![Model INL and DNL](plots/model_inl.png)

Full-code INL and DNL of the real-number model at tt without mismatch, with the transistor INL of
the model bench's own whole-macro run at the segment codes, from `signoff sim signoff/tresdac.toml
model --corner tt,ss_hot` (`make plots`). Both stay within 0.002 LSB of the endpoint line.

![Model INL and DNL with mismatch](plots/model_mismatch.png)

Full-code INL and DNL of the model for the worst of the 200 mismatch samples at tt (`make
mismatch`, then `make plots`). The sawtooth follows the binary cells and the steps the unary cells.

![Model spectrum](plots/model_spectrum.png)

Spectrum of a 4.90 MHz full-scale sine at 50 MS/s from the model at ss_hot without mismatch: 401
cycles in 4096 samples, coherent, so no window is used. Each sample is the mean of the differential
output over one clock period, so the glitch charge, delay and settling of the model are in the
record. The largest spur sits at the level of the 8-bit codes' own quantisation.

![current_array as drawn](plots/current_array_layout.png)

The drawn current array, from `make layout-plot`, with the cell pins at the bottom edge.

![switch_row as drawn](plots/switch_row_layout.png)

The switch row, 136.8 by 41.8 um, from `make layout-plot-blocks`: 19 switch pairs in 7.2 um slots, each
in an n-well of its own on its common-source node, in the order of the array's cell-line pins (cells 1,
2, 13, 11, 10, 9, 17, 12, 6, 16, 5, 18, 14, 8, 4, 7, 15, 3, 0), with the fan-out from those pins at the
top and the OUTP and OUTN buses across the row. Each binary pair has dummy gate beside it (nfet_01v8 on
VSSA), so every driver sees about a unary pair's gate load.

![driver_row as drawn](plots/driver_row_layout.png)

The driver row, 136.8 by 49.7 um: the 19 switch drivers in the switch row's slots, SEL at the bottom
edge, GP and GN leaving straight up at the x of their switch pair's gates, and clk_int fed at the centre
through one spine.

![bias as drawn](plots/bias_layout.png)

The bias, 208.8 by 123.6 um: the 64-unit diode as copies of the array's unit in a 10 by 10 block with a
ring of dummy units at the left, the mirror row at the bottom (four sink stacks about the reference in
the order S1 S2 R S3 S4, dummies at both ends) with the replica stack above the reference, the release
path in four rows at the top, and the five pins at the right edge of the met4 channel, VBP at one of
them.

![latch_row as drawn](plots/latch_row_layout.png)

The latch row, 123.5 by 17.45 um: the eight input latches in two mirrored rows of four and the clock
gate at the right, D, CLK and PD at the bottom edge, Q and CLKI at the top edge, and clk_int to every
latch through one met4 spine from the gate's output stage.

![load as drawn](plots/load_layout.png)

The load, 40.2 by 8.5 um: six res_high_po segments of one width (5.73 um) and length in the order
dummy, OUTP, OUTN, OUTN, OUTP, dummy, each load two segments in series.

## Estimates and what is not simulated

The power figure is VDDA times the mean of the VDDA, VDDD and IREF currents over 24 samples of a
4.9 MHz full-scale sine. The decoder runs in XSPICE there and draws no current, so its power is
taken from the power report of the decoder's flow (0.076 mW), an estimate from the typical Liberty
with the input activity of that sine, and added to the transistor figure. The
power-down figure includes the decoder as kit gates on VDDD with its inputs held.

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in
transient, so every transient figure above is free of device noise, and the noise of the clocked
circuit can only be estimated from a .noise analysis.

IREF comes in every testbench from a kit PMOS mirror (64 by 1 um in eight fingers) on its own
supply. Its mismatch spreads IREF from 63.4 to 65.6 uA over the five samples at tt, which moves
full scale by as much. The 0.2 pF external load and the wiring between the drawn blocks are
estimates, and the extraction is capacitance only, so no wire resistance (of VBP, the supplies or the
clock) is in any figure. The latch row's set-up and hold are taken at its own pins, without the
wiring from the macro's pins to it. No figure includes package or bond-wire effects.
