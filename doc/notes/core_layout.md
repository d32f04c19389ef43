# Core layout

The core (preamp and idac) is drawn by layout/core.py, which paints every device and wire through Magic and writes build/layout/core.gds and build/layout/core.mag (`make layout`). The script reads the devices, their sizes and their nets from the cell files (circuits/core.spice, circuits/preamp.spice, circuits/idac.spice), so a size changed in a schematic is drawn at the next build. Placement, dummies and wiring are the script's own, and it stops if a schematic device is left unplaced or placed twice. The layout is always built from the script and never committed.

![core layout](../plots/core_layout.png)

The picture is generated from build/layout/core.gds by doc/plots/plot_layout.py (`klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/core.gds -rd png=doc/plots/core_layout.png`) and committed with its generator.

## Floorplan

The core is 171 by 233 um (39,973 um² as signoff measures it). Four arrays are stacked from the bottom, each in its own guard ring, with the strap columns to their right.

| array | ring | rows, bottom to top | dummies |
|---|---|---|---|
| feedback | p-tap | one row of 85 res_high_po segments: 79 of Rf and Rg, then xnull | 2 at the left end, 2 between the string and xnull, 1 at the right end |
| amplifier_n | p-tap | sleep inverter, ibias parking and the gain switch's NMOS; the tail, sink and bias row; two rows of the input pair | one at each end of the three matched rows |
| dac_n | p-tap | the 17 NMOS switches and inverters; two rows of 31 places for the NMOS units, reference diodes and sinks and the half source | one at each row end, and one in the array as the partner of the single mag0 unit |
| pmos | n-tap in one nwell | two rows of 19 places for the PMOS units, reference diodes and half source; the 17 PMOS switches and inverters; sleep, parking and the gain switch's PMOS; the load mirror; the output stage | one at each row end of the unit, load and drive rows, and one partner of the mag0 unit |

Every transistor stands with its current running upwards: source contact below the gate, drain contact above, gate contact on the left of the diffusion. Each row has m2 tracks below and above it. An m1 stub runs from each terminal to the track of its net (sources down, drains and gates up, the two ends of a resistor down and up) and lands on it with a via1. A net that lives in one track region only shares tracks with others by left edge. A net that leaves the region takes its own track to the right, where an m3 strap joins all its tracks with via2. Tracks are 0.3 um wide on a 0.6 um pitch, and straps 0.4 um wide on a 0.8 um pitch.

The Miller capacitor (24 by 24 um MIM) sits to the right of the NMOS unit rows, over their m2 tracks. Its top plate (stage1) is the m4 over the capacitor, and its bottom plate (zero) is reached through a via3 column on the m3 plate. Both run to their straps on m4.

Every port is an m3 strap that ends at the top edge, labelled there in the top cell. fb is labelled on its strap as well, because the benches probe it.

| ports at the top edge, left to right | x (um) |
|---|---|
| gain_sel, gain_sel_b, sign, mag4, mag3, mag2, mag1, mag0, half, sleep | 130.6 to 137.8, one every 0.8 |
| ibias, iref, vref, inp, vss | 161.0 to 164.2, one every 0.8 |
| vdd | 167.4 |
| out | 169.8 |

The strap order keeps each analog net between quiet ones: ibias, iref, vref, inp, vss, fb, tail, mirror, vdd, stage1, zero, out, tap. Inside a row the leaving tracks follow the same order outwards from the devices, so in the input rows inp lies next to the row and vss separates it from fb, and stage1 is the farthest.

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

Each array has a ring of tap diffusion, 0.5 um wide, with li and m1 over its contacts, tied to its rail by one via1 where a rail track crosses the right side. Magic's latch-up rules (LU.2, LU.3) ask for a tap within 15 um of every diffusion, which the rings alone cannot give to rows of up to 125 um. A tap stripe of diffusion and li therefore runs across the array between every two rows and joins the ring at both sides. The stubs cross it on m1.

## Results

All from `signoff run signoff/core.toml` (whole, extracted core, corners tt, ss_cold and ff_hot), except where noted.

| check | result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS against core with preamp and idac from their own cell files | 257 devices and 17 ports match, dummies dropped as shorted |
| extraction, C only | 4,359 fF of wiring |
| planted fault (dummy in pair) | caught by lvs |

core_dac_span, the DAC span referred to the preamplifier input, the smaller of the two signs (extracted core, limit at least 12 mV):

| corner | gain_sel = 0 (28 dB) | gain_sel = 1 (38 dB) |
|---|---|---|
| tt | 13.36 mV | 13.79 mV |
| ss_cold | 13.39 mV | 13.81 mV |
| ff_hot | 13.16 mV | 13.58 mV |

The bench takes iref and ibias from the bias block's schematic. The spans equal the schematic's to the last digit shown, since the bench is a set of operating points and the drawn resistors extract at the schematic's l = 20.1.

Extracted wiring capacitance of the main analog nets, from the pex netlist of the same run (each net's total, coupling included):

| net | total (fF) | largest parts (fF) |
|---|---|---|
| inp | 88.0 | vss 53.3, vref 16.5, stage1 7.8, tail 5.7 |
| fb | 161.0 | vss 78.6, mirror 32.7, vdd 13.9, idac pbank 10.9 |
| out | 170.3 | stage1 37.8, vss 32.3, vdd 24.8, tap 24.7 |
| stage1 | 236.2 | vdd 55.7, zero 52.6 (in parallel with the Miller capacitor), mirror 40.1, out 37.8 |

Preamplifier phase margin. The preamp_loop bench opens the loop inside the preamplifier, between the output stage and what it drives, so it runs on the schematic only (`signoff sim signoff/channel.toml preamp_loop --at gain_sel=0,1`). For an estimate on the drawn core, a scratch copy of that deck, kept outside the project, took the extracted netlist with the drains of the output stage and sink and the nulling resistor moved from out to a separate drive node, and broke the loop there with the bench's own probes.

| corner | gain_sel | schematic (deg) | extracted core, scratch deck (deg) | GBW, extracted (MHz) |
|---|---|---|---|---|
| tt | 0 | 86.1 | 87.0 | 13.1 |
| tt | 1 | 88.6 | 90.1 | 13.4 |
| ss_cold | 0 | 87.1 | 88.0 | 9.2 |
| ss_cold | 1 | 89.1 | 90.5 | 9.4 |
| ff_hot | 0 | 84.9 | 85.8 | 18.2 |
| ff_hot | 1 | 88.3 | 90.0 | 18.3 |

On the extracted core the margin is 1 to 2 degrees higher and the gain-bandwidth 5 to 7% lower than on the schematic, which fits the added wiring capacitance on stage1. That estimate was made on the layout before the DAC units went from l = 8 to l = 16, which added 5 fF to fb and 4 fF to stage1; the channel's preamp_peaking row, which runs on the extracted core, was met at 0 dB after the change.

## Design failures met

**Ring corners (li.5).** The first build had 32 Magic errors at the ring corners, where the li of the tap contacts met the corner of the contact with no overlap beyond it. The ring now has an li band 0.33 um wide under its contacts.

**Gate contact near p-diffusion (licon.9 with psdm.5a).** A poly contact 0.21 um from the diffusion meets the rule on NMOS but not on PMOS, where the p implant around the diffusion must clear the poly contact's nitride cut (112 errors). The gate contact moved to 0.26 um from the diffusion, and the gap between devices in a row grew from 0.85 to 0.9 um to keep the poly spacing to the neighbour's end cap.

**Taps too far (LU.2, LU.3).** With taps only in the rings, Magic marked 75 places of N-diffusion and 40 of P-diffusion in the wide rows more than 15 um from a tap. The tap stripes between rows fixed them all.

**Coupling into inp.** The first extraction, with the straps in port order, put inp next to out for the whole height of the straps (13.6 fF), a positive feedback path around the non-inverting amplifier, and inp next to stage1 in the input rows' tracks (21.5 fF). The straps and the leaving tracks now follow the order above, which leaves 0.09 fF from inp to out and 7.8 fF from inp to stage1.

KLayout's deck and LVS passed at their first run, and the extraction at every corner raised no error.

## Not checked

- Antenna and density rules are not run by signoff for this cell (density is judged only on cells marked as finished tiles), and were not checked otherwise. Inside the core the input gates hang on m2 tracks and an m3 strap of more than 100 um with no diode.
- `signoff run signoff/core.toml` simulates no mismatch.
- The MIM's bottom plate (zero) lies over the m2 tracks of the NMOS DAC rows and couples 3.6 fF to the half-source switch node and 3.1 fF to the NMOS bank.
- Mismatch samples of the channel configuration, whose benches take the extracted core, were not compared with the same samples on the schematic core.
- The layout is not compacted: the strap region is 40 um wide and the arrays keep the width of the widest row.
