# Real-number model

The model (model/dac_model.sv, wrapped with the input latches and the decoder in
model/tresdac_model.sv) treats each of the 19 cells as a current source with an output conductance.
A cell's select bit, taken at the rising clock edge, steers its current into OUTP or OUTN one driver
delay later. Each output settles with one time constant towards

    V = R * sum(I_k) / (1 + R * sum(G_k))

where the sums run over the cells on that output, I_k is the cell's current at zero output voltage,
G_k its conductance and R the output's load. When a cell switches, the output it joins takes a
charge Q_join and the output it leaves a charge Q_leave, both scaled by the cell's units over 16.
Each charge appears as a step of Q R / tau on the output and decays with the output time constant
tau, so its area on that output is Q R. The model runs in Icarus with a 10 ps step.

The model does not model power-down, the wake or noise.

## Parameters from block runs

The model bench (`python3 -m tresdac.model_bench`, bench model of signoff/tresdac.toml) makes its
own block runs at each corner through the netlists that signoff gives it, writes the parameters to
model_parameters.txt in its run folder and runs the model.

| Parameter | Block run |
|---|---|
| I_k, G_k | benches/model/cells.sp: bias, current_array and switch_row at DC, every cell steered to OUTP, held at 0 and 0.3 V, each cell read by a sense source between its array pin and its switch_row pin, because switch_row joins the drains on one bus |
| R | the same deck, each load resistor at 1.02 mA |
| driver delay, tau | benches/model/step.sp: cell 11 switched by its own driver in driver_row between codes 112 and 128 and back, with the 18 other drivers, the clock gate, switch_row, the array, bias, load and the core's estimates of the wiring between blocks in place. The fit is a delayed first-order step: tau is the 10 to 90 % time over ln 9, and the delay is the 50 % time less tau ln 2, both from the bench clock's mid-swing |
| Q_join, Q_leave | the same step: the area of each output against that fitted step, over 18 ns, divided by its load, mean of the two edges |

Both decks hold the array that signoff supplies, so in `signoff run` the array is the extracted
layout. The figures below are from `signoff sim signoff/tresdac.toml model --corner tt,ss_hot -j 2`
at the revision that added the bench, on the extracted array with every other block as its
schematic.

| Parameter | tt | ss_hot |
|---|---|---|
| unit current, cell 0 (uA) | 4.003 | 3.994 |
| G of a 16-unit cell (nS) | 1.73 | 4.00 |
| R (ohm) | 249.5 | 296.0 |
| driver delay (ns) | 0.857 | 1.252 |
| tau (ns) | 0.201 | 0.260 |
| Q_join, Q_leave of a 16-unit cell (fC) | 4.84, -4.46 | 2.38, -1.65 |

Against the architecture's settling budget at ss_hot (driver 0.8 ns, switch 0.5 ns, output pole of
302 ohm and 1 pF), the fitted driver delay of 1.25 ns, counted from the bench clock's pin, runs
0.45 ns over, while the time constant of 0.26 ns is inside the 0.30 ns of the budget's pole. The
clock gate and the driver's slave stage are in that delay, and with the switching transient of the
design note Switching transient of the full-scale step they account for most of the extracted
settling time of 4.41 ns against the budget's 3.5 ns.

The conductance seen from OUTP is about eight times lower than the unit's own impedance at its
cell line (zunit bench) would give, because the switch in saturation cascodes the unit once more.
At nominal process the cells match to one part in 10^9, and the conductance term gives under
1e-5 LSB of differential INL, since the two outputs bow alike.

## Agreement with the transistors

At tt the bench also runs benches/inl.sp on the whole macro, without mismatch, beside the block
runs, and compares the model's INL at the 21 segment codes with that run's. At tt the transistor
INL is at most 0.0020 LSB and the model's 3e-7 LSB, so model.inl_agreement_lsb is 0.0020 LSB
against the 0.3 LSB limit. The transistor residual is an S-shaped 0.002 LSB that the model does not
carry. At other corners the bench runs the model alone and says so.

With the planted fault select_swap (sel[3] and sel[4] crossed in dac_core), the transistor run reads
8.0 LSB and the model, whose block runs never pass through dac_core, is unchanged, so the agreement
is 8.0 LSB (a run of the bench at tt on a patched copy). The sign-off now aims that fault at the mid_step
row of the step bench at tt, a shorter run in which the 127 to 128 step falls by 7 LSB.

## Agreement under mismatch

Without mismatch the model's INL is near zero, so the agreement above cannot tell a model that uses its
block runs from one with ideal units. The bench agreement (`python3 -m tresdac.model_bench --agreement`,
row agreement_mismatch, at most 0.1 LSB, five samples at tt) therefore compares the two where mismatch
makes the INL large. Its one DC deck, benches/model/agreement.sp, holds one instance of the bias, the
array, switch_row and the loads, so every figure comes from the same draw. It steps the switch_row gates
through the 21 segment codes with behavioural bench sources and reads the differential output at each.
At full scale each cell's current is read by a sense source between its array pin and its switch_row
pin, once as the load sets OUTP and once with OUTP lifted 0.3 V by a bench source in series with its
load, which gives each cell's current at 0 V and its conductance. The loads are read from the same
steps. The model is fed these cells and loads and its INL at the segment codes is compared with the
transistor INL of the deck.

The cells are read at full scale rather than each alone on OUTP because every solve of the array takes
about 1.3 s, and 19 more solves a sample (38 with the conductance) would cost about 50 CPU s a sample
in CI and 10 CPU hours in the mismatch campaign.

In the sign-off run inside the clean clone's `.ci/run` of commit 7b56ee4 (array, switch_row and
load extracted), the transistor INL at the segment codes of the five draws is 0.18 to 0.30 LSB and the
model predicts it within 4.1e-5 to 7.1e-5 LSB. A run of two samples with switch_row and the loads as
schematics, before they were drawn, gave 0.006 and 0.014 LSB.

The same bench was run once with the model fed ideal 4 uA units and no conductance, on a patched
scratch copy of this revision (`signoff sim signoff/tresdac.toml agreement --corner tt --samples 5`,
switch_row and load as schematics). It fails the row in all five samples, at 0.18 to 0.30 LSB, which
is the transistor INL of each draw. The run is a check of the row and not a switch in the product.

## Spectrum

The model bench drives a 4.9 MHz full-scale sine at 50 MS/s: 401 cycles in 4096 samples, a coherent
record with a prime number of cycles, so no window is used. Each sample of the record is the mean
of the differential output over one clock period (400 points), so glitch charge, delay and settling
enter the record. model.sfdr_dbc is the carrier's power over the largest other bin up to 25 MHz.
Without mismatch the SFDR is 67.5 dBc at tt and 67.6 dBc at ss_hot, which is the spurious content of
the 8-bit codes themselves: the ideal model without parameters gives 67.5 dBc.

## Mismatch

`make mismatch` runs the DC block deck alone (`--dc-only`) for seeds 1 to 200 at tt, ss_cold and ss_hot,
feeds each sample's cell currents and conductances to the model, and writes doc/mismatch.md with the
mean, sigma and worst of the model's full-code INL and DNL, its INL at the segment codes and its SFDR,
with the yields against 1.0 LSB and 50 dBc. For the SFDR each sample's cells are joined with the driver
delay, time constant and switching charges of the bench's own nominal run at the corner (bench nominal of
benches/model/mismatch.toml), since the step deck costs about two CPU minutes a run. The campaign of
doc/mismatch.md ran at revision da74edf, with the array extracted and switch_row and the loads as
schematics, which at DC hold the same devices as their drawings.

Every one of the 600 samples meets 1.0 LSB. The worst full-code INL is 0.70, 0.79 and 0.59 LSB at tt,
ss_cold and ss_hot, the same draws as the earlier campaign with the switch pairs as leaves. The worst SFDR
is 54.1, 53.0 and 55.7 dBc (means 63.8, 63.1 and 65.0 dBc), so every sample meets the stretch goal of
50 dBc, with about 3 dB of margin in the worst draw. A sample costs about 15 CPU s for the DC run (timed on a two-sample
trial) and 19 s for the model's sine run in Icarus, about five CPU hours for the 600 samples.

## Run time

At tt the bench takes about 7 CPU minutes on the extracted array: the whole-macro transistor run
about 5, the step deck about 2, the DC deck 6 s and the model 15 s in Icarus. The transistor run
starts first and runs beside the block runs. At ss_hot the bench takes about 3 CPU minutes.
