# Comparator design notes

The thresholds are a ladder around vref of two res_high_po strings (w=0.69, twelve segments of l=22.19 a side), carrying 0.5 uA that is mirrored from iref. iref is vref/R from the bias block, so each threshold is vref times a resistor ratio. The ladder source and sink are matched mirrors, so vref carries only their mismatch (tens of nA into 1 kOhm). The values assume that the bias block makes iref_cmp from res_high_po of width 0.69 sized for 1.0 uA at typical (about 890 kOhm). A different width or value of that resistor scales the thresholds and must be matched in the segment length.

Three identical two-stage comparators compare in against the upper tap, the lower tap and vref. The one against vref serves the calibration search only, so its tail is switched off and its output parked low while cal is low. The outputs of the two arming stages pass through kit buffers into a NOR latch for each state. Each set input waits for the other state's reset, so the two states are never high together.

## Stage

| device | size | reason |
|---|---|---|
| input pair | nfet_01v8_lvt, four 5/2 fingers a side | common mode down to 0.83 V at ss_cold, weak inversion |
| tail | two 1/2 ibias units, 1 uA | the pair's gm sets the delay at the bench's ramp |
| load mirror | pfet_01v8_lvt, two 2/16 fingers a side | strong inversion, so the load adds little to the pair's offset |
| second stage | pfet_01v8_lvt 0.5/2 against one 1/2 ibias unit (0.5 uA) | the mirror's W/L at the same current, so o1 trips at d1 |

The stage's first output o1 rests at vdd while in is on the far side of its threshold, and it must slew down by about 0.7 V before the second stage trips. At the comparator bench's 5 mV/us ramp that slew, and not a static offset, made the 6 to 7 mV by which the earlier thresholds exceeded the ladder taps (see the failures below). The second-stage gate was therefore made small and the tail current doubled. The capacitance on o1 and on the stage output still sets most of what remains, so both nets are kept short in the layout.

The arming thresholds are the tap voltages plus the stage's response at the ramp. On the extracted comparator at tt the stages add 3.2 to 3.6 mV, and the taps are sized near 66.5 mV (sizing/comparator.py) so that both thresholds sit at 70 mV there. On the schematic the stages add about 1 mV, so schematic runs read about 2.5 mV lower.

## Ladder

The iref diode is two nfet_01v8 2/16 units. One unit sinks the lower ladder end (xnlow), and one feeds the source diode (xnpd), a pair of pfet_01v8_lvt 2/16 fingers whose copy (xphigh) sources the upper end. The long channels put all mirror devices deep in strong inversion, which cut the spread of the taps from 2.7 to 1.3 mV (20 samples at tt, schematic). Most of what remains in the bench is the iref of the bias stand-in, which both taps share.

## Layout

layout/comparator.py draws the comparator through Magic into build/layout/comparator.gds (`make layout`), reading the devices, sizes and nets from circuits/comparator.spice. It uses the shared primitives of layout/primitives.py and places the arrays in two columns on either side of the strap columns.

![comparator layout](../plots/comparator_layout.png)

The picture is generated from build/layout/comparator.gds by doc/plots/plot_layout.py (`klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/comparator.gds -rd png=doc/plots/comparator_layout.png`) and committed with its generator.

| column | arrays, bottom to top |
|---|---|
| left (tracks run right) | ladder (p-ring) with its two MIM capacitors beside it, crest pair (p-ring), crest mirror (n-ring), crest logic (kit row: buffer, inverter and or2 on hi) |
| right (tracks run left) | references (p-ring), trough and search pairs (p-ring), trough and search mirrors (n-ring), logic (kit row) |

Each column has its own m3 straps, so that no m2 track of one column reaches into the other's. A net used in both columns has a strap on each side, joined by an m4 jumper above the ladder. Every port is a strap that ends at the top edge and is labelled there. vhigh and vlow are also labelled, because the bench probes them.

Matching:

- Each stage's pair is two rows of six places, dBAABd below and dABBAd above (A the inp fingers, B the inn fingers), so both sides share one centroid in x and y.
- Each load mirror is one row dABBAd (A the diode fingers, B the output fingers), next to its second stage and parking devices. The crest stage's pair and mirror sit in the left column and the other two stages' in the right, each with its high-impedance nodes on the straps nearest it.
- The ladder is one row of 24 segments interleaved ABBA (A upper, B lower), so that both strings share a centroid, with two vss dummies at each end. Every other segment of a string is turned over, so that neighbours in a string meet on one side of the row.
- The ladder sink and source feed sit between the two iref diode units (dABCAd), and the source copy beside its diode (dABBAd). The stage tail units lie on both sides of the two ibias diode units, and each stage's sink sits in its pair rows.
- The MIM capacitors of the ladder taps lie beside the ladder. Their lower plates (metal 3) are on vss.

Every dummy has its gate, drain and source on its own rail, so LVS drops it as shorted.

The primitives gained four things for this block, none of which changes the core: a kit row takes each cell's own pin sides, a kit pin is placed as far as it can towards its side so that two hops in one column never meet, the arrays can start at an offset, and a track can run to a strap on either side. `python3 layout/core.py` still writes an identical build/layout/core.tcl.

## Results

The drawn comparator, from `signoff run signoff/comparator.toml` (extracted comparator, whole run, SIGNOFF PASS):

| check | result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS against circuits/comparator.spice | 181 devices and 12 ports match |
| extraction, C only | 1,371 fF of wiring |
| area | 17,851 um² (139.9 by 127.6 um) |
| planted fault (a short across the third segment of the upper ladder) | caught by lvs (merged upper ladder 244.09 um long against 266.28 um) |

| corner | arm_crest (mV) | arm_trough (mV) |
|---|---|---|
| tt | 69.97 | 69.95 |
| ss_cold | 68.57 | 69.52 |
| ff_hot | 70.37 | 69.53 |

Over 20 fixed-seed mismatch samples at tt, from `signoff sim signoff/channel.toml comparator -j 2` (extracted comparator) and the same with `--schematic`:

| figure | extracted: mean, sigma | extracted: mean -3 and +3 sigma | schematic: mean, sigma | before (schematic): mean, sigma |
|---|---|---|---|---|
| arm_crest | 70.32, 1.97 mV | 64.4 to 76.2 mV | 67.80, 2.17 mV | 77.36, 3.59 mV |
| arm_trough | 70.50, 1.74 mV | 65.3 to 75.7 mV | 67.78, 2.38 mV | 76.84, 3.23 mV |
| ladder_high | 66.53, 1.48 mV | | 66.90, 1.33 mV | 70.54, 2.77 mV |
| ladder_low | 66.58, 1.19 mV | | 66.43, 1.26 mV | 70.10, 2.72 mV |
| cmp_offset_mv | 1.17, 1.35 mV | | 0.34, 1.24 mV | 2.17, 1.14 mV |
| comparator_ua | 3.32 uA | | 3.26 uA | 2.33 uA |

The "before" column is the design at the start of this work (`signoff sim signoff/channel.toml comparator --corner tt`, schematic). At the nominal corners of the extracted run the search comparator trips at 0.87, 0.93 and 0.69 mV and the block draws 3.32, 2.97 and 3.99 uA (tt, ss_cold, ff_hot).

The crossings of benches/crossings.toml, which now also simulate the extracted comparator (`signoff sim benches/crossings.toml comparator -j 2`): arm_crest 67.45 to 71.17 mV and arm_trough 67.93 to 70.68 mV, lowest at ff_cold_low and highest at ff_hot_high_rc (crest) and ss_hot (trough).

Every comparator figure above moved by at most 0.13 mV when the bench's maximum step was quartered (a copy of the bench with `.tran 20n 130u 0 5n`, extracted and schematic, corners, samples and crossings). In every one of those runs both_high stayed under 0.14 V.

The model's own comparator run reads the extracted thresholds as 69.97 and 69.95 mV, and `signoff sim signoff/channel.toml model_bits --corner tt --at gain_sel=1 -j 1` gave 0 bit errors in 100,000 random bits. With the planted ladder fault of signoff/channel.toml applied and the layout drawn again, the same run found the crest threshold at 141.5 mV and 7,710 bit errors.

In the channel with the core and the comparator extracted, `signoff sim signoff/channel.toml decode_short --corner tt --at gain_sel=1 --at head_mvpp=12 --at bitrate=20000 -j 1` gave 0 bit errors and 11 marks for 11 extrema at both polarities, with interval errors of 0.29% of a cell.

## Failures met

| version | what failed | cause | fix |
|---|---|---|---|
| unit mirror W=1 against a W=2 diode | ladder 61 mV at tt, 55 mV at ss_cold against 70 mV | narrow-width threshold shift of the W=1 mirror devices, which changes with corner | diodes built from two W=1 units, so every mirror device has the same width |
| input pair W=10 L=2, load W=2 L=4 | cmp offset sigma 2.13 mV over 20 samples at tt, against 2 mV | pair area too small | pair W=20 L=2, loads L=8 |
| search comparator always on | 88 uA active current at ff_hot in the 38 dB range against 44 uA in the 28 dB range (supply bench with probes) | the search leaves out at the search comparator's own trip point, so its output sat near mid-rail after calibration and the kit buffers behind it conducted from rail to rail | the stage's tail is switched off and its output parked low while cal is low (42 uA at ff_hot in both ranges after the fix, signoff sim supply at ff_hot, schematic core) |
| 0.5 uA tail, second stage pfet 4/8 | thresholds 6 to 7 mV above the taps at every corner (75.9 and 77.1 mV at tt against taps of 69.5 and 70.4 mV, schematic) | not a static offset: a DC sweep put the crest stage's offset at 0.14 mV, and a ramp ten times slower gave 70.7 and 71.5 mV. o1 slews down from vdd across the 32 um² second-stage gate at 0.25 uA a side, and the stage tripped 1.3 us after in crossed the tap | tail of two units (1 uA) and a second-stage gate of 1 um²; the stages then added about 1 mV on the schematic |
| ladder mirrors L=4 | taps with sigma 2.8 mV over 20 samples, against 1.4 to 1.8 mV for the stages | the nfet 1/4 and pfet 2/4 mirrors in moderate inversion | nfet 2/16 units and pfet 2/16 fingers |
| ladder source pfet_01v8 2/16 | upper tap 66.4 mV against 69.3 mV for the lower at ss_cold | the diode took 1.4 V at ss_cold, which left 0.22 V across xnpd | pfet_01v8_lvt for the source diode and its copy |
| first kit row | Magic met1.2 and an LVS short of sleep to clear_b | the C and Y pins of nor3 sit in one column 0.45 um apart; the up hop of the lower one ran over the other's via | pins placed towards their own side, and a column's up pin always above its down pin, 0.46 um apart |
| one strap column | extracted thresholds 73.0 to 74.4 mV against 68.7 to 70.5 mV on the schematic | 74 fF of wiring on o1 and 68 fF on hi, from tracks across the whole width and straps over the whole height | two columns about the straps, each stage's pair and mirror next to its straps (30 to 43 fF on o1, 28 to 39 fF on the stage outputs), then the taps sized for the extracted thresholds |
| two columns sharing one set of straps | 182 Magic met2.2 errors, and LVS found vss shorted to vref | tracks of both columns met between the straps | a strap set for each column, joined on m4 |
| tail of four units (2 uA) | extracted crest 73.2 to 75.0 mV, no better than with 1 uA | the wiring on o1 and on the stage output, not the pair's gm, set the extracted delay | kept at 1 uA |
| stage outputs straight into the latch | both states high at once (both_high 0.58 V at ss_cold on the schematic, 1.48 V in one extracted sample, 1.28 V at ff_cold) | on a slow edge of a stage output ngspice's trapezoidal step flipped a latch into its other state with no input to set it; smaller steps moved the event elsewhere | kit buffers between the stage outputs and the latch, and method=gear in the comparator bench and the model's comparator deck |
| thresholds read on in and vref | crest threshold of one extracted sample 69.4 mV at the bench's step and 70.2 mV at a quarter of it | a stage kicks in and vref by up to 3 mV as it switches, and the reading fell on the kick | the bench and the model's comparator deck read the levels on in_src and vref_src |

## Open points

- Area. The comparator takes 17,851 um² against a budget of 6,000 um². The primitives give every row its own tracks and every leaving net a full strap, and the tracks, straps and rings take much of the area. A first layout in one column took 17,267 um², but with wiring that raised the thresholds by 3 to 4 mV.
- The threshold depends on the wiring of o1 and the stage outputs (about 2.5 mV at tt). A change of the layout moves it and must be checked on the extracted comparator.
- Sleep current. With this comparator extracted, `signoff sim signoff/channel.toml supply --corner ff_hot -j 2` gave 0.126 uA asleep and 59.5 uA active, against 0.093 and 58.1 uA with the earlier comparator schematic. The sleep switches are those of the earlier design, and the extra 0.03 uA was not traced to a device.
- The channel benches other than the comparator bench keep trapezoidal integration. The latch flip was seen only in the comparator bench.
- Not checked: antenna and density rules (signoff runs neither for this cell), mismatch in `signoff run signoff/comparator.toml` (it simulates none), and the interval rows of the channel with the extracted comparator at ss_cold and ff_hot.
