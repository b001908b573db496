# Switching transient of the full-scale step

At the full-scale step the output rises past its settled value for about 1 ns and then settles
exponentially. At ss_cold OUTP peaks 25 % above its settled 0.278 V on the extracted array, and the
common-source node of a unary cell first dips by 139 mV and then rises 36 mV above its settled
value. The figures below come from the step bench at ss_cold on the cascoded bias, read from its
waveforms: the extracted column from the step run at ss_cold of `signoff run signoff/tresdac.toml`,
the schematic column from that of `signoff sim signoff/tresdac.toml step --schematic`, both on this
revision. The first landing's figures, about 30 % and 180 mV, came from the schematic with the
first-cut bias.

| Figure at ss_cold | Schematic, no wiring inside the array | Extracted array |
|---|---|---|
| OUTP peak against settled | 0.369 V against 0.277 V (+33 %) | 0.347 V against 0.278 V (+25 %) |
| Load current, least and greatest | 0.34 and 1.34 mA | 0.56 and 1.26 mA |
| Common-source dip and rise (cell 11) | 225 mV, 45 mV | 139 mV, 36 mV |
| Charge missing from the loads, then returned | 0.252 pC, 0.252 pC | 0.215 pC, 0.215 pC |
| settle_ns, glitch_pvs | 3.81, 4.45 | 3.95, 4.84 |

## Cause

The overshoot is charge on the common-source nodes that is borrowed and then given back. Each
switch gate moves by the full supply, and it couples into its cell's common-source node through
the gate-source capacitance of the lvt switch (a 16-unit switch is 16 fingers of 1 um by 0.35 um).

1. The driver pulls the gate of the switch that turns on to ground in about 0.1 ns. The
   common-source node follows it down, and the unit sources spend their current recharging the
   node instead of feeding the output, so the load current falls to about half of full scale.
2. The gate of the switch that turns off rises slowly (0.6 to 0.8 ns at ss_cold), which is what
   keeps the crossing near ground. It pushes the same charge back into the node, lifting it above
   its settled value, and that charge leaves through the switch that is now on. The load current
   overshoots by as much charge as it lost in the first step.

The loads see the missing and the returned charge in turn, and the two are equal to within the
reading (0.215 pC each on the extracted array). The settled value and the glitch area are not
affected, and the output stays inside 0.5 LSB of its final value 3.95 ns after the clock edge.

The drawn array lowers both swings, because its cell lines add about 110 fF to each unary
common-source node (extracted), so the same gate charge moves the node less. The overshoot falls
from 33 % to 25 % and the dip from 225 mV to 139 mV. A slower falling gate would shrink both
swings further but would raise the crossing, which is the driver's main figure, so the driver is
left as it is.
