# Offset DAC design notes

The DAC has 31 PMOS (pfet_01v8, 0.5/16) and 31 NMOS (nfet_01v8, 0.5/16) unit sources, one transistor instance each, grouped 1, 2, 4, 8 and 16 for mag0 to mag4. The iref diode is 22 NMOS units, so one unit carries iref/22 (45.5 nA at 1 uA). Four NMOS units sink 182 nA from a diode of four PMOS units, which biases the PMOS bank. The half-unit sources are two units in series, one of each polarity, enabled by half and opposite to sign.

Each bit has a series switch from its units to a bank node, and each bank has a sign switch to fb. Series switches were chosen over steering to a dump node because only the selected units then draw current (1.4 uA at full scale against 2.8 uA for two steered banks, which would exceed the 2 uA budget) and no dump node has to be held at the voltage of fb. The cost is that an unselected unit's drain collapses to its rail and must recharge when it is selected, which the 16 us decision time of the search covers.

## Figures

Schematic, signoff sim of idac_span with a vref/R stand-in for iref (a transistor OTA forcing vref across 900 kOhm of res_high_po).

| corner | gain_sel | span (mV) | step (mV) | DNL (LSB) | half unit (LSB) | closed-loop gain |
|---|---|---|---|---|---|---|
| tt | 1 | 12.99 | 0.420 | 0.011 | 0.49 | 77.7 |
| tt | 0 | 12.59 | 0.407 | 0.011 | 0.49 | 24.9 |
| ss_cold | 1 | 12.77 | 0.416 | 0.026 | 0.49 | 77.5 |
| ss_cold | 0 | 12.38 | 0.403 | 0.026 | 0.49 | 25.1 |
| ff_hot | 1 | 13.02 | 0.420 | 0.007 | 0.49 | 77.7 |
| ff_hot | 0 | 12.62 | 0.407 | 0.007 | 0.49 | 24.9 |

The core's supply current rises by 1.2 uA at full-scale source and by 0.1 uA at full-scale sink (tt). The DAC's own draw from vdd is the 167 nA of the PMOS reference plus the selected units. The 1 uA of iref is sourced by the bias block.

## Failures met

**Low-threshold switches.** The first switches were nfet_01v8_lvt and pfet_01v8_lvt. At code zero they leaked about 5 nA into fb at tt, 4 mV at out in the 38 dB range. They were replaced by regular-threshold devices, which still have headroom at ss_cold because each switch's source follows its unit.

**Short switches at ff_hot.** With L = 0.15 every unselected bit switch leaked about 0.1 LSB into the bank at ff_hot, so each bit fell short by that much when selected and the DNL was 0.34 LSB. With L = 1 it is 0.007 LSB.

**Full scale beyond the output swing.** The first idac_span deck read the output shift at each code with the input at vref. In the 38 dB range full scale moves out by about 1 V, beyond its swing, and the upper codes read as a DNL of 0.86 LSB. The deck now meets each code with a head emf of the opposite sign (0.4 mV a step) and takes the shift at the input.

## Not run yet

Mismatch (the unit sigma estimate is about 0.2 LSB on the 16-unit bit), sleep parking and the settling of a code change have not been simulated.
