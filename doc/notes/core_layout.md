# Core layout

The core (preamp and idac) is drawn by layout/core.py, which paints every device and wire through Magic and writes build/layout/core.gds and build/layout/core.mag (`make layout`). The script reads the devices, their sizes and their nets from the cell files (circuits/core.spice, circuits/preamp.spice, circuits/idac.spice), so a size changed in a schematic is drawn at the next build. Placement, dummies and wiring are the script's own, and it stops if a schematic device is left unplaced or placed twice. The layout is always built from the script and never committed.

![core layout](../plots/core_layout.png)

The picture is generated from build/layout/core.gds by doc/plots/plot_layout.py (`klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/core.gds -rd png=doc/plots/core_layout.png`) and committed with its generator.

## Floorplan

The core is 143.4 by 159.3 um (22,841 um² as signoff measures it). The amplifier's three arrays are stacked from the bottom with their strap column at the right edge. The DAC's two arrays stand side by side above them, with the DAC's own strap column between them. Each array has its own guard ring.

| array | ring | size (um) | rows, bottom to top | dummies |
|---|---|---|---|---|
| feedback | p-tap | 128.4 by 34.9 | one row of 85 res_high_po segments: 79 of Rf and Rg, then xnull; the Miller capacitor to its right inside the same ring | 2 at the left end, 2 between the string and xnull, 1 at the right end |
| amplifier_p | n-tap in one nwell | 128.4 by 18.2 | the load mirror, followed by the sleep inverter's PMOS, both parking PMOS and the gain switch's PMOS; the output stage | one at each end of the load and drive rows |
| amplifier_n | p-tap | 128.4 by 27.9 | the tail, sink and bias row, followed by the sleep inverter's NMOS, ibias parking and the gain switch's NMOS; two rows of the input pair | one at each end of the three matched rows |
| dac_n | p-tap | 47.8 by 70.5, top left | the 17 NMOS switches and inverters; two rows of 31 places for the NMOS units, reference diodes and sinks and the half source | one at each row end, and one in the array as the partner of the single mag0 unit |
| dac_p | n-tap in one nwell | 33.3 by 69.3, top, right of the DAC straps | two rows of 19 places for the PMOS units, reference diode and half source; the 17 PMOS switches and inverters | one at each row end, and one partner of the mag0 unit |

The small switches in the load and tail rows stand beyond those rows' end dummies, so the matched part of each row and its dummies are as before. The amplifier's width is set by the input pair's rows (six 20 um fingers, 125.4 um). The feedback row is 99.45 um long, which leaves room in its array for the Miller capacitor, and the two DAC arrays with their strap column take 115.6 um of the amplifier's 128.4.

Every transistor stands with its current running upwards: source contact below the gate, drain contact above, gate contact on the left of the diffusion. Each row has m2 tracks below and above it. An m1 stub runs from each terminal to the track of its net (sources down, drains and gates up, the two ends of a resistor down and up) and lands on it with a via1. A net that lives in one track region only shares tracks with others by left edge. A net that leaves the region takes its own track to its strap, where an m3 strap joins all its tracks with via2. The amplifier's and dac_n's tracks run right to their straps, and dac_p's run left to the DAC's strap column. Tracks are 0.3 um wide on a 0.6 um pitch, and straps 0.4 um wide on a 0.8 um pitch.

Four nets have a strap in each column: sleep, vss, fb and vdd. Each pair of straps is joined by an m4 wire across dac_p, 1 um wide with a via3 at each end, at 2.0 to 6.8 um above the DAC arrays' lower edge. A track of dac_n and one of dac_p at the same height would short where both reach into the DAC strap column, so the script stops if the strap order lets two such tracks overlap.

The Miller capacitor (24 by 24 um MIM) stands to the right of the feedback row, level with the resistor bodies, where the row's leaving tracks pass below and above it and no wire lies under it. Its top plate (stage1) is the m4 over the capacitor, and its bottom plate (zero) is reached through a via3 column on the m3 plate. Both run to their straps on m4.

Every port is an m3 strap that ends at the top edge, labelled there in the top cell. fb is labelled on its amplifier strap as well, because the benches probe it.

| ports at the top edge, left to right | x (um) |
|---|---|
| iref | 57.2 |
| sign, mag4, mag3, mag2, mag1, mag0, half | 59.6 to 64.4, one every 0.8 |
| gain_sel, gain_sel_b, sleep | 130.6 to 132.2, one every 0.8 |
| ibias, vref, inp, vss | 133.8 to 136.2, one every 0.8 |
| vdd | 139.4 |
| out | 141.8 |

The amplifier's straps keep each analog net between quiet ones: gain_sel, gain_sel_b, sleep, the amplifier's sleep_b, then ibias, vref, inp, vss, fb, tail, mirror, vdd, stage1, zero, out, tap. Inside a row the leaving tracks follow the same order outwards from the devices, so in the input rows inp lies next to the row and vss separates it from fb, and stage1 is the farthest. The input pair's rows are the top rows of the amplifier, and no out track lies above them, so the inp strap crosses no out track on its way to the top edge.

The DAC's strap column holds, from left to right, the nets of dac_n alone, then iref, fb and vss, the control inputs and their inversions, pbias, vdd, and the nets of dac_p alone. fb thus lies between two quiet nets in both columns.

## Matching

The input pair is two rows of six 20/2 fingers, dBAABd below and dABBAd above (A on inp, B on fb, d a dummy), which puts the centroids of both sides at the centre of the array in x and y. The tail (10 units), the sink (12) and the bias diode are one row mirrored about the diode, with the tail and sink units interleaved on each side and a dummy at each end.

The load mirror is one row dMLLMd (M the diode side on mirror, L the stage1 side) with the output stage's four 18/2 fingers in the row directly above it, dDDDDd. Both rows have the same length, orientation and current direction, so the mirror and the output stage see the same gradient across the height of one row.

Each DAC polarity is two rows of unit sources in which every unit is paired with one placed point-symmetric about the centre of the array. The pairs of each group (the 16, 8, 4 and 2 units of mag4 to mag1, the reference diodes, the four reference sinks of the NMOS side, the two series units of the half source) are spread evenly along the lower row, and the single mag0 unit sits in the middle with a dummy as its partner. Every group except mag0 therefore has its centroid at the array centre. All units of one polarity share the gate net (iref or pbias) and are drawn identically. The bank maps, with 4 to 0 the magnitude bits, r the reference diodes, s the reference sinks and h the half source:

| array | lower row | upper row |
|---|---|---|
| NMOS | d r43r4r2s4r3r41rh04r3r42sr4r34r d | d r43r4rs24r3r4dhr14r3r4s2r4r34r d |
| PMOS | d 4342r4341h04342r434 d | d 434r2434dh1434r2434 d |

Rg is the middle segment of the feedback row. The 24 segments of the lower part of Rf are spread evenly over each half of the string and mirrored about Rg, so the upper part, the lower part and Rg share one centroid. The chain enters at the right (out), runs leftwards through the upper segments and back through the lower ones, so every other segment is turned over and each chain node joins two ends on the same side of the row. The nulling resistor xnull has its own place beyond the string, between dummies.

Every dummy has its gate, drain and source on its own rail (vss for NMOS and resistors, vdd for PMOS), so LVS drops it as shorted.

## Guard rings and taps

Each array has a ring of tap diffusion, 0.5 um wide, with li and m1 over its contacts, tied to its rail by one via1 where a rail track crosses the side that faces the array's straps (the left side for dac_p, the right side for the others). Magic's latch-up rules (LU.2, LU.3) ask for a tap within 15 um of every diffusion, which the rings alone cannot give to rows of up to 125 um. A tap stripe of diffusion and li therefore runs across the array between every two rows and joins the ring at both sides. The stubs cross it on m1.

## Results

All from `signoff run signoff/core.toml -j 2` (whole, extracted core, corners tt, ss_cold and ff_hot) on the compacted layout, which ended in SIGNOFF PASS, except where noted.

| check | result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS against core with preamp and idac from their own cell files | 257 devices and 17 ports match, dummies dropped as shorted |
| extraction, C only | 2,255 fF of wiring (4,359 fF before compaction) |
| area | 22,841 um² (39,973 um² before compaction) |
| planted fault (dummy in pair) | caught by lvs |

core_dac_span, the DAC span referred to the preamplifier input, the smaller of the two signs (extracted core, limit at least 12 mV):

| corner | gain_sel = 0 (28 dB) | gain_sel = 1 (38 dB) |
|---|---|---|
| tt | 13.36 mV | 13.79 mV |
| ss_cold | 13.39 mV | 13.81 mV |
| ff_hot | 13.16 mV | 13.58 mV |

The bench takes iref and ibias from the bias block's schematic. The spans equal the schematic's and those of the layout before compaction to the last digit shown, since the bench is a set of operating points and the drawn resistors extract at the schematic's l = 20.1.

Extracted wiring capacitance of the main analog nets, from the pex netlist of the same run (build/signoff/core/netlists/core.spice, each net's total with coupling included). The figures before compaction come from the same command on the layout as it was before.

| net | total before (fF) | total now (fF) | largest parts now (fF) |
|---|---|---|---|
| inp | 88.0 | 62.1 | vss 36.9, vref 8.0, stage1 7.6, tail 5.7 |
| fb | 161.0 | 123.4 | vss 59.0, mirror 23.2, vdd 11.4, tail 6.7, out 3.8, iref 3.6, idac nbank 3.1 |
| out | 170.3 | 98.9 | vss 22.2, stage1 20.7, vdd 20.0, tail 16.6, tap 8.7 |
| stage1 | 236.2 | 168.9 | zero 50.9 (in parallel with the Miller capacitor), vdd 42.6, out 20.7, vss 20.1, mirror 17.2 |
| zero | 130.9 | 73.5 | stage1 50.9, vss 21.6 |

| coupling | before (fF) | now (fF) |
|---|---|---|
| inp to out | 0.094 | 0.004 |
| inp to stage1 | 7.83 | 7.60 |
| fb to out | 6.09 | 3.80 |
| fb to the DAC's and the gain switch's control nets (sign, mag4 to mag0, half, sleep, gain_sel and their inversions) | 1.34 | 3.77 |

The control nets to fb grew because fb's tracks in the DAC arrays and its m4 wire cross the DAC's strap column. They are static while a card is read. During calibration fb is held by the feedback network, whose 10 kOhm Rg settles a coupled edge within tens of nanoseconds, against 16 us for each decision of the search. That settling was not simulated apart from the calibration inside decode_short below.

Channel benches on the compacted core (`signoff sim`, core and bias block extracted, comparator and tracker from their schematics):

| command | figures |
|---|---|
| `signoff sim signoff/channel.toml idac_span --corner tt --samples 10 -j 2 --out build/span10` | dac_span_mismatch 12.48 mV at worst (28 dB, sample 4) against at least 12 mV, 12.48 to 14.41 mV over the 20 values; dac_monotonic_mismatch 0.23 LSB at worst (sample 7) |
| the same on the layout before compaction (`--out build/span10_before`) | 12.36 mV at worst (28 dB, sample 9); 0.41 LSB at worst (sample 7) |
| `signoff sim signoff/channel.toml noise --corner tt -j 2 --out build/noise` | preamp_peaking 0 dB in both ranges (at most 2.3 dB); noise_38db 11.56 uVrms; closed-loop bandwidth 197.9 kHz (38 dB) and 626.5 kHz (28 dB) |
| `signoff sim signoff/channel.toml decode_short --corner tt --at gain_sel=1 --at head_mvpp=12 --at bitrate=20000 -j 1 --out build/dec` | 0 bit errors with either polarity, 11 marks of 11 extrema, interval error 0.25% and 0.26% |

The nominal spans of the two layouts are equal, so the difference between their mismatch samples lies in the draws. The two extractions list the devices in a different order, and it was not checked how the draws follow that order, so the samples of the two layouts are not instance for instance the same parts.

Preamplifier phase margin. The preamp_loop bench opens the loop inside the preamplifier, between the output stage and what it drives, so it runs on the schematic only (`signoff sim signoff/channel.toml preamp_loop --at gain_sel=0,1`). For an estimate on the drawn core, a scratch copy of that deck, kept outside the project, took the extracted netlist with the drains of the output stage and sink and the nulling resistor moved from out to a separate drive node, and broke the loop there with the bench's own probes. The estimate below was made on the layout before compaction, and before the DAC units went from l = 8 to l = 16, and was not run again. The compacted layout has 67 fF less on stage1 and 71 fF less on out. The channel's preamp_peaking row, which runs on the extracted core, is met at 0 dB on the compacted layout.

| corner | gain_sel | schematic (deg) | extracted core, scratch deck (deg) | GBW, extracted (MHz) |
|---|---|---|---|---|
| tt | 0 | 86.1 | 87.0 | 13.1 |
| tt | 1 | 88.6 | 90.1 | 13.4 |
| ss_cold | 0 | 87.1 | 88.0 | 9.2 |
| ss_cold | 1 | 89.1 | 90.5 | 9.4 |
| ff_hot | 0 | 84.9 | 85.8 | 18.2 |
| ff_hot | 1 | 88.3 | 90.0 | 18.3 |

On that extracted core the margin was 1 to 2 degrees higher and the gain-bandwidth 5 to 7% lower than on the schematic, which fits the added wiring capacitance on stage1.

## Area

The architecture ("Every analog block drawn") aims at 20,000 um² for the core, and the compacted core is 14% above it. The width is set by the input pair's rows (125.4 um) and the amplifier's 16 straps, and the height by the three amplifier arrays (88.5 um with their gaps) under the DAC arrays (70.5 um, of which about 29 um are m2 tracks). The moves below were estimated from the sizes of the arrays and not drawn.

| move | estimate | why not taken |
|---|---|---|
| input pair in four rows (dABd, dBAd, dBAd, dABd), output stage in two | about 24,000 um² | the DAC arrays with their strap column then set the width, and the Miller capacitor no longer fits beside the feedback row |
| one strap column through the middle of every array | about 21,000 um² | straps of other nets would run over the input pair, the load mirror, the output stage and Rg in the middle of the feedback row |
| feedback string folded into three rows | no gain | the folded array (about 38 by 90 um) has no place beside the others |
| tracks on a tighter pitch | a few um of height an array | neighbouring tracks, among them inp's and fb's, would couple more, and the shared primitives would draw the bias block differently |

## Design failures met

**Ring corners (li.5).** The first build had 32 Magic errors at the ring corners, where the li of the tap contacts met the corner of the contact with no overlap beyond it. The ring now has an li band 0.33 um wide under its contacts.

**Gate contact near p-diffusion (licon.9 with psdm.5a).** A poly contact 0.21 um from the diffusion meets the rule on NMOS but not on PMOS, where the p implant around the diffusion must clear the poly contact's nitride cut (112 errors). The gate contact moved to 0.26 um from the diffusion, and the gap between devices in a row grew from 0.85 to 0.9 um to keep the poly spacing to the neighbour's end cap.

**Taps too far (LU.2, LU.3).** With taps only in the rings, Magic marked 75 places of N-diffusion and 40 of P-diffusion in the wide rows more than 15 um from a tap. The tap stripes between rows fixed them all.

**Coupling into inp.** The first extraction, with the straps in port order, put inp next to out for the whole height of the straps (13.6 fF), a positive feedback path around the non-inverting amplifier, and inp next to stage1 in the input rows' tracks (21.5 fF). The straps and the leaving tracks now follow the order above, which leaves 0.09 fF from inp to out and 7.8 fF from inp to stage1.

**Tracks of both DAC arrays in one strap column.** With pbias's strap left of the control straps, the script's overlap check stopped the first build of the compacted layout: pbias's track in dac_p's lower unit row, running left to its strap, met the tracks of mag3_b and mag4_b from dac_n's switch row at the same height. pbias's strap now stands right of the control straps, where no dac_n track reaches.

**fb beside sign.** The first compacted extraction had fb's DAC strap between pbias and sign, and 4.75 fF from fb to sign. fb's strap now stands between iref and vss, which leaves 1.18 fF to sign.

KLayout's deck and LVS passed at their first run, before and after compaction, and the extraction at every corner raised no error.

## Not checked

- Antenna and density rules are not run by signoff for this cell (density is judged only on cells marked as finished tiles), and were not checked otherwise. Inside the core the input gates hang on m2 tracks and an m3 strap of about 85 um with no diode.
- `signoff run signoff/core.toml` simulates no mismatch, and the layout's gradients are not simulated anywhere: the mismatch samples draw each device alone.
- Mismatch samples of the channel configuration, whose benches take the extracted core, were not compared with the same samples on the schematic core.
- The preamplifier's phase margin was not estimated again on the compacted layout (see Results).
- The m4 wires that join the two straps of sleep, vss, fb and vdd carry no resistance in the extraction, which is capacitance only.
