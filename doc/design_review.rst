Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was shown with a failing case, and the plan was
changed before the first circuit was drawn. A second reading of the plan added S1 and S2. The last
column names the bench or run that covers each finding. Figures quoted come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.62 V and the slow corners the kit's long pfet_01v8 threshold (1.05 to 1.10 V at ss_cold)
       leaves no room for a generated cascode bias, an NMOS cascode under VBP or a pfet_01v8 switch.
       Sources and cascodes leave saturation.
     - serious
     - Cascode gates at VSSA, pfet_01v8_lvt switches with their wells on the common-source node,
       uncascoded NMOS sink with a saturation voltage under 0.15 V, source W L of 5.6 um^2.
     - zunit bench on the extracted array: source and cascode margins read from terminal behaviour at
       full scale (see L4), held at 50 mV or more by the rows margin_source and margin_cascode at
       every corner.
   * - R2
     - A driver whose outputs cross near VDDD cannot fail the glitch row, because the unary and binary
       cells return equal and opposite charge at the mid-code transition.
     - serious
     - The step bench prints the common-source excursion of the switching unary cell and the driver
       crossing voltage, each bounded by a row of the project's configuration.
     - step bench, rows driver_crossing, cs_excursion and cs_rise.
   * - R3
     - The model bench had no transistor INL of its own to compare with, and a slip between two unary
       select lines would move nothing.
     - serious
     - The model bench runs its own nominal transistor transient over the 21 segment codes. The planted
       slip swaps sel[3] and sel[4].
     - model bench (row model_agreement at tt, 0.0020 LSB on the extracted array) and the fault
       select_swap, which the bench's own transistor run reads as 8.0 LSB.
   * - R4
     - Kind models has no DRC, LVS or extraction, so the drawn array and the layout fault had nothing to
       run in.
     - serious
     - The drawn current_array gets its own analog configuration with a locked limits file.
     - signoff/current_array.toml (DRC, LVS, extraction and the zunit row on the drawn array) and
       its fault layout_strap, caught by LVS.
   * - R5
     - Wake read on the differential output cannot fail, because the settled mid-code output is only
       half an LSB.
     - serious
     - Wake is read on each output alone, within 4 uA times that corner's load of its settled
       mid-code value before power-down.
     - wake bench (wake_outp_ns, wake_outn_ns, wake_ns). A check run at ss_hot with an extra VBP
       pull-up held on after release (a copy of the bias, not committed) gave no figure, because the
       outputs had not settled 355 ns after release, so the row fails.
   * - R6
     - A VBC line pulled to VDDA in power-down added 70 to 190 ns to the wake.
     - minor
     - Removed with R1, there is no VBC line.
     - wake bench.
   * - R7
     - The walk budget left out the 224 other units that lose current as OUTP rises, so 16.4 Mohm does
       not protect the walk row.
     - minor
     - Target of 100 Mohm at ss_hot.
     - zunit bench at ss_hot beside the walk bench.
   * - R8
     - 1.5 us could not hold 39 walk and code states of two clocks each with the synchroniser latency.
     - minor
     - Walk bench of 1.7 us with a four-cycle gap after walk mode is left.
     - walk bench.
   * - R9
     - The d_cosim bridges draw no current, so the latches and the internal clock were not loaded.
     - minor
     - Kit standard-cell inputs equal to the decoder's Liberty pin capacitance inside the decoder
       subcircuit.
     - decoder subcircuit and its load test.
   * - S1
     - No row checks the full-scale current. An NMOS sink in triode at ss_cold would give 25 % less
       full scale, and every row would still pass.
     - serious
     - The inl bench prints the full-scale load current at every corner and sample, held to 1.020 mA
       within 10 % by the row full_scale, since tightened to 5 % (see L1). The first cut read 2.5 uA a unit at ss_cold until the reference switch
       and the bench mirror were widened.
     - inl bench, row full_scale (every corner, five samples).
   * - S2
     - The power-down row left out the decoder, which stays powered but draws no current in ngspice.
     - serious
     - The pd bench adds the synthesised decoder as kit gates on VDDD with static inputs, so its
       leakage is in pd.idd_ua.
     - pd bench.

Review of the first landing
---------------------------

The first landing (the whole macro on transistors at the four corners, schematic only) was reviewed
against the specification and the plan. Each finding was shown on that revision with a failing
case. The covering runs are named with their figures; "extracted" means the current array's
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The full-scale gain followed the corner. The zunit deck, with the reference current printed,
       gave full scale against 255/16 times the measured IREF of -0.5 % at tt, -1.2 % at ss_hot,
       -5.3 % at ss_cold and +3.1 % at ff_hot, and more mismatch samples at ss_cold reached
       0.924 mA. The NMOS sinks were not cascoded, so their drains followed VBP (0.33 V at ss_cold,
       0.92 V at ff_hot) while the reference diode sat near 0.70 and 0.5 V.
     - serious
     - Each NMOS sink and the reference are self-cascode pairs with lvt cascodes, which hold every
       bottom drain near 0.2 V; the PMOS diode is 64 copies of the unit's own devices. The bias
       block bench gives -0.05, -0.10, -0.33 and +0.12 % at tt, ss_hot, ss_cold and ff_hot without
       mismatch. The wake grows from 65 to 156 ns at ss_cold, inside 300 ns.
     - inl bench, rows gain_error (within 2 %) and full_scale (1.020 mA within 5 %, tightened from
       10 %), every corner and five samples. On the extracted array the 20 runs give -0.59 to
       +0.95 % and 0.993 to 1.055 mA (`signoff run signoff/tresdac.toml`). Bias block bench and
       `make crossings`.
   * - L2
     - A clean clone's CI took 19 minutes (117 CPU minutes) before the extracted array, the faults,
       the model, the logic and the flow were added; the inl bench's 20 runs and the four walk runs
       were most of it.
     - serious
     - The walk bench holds each walk state for one clock and reads the normal-mode steps from a
       chain of code pairs, 1.03 us instead of 1.7 us. A cap of 2 or 5 ns on the time step during
       the inl holds saved nothing (299, 280 and 288 s at 0.5, 2 and 5 ns at tt), because the clock
       and data edges, not the cap, set the step; the cap stays at 0.5 ns. The README records each
       bench's CPU time at tt on the extracted array.
     - The CPU table of the README. A whole .ci/run on a fresh clone took 33.3 minutes on eight
       cores (205 CPU minutes), so the 30-minute aim is missed by 3 minutes. The CPU time alone
       needs 26 minutes. The rest is the four walk runs, which signoff starts last because it
       follows the row order of the locked limits file, and the planted fault's four step runs,
       each leaving four cores idle. The extracted array costs about 20 % more than the schematic.
   * - L3
     - The full-scale step at ss_cold overshot by about 30 % for about 1 ns, and the common-source
       node dipped by 180 mV as the switch gate fell. Both were inside their rows.
     - minor
     - Cause named in the design note Switching transient of the full-scale step. The falling gate
       of the switch that turns on pulls charge out of the common-source node, which the unit
       sources refill instead of feeding the output. The slowly rising gate of the switch that turns
       off pushes the same charge back, and it leaves through the switch that is on (0.215 pC each
       way, extracted). The drawn array's cell-line capacitance shrinks the overshoot from +33 % to
       +25 % at ss_cold. No change to the circuit.
     - step bench rows settle, glitch, cs_excursion and cs_rise at every corner on the extracted
       array.
   * - L4
     - The step and zunit decks read the unit's saturation margins through device probes into
       current_array. An extracted netlist renames its devices, so with the layout key every row of
       both benches would have failed at every corner.
     - serious
     - No probe into the array. The zunit deck reads the headroom from terminal behaviour at full
       scale: how far cell 0's line can rise (margin_cascode_v), and how far the array's cascode-gate
       pin can rise (margin_source_v), before the unit loses 1 % of its current. The step bench no
       longer prints margins.
     - zunit bench on the extracted array at every corner, rows margin_source and margin_cascode,
       and signoff/current_array.toml.

Review of the plan for the model, logic and flow
------------------------------------------------

The plan of the step that adds the model, the decoder's own benches and flow, and the datasheet was
read the same way before that work started. Each case below was taken into the work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Five mismatch samples stand behind the transistor INL, so the yield against the 1 LSB limit is
       unknown, and a transistor run for every sample would cost hours.
     - serious
     - The model's DC block deck alone runs for 200 fixed seeds at tt and ss_cold, and the model
       turns each sample's cell currents into full-code INL and DNL.
     - `make mismatch`, outside CI, and its table in doc/mismatch.md.
   * - M2
     - A block deck and a whole-macro deck need not share a mismatch draw at one seed, because the
       kit's mismatch follows the order of the netlist, so a sample-by-sample comparison would mislead.
     - minor
     - The yield compares statistics only.
     - doc/mismatch.md states it.
   * - M3
     - A row reads one figure, so the decoder's power from the flow could not join the transistor
       power in the 5 mW row.
     - minor
     - A row of the project's own on the flow's power figure, and a goal whose value is the sum of the
       two row figures, held to 5 mW.
     - rows power and decoder_power, goal macro_power_mw.
   * - M4
     - A transistor run of the segment codes at every corner of the model bench would cost about
       five CPU minutes a corner for a figure that only the tt row reads.
     - minor
     - The model bench runs the whole macro at tt only, where model_agreement reads it, and says so
       at other corners.
     - model bench at ss_hot (sfdr row) prints the model's figures alone.

Review of the built specification
---------------------------------

With every row met and both configurations signed off, the landed macro was read again: the layout
picture, the step, glitch, wake and spectrum plots, the bias and driver netlists, the decoder's RTL
and the model, with more mismatch samples and one more crossing run outside the project. Every figure
held. The four findings below went into the step that draws the signal path.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - model_agreement cannot fail on the model's own parameters. Without mismatch the model's INL is
       under 1e-6 LSB and the transistor run's 0.002 LSB, so a model that used ideal 4 uA units and
       ignored its block runs would pass 150 times over.
     - serious
     - The agreement is also judged where mismatch makes the INL large: at tt with five samples, the
       model fed with the cell currents of the same draw as the transistor INL it is compared with,
       one DC deck and one instance of the array.
     - row agreement_mismatch (bench agreement, at most 0.1 LSB, five samples at tt). The same bench
       with the model fed ideal units fails it in every sample (design note Real-number model).
   * - W2
     - In cell-walk mode sel changed just after the rising edge at which the drivers sample it,
       because the walk state was registered on the rising edge. The flow held it with 0.105 ns of
       hold slack against a driver hold time that no testbench had measured.
     - minor
     - The walk synchroniser is clocked on the falling edge, like the input latches, so every sel
       change lands in the low phase in both modes.
     - logic bench (it now fails any sel change within 1 ns of a rising edge, 21 failures on the old
       RTL, none now), reset test on RTL and gates, flow slack at both corners, walk row.
   * - W3
     - The wake spent about 105 of its 154 to 161 ns with nothing moving while NG charged from IREF
       alone. Inside 300 ns, but over its 100 ns budget.
     - minor
     - NG and VBP brought up by voltage-bounded charge paths in the bias (design note Bias).
     - rows wake_fast and wake_short (100 ns at every corner), the bias block bench with a 20 ns
       power-down pulse, pd_current at ff_hot, gain_error.
   * - W4
     - The stretch row sfdr reads the model without mismatch, where it equals the 8-bit code floor
       (67.5 dBc), so it shows neither mismatch nor switching.
     - minor
     - `make mismatch` also gives the model's SFDR for each of its 200 samples at tt, ss_cold and
       ss_hot, with the switching parameters of the corner's nominal block runs.
     - doc/mismatch.md, worst SFDR and yield against 50 dBc.

Review of the plan for the drawn macro
--------------------------------------

The plan for drawing the rest of the macro was read by one reviewer who had no part in it, from the
specification, the plan and the landed netlists and notes. Each case was taken into the work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - CI time. Drawing the rest adds about 1,100 devices to every run and several analog
       configurations, and the assembled macro with the routed decoder in every row would take
       290 to 360 CPU minutes.
     - serious
     - Block configurations read short block benches, signoff/tresdac.toml stays on the blocks' own
       extractions with the decoder in XSPICE, the longest runs start first, and the block
       configurations run beside the macro's in `make signoff`.
     - .ci/run on a clean clone, timed in the README with each configuration's share.
   * - P2
     - Planted faults stop reaching the simulated netlist once blocks are drawn. driver_crossing
       patched only the driver's schematic, and select_swap patched two driver lines of dac_core that
       driver_row replaces.
     - serious
     - driver_crossing is planted in switch_driver.sch and layout/driver_row.tcl together and both are
       rebuilt. select_swap crosses sel[3] and sel[4] at driver_row's ports in dac_core.
     - faults check of signoff/tresdac.toml with driver_row drawn.
   * - P3
     - Bringing NG up in 30 ns cannot give a 100 ns wake, because VBP still slews 1.05 to 1.30 V on
       12 to 15 pF with 256 uA.
     - serious
     - NG up within 10 ns and a pull-down on VBP during release, both bounded by voltage.
     - bias block bench printing the NG and VBP times after a long and a 20 ns power-down, rows
       wake_fast and wake_short.
   * - P4
     - An output bus allowance of 0.3 pF breaks the 0.30 ns output pole, whose fitted time constant is
       already 0.26 ns at ss_hot with a 0.1 pF bus estimate.
     - minor
     - Each output bus under 0.15 pF of wiring.
     - switch_row's own row (output time constant at every corner), the model bench's fitted time
       constant and the step bench's settle_ns at ss_hot with switch_row and load extracted.

A reader of the work order found five more cases, all taken into it: the macro decks read the load
currents through device probes into the load, which its extraction renumbers, so the loads are now
read from a bench current stepped into each output for one clock at the end of the inl, wake and walk
records; a pair in its own well is wider than the array's 2.4 um pin pitch, so the fan-out from the
pins is drawn inside switch_row; the model bench's block decks named the leaves and now take the drawn
rows; a row with samples on a command bench reruns the whole command for every sample, so the
agreement under mismatch has a bench of its own; and the array's layout rule removed every drawing, so
each drawing now runs in a build folder of its own.

Review of the drawn signal path and of the plan for every block drawn
---------------------------------------------------------------------

The revision with switch_row, driver_row and load drawn was read again with a clean clone's CI run
timed on a quiet machine (D1 to D3), and the plan for the bias and the latch row was read by one
reviewer who had no part in it, by reading and arithmetic (Q1 to Q4, Q5 belongs to the drawing of the
bias and the latch row). Each case was checked against the landed files before it was taken into the
work.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI took 50.3 minutes and 353 CPU minutes on a quiet 8-core machine, about three hours on the
       2-core machine that CI may get against its 120 minutes. The 20 inl transients, the skew bench
       at a 2 ps step limit over 80 ns, walk and function took most of it.
     - serious
     - INL, full scale, gain error and the cell-walk currents from DC decks of the extracted analog
       path, a skew bench with fine steps only around the edges it reads, the headroom rows in the
       array's own configuration, driver_crossing aimed at the driver row's skew bench, the sine
       record cut to the 24 samples that reach both ends of the code range, the model's step deck at a
       50 ps step limit. No row lost a corner, a sample or a limit.
     - the clean clone's `.ci/run`, with the CPU time of every bench in the README.
   * - D2
     - driver_row's skew row read 20.69 ps at ss_hot and 20.65 ps at ss_cold against 20 ps, because
       the binary drivers drove 1 to 8 um of switch gate against 16 um for a unary driver.
     - minor
     - Dummy gate beside each binary pair in switch_row, in the schematic and the drawing (the skew
       row's third recorded attempt). Dummies of the switch's own device on the pair's common-source
       node met the skew but put their gate charge on the cell line, which the binary switch shows to
       OUTP, so the output pole missed 0.30 ns at ff_hot (0.306 ns) and the glitch at ss_hot rose to
       8.95 pV s. The dummies kept are nfet_01v8 fingers on VSSA, which load neither a cell line nor
       an output bus (switch row layout note, Pole attempts).
     - driver_row's clock_skew row at the four corners, switch_row's output_pole row, step's glitch.
   * - D3
     - Each output overshot its settled mid-code value after a wake, 66 % at ff_hot, because the NG
       lift followed the supply.
     - minor
     - A lift level that tracks the reference over the corners (design note Bias).
     - a row of the project's own on the peak of either output after each release, at most 110 % at
       every corner, with wake_fast and wake_short.
   * - Q1
     - Rewriting benches/inl.sp as a DC deck would have broken the model bench, whose own transistor
       run it was, and would have lost select_swap, whose crossed lines sit in dac_core.
     - serious
     - The DC deck is a new file under the bench name inl with the switch gates driven by kit
       inverters on VDDD. The transient of the segment codes moved to benches/model/segments.sp as the
       model bench's own run.
     - model_agreement and the select_swap fault; inl, full_scale and gain_error on the DC deck.
   * - Q2
     - The named levers alone did not reach 150 CPU minutes, and the per-bench figures were wall
       times on a loaded machine.
     - serious
     - The cell-walk currents from a DC deck at every corner, with one transient of cell-walk mode at
       tt under a row of its own; zunit's headroom rows computed once; faults on their shortest bench;
       CPU time per process.
     - the clean clone's `.ci/run` and its CPU table in the README.
   * - Q3
     - The skew deck instantiated the switch_pair leaf 19 times, so dummies in switch_row would never
       have reached the skew row, and dummies on OUTP or OUTN would have cost the output pole.
     - serious
     - The skew deck instantiates switch_row, and no dummy touches OUTP or OUTN (see D2 for where
       they were tied in the end).
     - driver_row's clock_skew row, switch_row's output_pole row, step's glitch.
   * - Q4
     - An overshoot figure taken as the rise above the settled value is negative where the outputs
       approach from below, and signoff fails a figure that meets a lone maximum by being negative.
     - serious
     - The figure is the peak in percent of the settled value, 100 % when approached from below, read
       in each release's window up to the next power-down edge and before the probe step.
     - the overshoot row at every corner.
   * - Q5
     - Drawing the bias and the latch row breaks three things. The bias testbench read device probes
       (@m) into xbias, which the extraction renumbers, so every figure of the run would be void. The
       model bench's step deck instantiated clock_gate and eight input_latch cells, which are no longer
       listed leaves once latch_row is, so the deck would lose them or hide the drawn row. Set-up at the
       row's pins is negative where CLK passes the clock gate and D does not, so a row with a lone
       maximum of 1 ns fails on a figure that meets it.
     - serious
     - The bias testbench reads nets and terminal behaviour only (a second bias with VBP ramped down
       gives the headroom); the model decks and every cell list name latch_row; the set-up and hold rows
       are bounded from -2 to 1 ns; the latch row's testbench loads clk_int with the driver row's clock
       pins, its drawn spine's wiring and the decoder's clock pins.
     - signoff/bias.toml (bias_gain_error, bias_headroom_vbp), signoff/latch_row.toml (setup, hold) and
       the model bench of signoff/tresdac.toml, all on the drawn blocks.
