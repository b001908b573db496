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
     - step bench: source and cascode margins at full scale held at 50 mV or more by rows of the
       project's configuration at every corner. The zunit bench prints VBP, the source drain node, the common-source node and the
       three margins.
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
     - model bench and the select_swap fault, both not built yet (listed as pending).
   * - R4
     - Kind models has no DRC, LVS or extraction, so the drawn array and the layout fault had nothing to
       run in.
     - serious
     - The drawn current_array gets its own analog configuration with a locked limits file.
     - not built yet (listed as pending).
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
       within 10 % by the row full_scale. The first cut read 2.5 uA a unit at ss_cold until the reference switch
       and the bench mirror were widened.
     - inl bench, row full_scale (every corner, five samples).
   * - S2
     - The power-down row left out the decoder, which stays powered but draws no current in ngspice.
     - serious
     - The pd bench adds the synthesised decoder as kit gates on VDDD with static inputs, so its
       leakage is in pd.idd_ua.
     - pd bench.
