# Offset DAC design notes

The DAC has 31 PMOS (pfet_01v8, 0.5/16) and 31 NMOS (nfet_01v8, 0.5/16) unit sources, one transistor instance each, grouped 1, 2, 4, 8 and 16 for mag0 to mag4. The iref diode is 22 NMOS units, so one unit carries iref/22 (45.5 nA at 1 uA). Four NMOS units sink 182 nA from a diode of four PMOS units, which biases the PMOS bank. The half-unit sources are two units in series, one of each polarity, enabled by half and opposite to sign.

Each bit has a series switch from its units to a bank node, and each bank has a sign switch to fb. Series switches were chosen over steering to a dump node because only the selected units then draw current (1.4 uA at full scale against 2.8 uA for two steered banks, which would exceed the 2 uA budget) and no dump node has to be held at the voltage of fb. The cost is that an unselected unit's drain collapses to its rail and must recharge when it is selected, which the 16 us decision time of the search covers.

## Figures

Extracted core, `signoff run signoff/core.toml` (idac_span with iref and ibias from the bias block's schematic):

| corner | gain_sel | span (mV) | step (mV) | DNL (LSB) | half unit (LSB) | closed-loop gain |
|---|---|---|---|---|---|---|
| tt | 1 | 13.79 | 0.446 | 0.013 | 0.48 | 77.8 |
| tt | 0 | 13.36 | 0.432 | 0.013 | 0.48 | 24.9 |
| ss_cold | 1 | 13.81 | 0.450 | 0.037 | 0.48 | 77.7 |
| ss_cold | 0 | 13.39 | 0.436 | 0.037 | 0.48 | 25.1 |
| ff_hot | 1 | 13.58 | 0.439 | 0.008 | 0.48 | 77.6 |
| ff_hot | 0 | 13.16 | 0.425 | 0.008 | 0.48 | 24.9 |

Over 10 fixed-seed mismatch samples at tt a range, in the sign-off run recorded in the README (extracted core, bias block from its schematic): the span is 12.49 mV at worst (28 dB, sample 9) and 12.49 to 13.98 mV over the 20 values (dac_span_mismatch), the DNL 0.38 LSB at worst (dac_monotonic_mismatch), and over the 40 calibrations of the offset rows the search ends with at least 27 codes of headroom (trim_inside_span).

The DAC's own draw from vdd is the 182 nA of the PMOS reference plus the selected units. The 1 uA of iref is sourced by the bias block.

## Failures met

**Low-threshold switches.** The first switches were nfet_01v8_lvt and pfet_01v8_lvt. At code zero they leaked about 5 nA into fb at tt, 4 mV at out in the 38 dB range. They were replaced by regular-threshold devices, which still have headroom at ss_cold because each switch's source follows its unit.

**Short switches at ff_hot.** With L = 0.15 every unselected bit switch leaked about 0.1 LSB into the bank at ff_hot, so each bit fell short by that much when selected and the DNL was 0.34 LSB. With L = 1 it is 0.007 LSB.

**Span over mismatch.** With 0.5/8 units, a 24-unit iref diode and a stand-in for the bias block in the span bench, 10 mismatch samples gave a span of 11.02 mV at worst in the 28 dB range against 12 mV, and a DNL of 0.49 LSB against 0.5 (whole sign-off run). Source and sink spans moved together, so the larger part was common to both banks: the stand-in's single lvt mirror (about 5% sigma). With the bias block itself in the bench, the worst sample was 11.45 mV and the DNL 0.61 LSB: the bias block's vref/R mirror adds about 2% sigma, and the units' own mismatch (estimated from the kit's constants at about 3% a unit, gm/ID near 17) sets the DNL. The units are now 0.5/16 (estimated at about 1.7% a unit) and the iref diode 22 units, so the step is 0.43 to 0.45 mV and the span 13.2 mV at its lowest corner; the same 10 samples then gave 12.49 mV at worst (sample 9, where both signs fall together by 7%) and a DNL of 0.38 LSB (`signoff sim signoff/channel.toml idac_span --corner tt --samples 10`). Lengthening the bias block's vref/R mirror to l = 8 as well raised sample 9 only to 12.72 mV and lowered the bias loop's phase margin at ff_hot from 70.7 to 56.0 degrees, so the bias block was left as it was.

**Full scale beyond the output swing.** The first idac_span deck read the output shift at each code with the input at vref. In the 38 dB range full scale moves out by about 1 V, beyond its swing, and the upper codes read as a DNL of 0.86 LSB. The deck now meets each code with a head emf of the opposite sign (0.4 mV a step) and takes the shift at the input.

## Not run yet

Sleep parking and the settling of a code change have no bench of their own; the calibration benches run both through the channel.
