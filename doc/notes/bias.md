# Bias

The bias turns the 64 uA reference at IREF into VBP, the gate line of all 255 unit sources (and the
one dummy ring) of the current array. It is a cascoded NMOS mirror of gain 4 into a PMOS diode of 64
unit sources, so the diode carries 256 uA, 4 uA a unit, and the array copies it at 255/64.

## Circuit

- Reference stack: IREF enters through Mref_off (open in power-down) into NG, the drain of an lvt
  cascode Mref_cas over the bottom device Mref. Both gates sit on NG: a self-cascode pair.
- Four sink stacks, each the same pair (Msink_casK over MsinkK, gates on NG), drain VBP. The sinks'
  bottom drains (sink1_mid to sink4_mid) sit within 10 mV of the reference's bottom drain
  (ref_mid), so the mirror no longer sees VBP: that was the whole fault of the first cut.
- The lvt cascode has a threshold about 0.1 V below the bottom device and a W/L of 1530, so it holds
  each bottom drain at 0.17 to 0.25 V with the bottom device just in saturation.
- The PMOS diode is 64 copies of the unit's own source and cascode (W 4 L 1.4 and W 8 L 0.5, mult
  64), not one device of 64 fingers. The kit scales its corner threshold shift with a device's total
  width, so a single 256 um device missed the array's 4 um units by 0.6 % at ss_cold.
- Power-down opens the IREF path, pulls NG to VSSA and VBP to VDDA.

## Figures

Block bench benches/blocks/bias.sp (configuration benches/blocks/bias.toml): bias, array, switch
pairs and loads, every cell on into OUTP, 1 pF on VBP for its wiring. Schematic, no mismatch, run with
`signoff sim benches/blocks/bias.toml bias --corner CORNER --out build/signoff/bias_CORNER` on this
revision.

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
| power-down current, bias and array (uA) | 0.34 | 0.39 | 0.29 | 0.55 |
| VBP within 1 mV after PD release (ns) | 153 | 161 | 153 | 157 |
| full scale within 8 uA after release (ns) | 155 | 162 | 156 | 158 |

Before the repair the same zunit deck gave a gain error of -0.51 % at tt, -1.19 % at ss_hot,
-5.26 % at ss_cold and +3.13 % at ff_hot. With the repair, the zunit deck on the extracted array at
ss_cold gives -0.02 % (`signoff sim signoff/tresdac.toml zunit --corner ss_cold`), and source and
cascode margins of 0.121 and 0.591 V.

## Wake

The repair costs wake time. The self-cascode gates (five bottoms of 160 um^2 and five cascodes of
188 um^2) put about 5 pF on NG, and after release only IREF charges it: NG ramps for about 60 ns
before the sinks conduct, and VBP then slews from VDDA to its final value in about 90 ns. The
macro's wake bench at ss_cold reads 156 ns against the specification's 300 ns, where the first cut
read 65 ns. The bottom devices are no larger than the gain's mismatch needs (W/L 25.6 for a 0.12 V
saturation voltage and about 0.45 % sigma of the gain) for this reason.
