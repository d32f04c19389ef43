# Comparator design notes

The thresholds are a ladder of two res_high_po resistors (w=0.69, l=294) around vref, carrying 0.5 uA that is mirrored from iref. iref is vref/R from the bias block, so each threshold is vref times a resistor ratio. The ladder source and sink are matched mirrors, so vref carries only their mismatch (tens of nA into 1 kOhm). The values assume that the bias block makes iref_cmp from res_high_po of width 0.69 sized for 1.0 uA at typical (900 kOhm). A different width or value of that resistor scales the thresholds and must be matched in the ladder length.

Three identical two-stage comparators (nfet_01v8_lvt pair, pfet_01v8_lvt mirror, common-source second stage) compare in against the upper threshold, the lower threshold and vref. The one against vref serves the calibration search only, so its tail is switched off and its output parked low while cal is low. A NOR latch for each state holds crest and trough. Each set input waits for the other state's reset, so the two states are never high together.

## Failures met

| version | what failed | cause | fix |
|---|---|---|---|
| unit mirror W=1 against a W=2 diode | ladder 61 mV at tt, 55 mV at ss_cold against 70 mV | narrow-width threshold shift of the W=1 mirror devices, which changes with corner | diodes built from two W=1 units, so every mirror device has the same width |
| input pair W=10 L=2, load W=2 L=4 | cmp offset sigma 2.13 mV over 20 samples at tt, against 2 mV | pair area too small | pair W=20 L=2, loads L=8 |
| search comparator always on | 88 uA active current at ff_hot in the 38 dB range against 44 uA in the 28 dB range (supply bench with probes) | the search leaves out at the search comparator's own trip point, so its output sat near mid-rail after calibration and the kit buffers behind it conducted from rail to rail | the stage's tail is switched off and its output parked low while cal is low (42 uA at ff_hot in both ranges after the fix, signoff sim supply at ff_hot, schematic core) |

