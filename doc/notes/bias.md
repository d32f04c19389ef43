# Bias design notes

The bias block is a beta multiplier near weak inversion (ratio 4, 0.5 uA a branch) whose PMOS mirror feeds ibias_pre, ibias_cmp and ibias_trk, and a vref/R loop in which a five-transistor amplifier forces vref across a 0.9 MOhm res_high_po string and copies that current to iref_dac and iref_cmp. A capacitor-coupled start-up pulls the PMOS gate of the core at power-up and at wake-up and is cleared by a copy of the core current, so it carries no current once the core runs. In sleep the core gates and the amplifier output are pulled to their off rails, and the start-up path is opened.

Sizes and their reasons are printed by sizing/bias.py. The figures below are from the schematic, in the startup bench run with `signoff sim signoff/channel.toml startup` at each corner, and in benches/bias_loop.sp and short operating-point decks run by hand with the same corner headers.

| output | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibias_pre, ibias_cmp, ibias_trk (uA) | 0.999 | 0.734 | 1.328 |
| iref_dac, iref_cmp (uA) | 0.998 | 0.929 | 1.097 |
| bench supply, awake (uA) | 7.20 | 5.87 | 8.90 |
| bench supply, sleep (nA) | 0.11 | 0.06 | 8.7 |
| settle_us, ramp 1 us | 0.65 | 0.70 | 0.69 |
| settle_us, ramp 1000 us | 0.58 | 0.53 | 0.69 |
| vref/R loop phase margin (deg) | 77.8 | 84.2 | 70.7 |
| vref/R loop unity gain (kHz) | 791 | 582 | 1042 |

The bench supply includes the sleep buffer and the five receiving diodes. At ss_cold, with an output forced from 0.6 V to 1.0 V, ibias_pre falls by 1.8% and iref_dac by 1.6%, so the outputs stay saturated up to a receiving Vgs of 1.0 V.

With xmkick removed from a copy of the cell, the core stays at zero current after the supply ramp at tt and benches/settle.py fails the run, so the start-up bench does see a dead core.

## Layout

The block is drawn by layout/bias.py (`make layout`), which reads the devices, sizes and nets of bias and bias_core from circuits/bias.spice and paints them through Magic with the drawing primitives of layout/primitives.py into build/layout/bias.gds and bias.mag. The script stops if a device is left unplaced or placed twice. The block is 46.3 by 125.7 um (5,820 um² as signoff measures it), within the 6,000 um² budget.

![bias layout](../plots/bias_layout.png)

The picture is generated from build/layout/bias.gds by doc/plots/plot_layout.py (`klayout -zz -r doc/plots/plot_layout.py -rd gds=build/layout/bias.gds -rd png=doc/plots/bias_layout.png`) and committed with its generator.

### Floorplan

The resistor string sets the height of the block, so the transistors and the capacitors are stacked in a column of the same height beside it. The straps of the transistor nets run on m3 over the resistor bodies, and the four nets of the resistor column (vss, vr, src, cz) take straps to its right.

| part | ring | contents, bottom to top |
|---|---|---|
| nmos | p-tap | three rows of the 3 by 3 ratio block, with xmsi_n and xmoff_n1 at the ends of the outer rows; the amplifier row: dummy, xmin_p, xmin_n, dummy, xmtail, xmclear, xmkick, xmkick_en |
| pmos | n-tap, one nwell | four rows of the 4 by 4 mirror block; dummy, xmld_a, xmld_b, dummy, then xmsi_p, xmpre, xmoff_p1, xmoff_g |
| capacitors | none | xcc (15 by 15 um), then xcst (10 by 10 um), above the pmos array and beside every device |
| resistors | p-tap | one row: dummy, xrz, xrr1 to xrr8, xrs, dummy |

Neither capacitor has its lower plate (metal 3) on vss (xcc's is cz, xcst's is st), so both stand beside the devices and not over them. Their plates reach their straps on m4. Rows, tracks, stubs and straps follow the core's scheme (Core layout, "Floorplan"): every transistor stands with its source below the gate, each row has m2 tracks below and above, and a net that leaves its track region takes its own track to its strap.

The resistor tracks run under the straps of other nets, where a via of a transistor track at the same height would short them. The transistor column therefore starts above the resistor column's lower tracks, and the script stops if its arrays reach the upper tracks. Between those bands the transistor tracks cross the resistor column on m2 over the bodies.

Every port is an m3 strap that ends at the top edge, labelled there in the top cell.

| ports at the top edge, left to right | x (um) |
|---|---|
| sleep | 24.8 |
| ibias_pre, ibias_cmp, ibias_trk, iref_dac, iref_cmp | 28.0 to 31.2, one every 0.8 |
| vref, vdd | 34.4, 35.2 |
| vss | 43.1 |

The inner straps run, left to right: sleep, sleep_b, kick, st, the five outputs, p1, n1, tail, vref, vdd, d1, g. vref sits between tail and vdd, away from g and d1.

### Matching

The ratio-4 units of the beta multiplier form a 3 by 3 block of 4/2 places: xmn1 in the centre, xmn2a to xmn2d at the corners and dummies in the other four places, so that xmn1 and the four units share one centroid in x and y.

Both PMOS mirrors are one 4 by 4 block of 4/4 places. Each output's two units (pre, cmp and trk on p1, dac and icmp on g) and the two halves of the vref/R master (r) lie point-symmetric about the centre of the block, so each output shares its centroid with its master. The p1 diode xmp3 and xmp4 sit next to the centre, on the diagonal.

| block row, bottom to top | places, left to right |
|---|---|
| 1 | pre, cmp, trk, dac |
| 2 | icmp, xmp3, r, dummy |
| 3 | dummy, r, xmp4, icmp |
| 4 | dac, trk, cmp, pre |

The amplifier's input pair and its load mirror each stand side by side between two dummies. The resistor row has a dummy at each end, and every other segment of the string is turned over, so that each string node joins two ends on one side of the row. Every dummy has its terminals on its own rail (vss for NMOS and resistors, vdd for PMOS), so LVS drops it as shorted.

### Results

All from `signoff run signoff/bias.toml -j 2` (whole, extracted bias block, corners tt, ss_cold and ff_hot) unless noted.

| check | result |
|---|---|
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS against bias with bias_core from circuits/bias.spice | 38 devices (after parallel and series merging) and 9 ports match, dummies dropped as shorted |
| extraction, C only | 540 fF of wiring |
| area | 5,820 um² |
| verdict | SIGNOFF PASS |

bias_startup_drawn (settling after a supply ramp of 1 us and 1 ms and after wake-up, at most 50 us) against the same bench on the schematic (`signoff sim signoff/bias.toml startup --schematic --at ramp_us=1,1000 -j 2`):

| corner | ramp 1 us, schematic (us) | ramp 1 us, extracted (us) | wake-up, schematic (us) | wake-up, extracted (us) |
|---|---|---|---|---|
| tt | 0.653 | 0.762 | 0.578 | 0.728 |
| ss_cold | 0.701 | 0.834 | 0.527 | 0.660 |
| ff_hot | 0.619 | 0.685 | 0.687 | 0.823 |

After the 1 ms ramp the current is already within its band when vdd reaches 98%, so settle_ramp_us is 0 on both netlists, and the row's figure is the wake-up time. The worst figure is 0.834 us (ss_cold, 1 us ramp). The extracted outputs and awake supply current equal the schematic's to the digits printed (table above). The sleep current of the bench is 0.154, 0.089 and 8.70 nA extracted against 0.109, 0.057 and 8.69 nA on the schematic (tt, ss_cold, ff_hot).

Extracted wiring capacitance of the loop nets, from the pex netlist of the same run (each net's total, coupling included):

| net | total (fF) | largest parts (fF) |
|---|---|---|
| g | 81.7 | cz 20.8 (in parallel with xcc), vdd 20.1, vss 11.9, d1 10.4 |
| p1 | 66.4 | vdd 15.5, n1 15.4, vss 7.2, iref_cmp 6.4 |
| n1 | 44.4 | vss 18.3, p1 15.4, tail 2.9 |
| vr | 35.6 | vss 20.6, g 5.5, vdd 4.6, src 2.4 |
| vref | 20.5 | vdd 8.1, d1 2.9, vss 2.8 |

In the channel configuration every bench that instantiates bias now simulates this extraction. `signoff sim signoff/channel.toml startup --corner tt -j 2 --out build/bst` gave settle_us = 0.762 us, and `signoff sim signoff/channel.toml supply --corner ff_hot -j 1 --out build/bsup` gave sleep_ua = 0.0935 uA and active_ua = 58.14 uA in both ranges, with the core and the bias block extracted. At tt, `signoff sim signoff/channel.toml startup_ready --corner tt -j 2 --out build/bready` gave ready 175.5 us after the 1 ms ramp and 175.2 us after wake-up (at most 200), and `signoff sim signoff/channel.toml idac_span --corner tt -j 2 --out build/bspan` gave a span of 13.36 and 13.79 mV (28 and 38 dB) and, over its 10 mismatch samples a range, 12.36 mV at worst (28 dB, sample 9, at least 12) with a DNL of 0.41 LSB. The sign-off run recorded in the README, with the bias block's schematic, had 12.49 mV there. The samples were not compared one by one with that run, whose draws need not be the same on the flat, renumbered extracted netlist.

### Loop margin on the layout

The bias_loop bench opens the vref/R loop inside bias_core, between sense and vr, which the drawn block joins in one net, so bias_loop_margin stays on the schematic. In the channel configuration the deck keeps bias_core from the cell file (`signoff sim signoff/channel.toml bias_loop -j 2 --out build/bloop`: 77.8, 84.2 and 70.7 degrees at tt, ss_cold and ff_hot). For an estimate on the drawn block, a scratch copy of that deck, kept outside the project, took the extracted netlist with the gate of xmin_p moved from vr to a separate sense node and broke the loop there with the bench's own probes.

| corner | schematic (deg) | extracted, scratch deck (deg) | unity gain, extracted (kHz) |
|---|---|---|---|
| tt | 77.8 | 72.7 | 735 |
| ss_cold | 84.2 | 80.1 | 547 |
| ff_hot | 70.7 | 64.9 | 949 |

The layout costs 4 to 6 degrees of margin and 6 to 9% of unity gain. The wiring of vr alone (35.6 fF on the 0.9 MOhm string) makes a pole near 5 MHz.

### Not checked

- Antenna and density rules are not run by signoff for this cell, and were not checked otherwise.
- `signoff run signoff/bias.toml` simulates no mismatch, and the channel's mismatch rows were not run on the extracted bias block.
- The transistor tracks cross the resistor bodies on m2 and the straps run over them on m3. The extraction counts that capacitance (about 1.3 fF on each string node), but the effect of the metal on the resistors' value and matching is not modelled.

## Failures met

**Ringing ammeters in the start-up bench.** The first bench read the load currents through 0 V sources with trapezoidal integration. After the wake-up the recorded current alternated between 0.71 uA and 1.45 uA from one time step to the next while the device current stayed at 1.08 uA, so the post saw a current that never settled. The bench now uses `method=gear`.

**Sleep inverter leakage.** The sleep inverter was first drawn at L = 0.15 um. Its off PMOS leaked 43 nA at ff_hot, which made the block's sleep current 52 nA. The inverter is now L = 1 um and the sleep switches L = 0.5 um, and the sleep current at ff_hot is 8.7 nA, mostly subthreshold current of the lvt output mirrors.

**Phase margin of the vref/R loop.** With plain Miller compensation (0.46 pF from the amplifier output to the resistor node) the margin was 57.6 degrees at ff_hot, limited by the right-half-plane zero of the PMOS stage. A 93 kOhm res_high_po in series with the capacitor, near 1/gm of the PMOS stage, raised it to 70.7 degrees.

**Time values in the waveform file.** ngspice printed the same time value on consecutive lines near the sleep edge of the 1000 us ramp run, and the first version of benches/settle.py refused the file. The post now refuses only time values that go back.

**res_generic_po after the GDS round trip.** The first LVS of the drawn block found every resistor as res_generic_po, and the .mag extracted correctly. The GDS written after Magic's full DRC check lacked the RPM implant (86/20), so the bodies read back as generic poly. The block now writes its GDS before the check (`build(..., gds_first=True)`). The core's GDS, written after the check, keeps its RPM and passes LVS, so its build was left as it was.

**src shorted to vss.** In the first arrangement the resistor column stood to the right of a strap region of its own, drawn mirrored, and both columns started at the same height. The resistor column's lowest vss track passed under the src strap at the height of a src track of the ratio block, whose via joined them, and LVS found 19 nets against 20. The transistor column now starts above the resistor column's lower tracks.

**Area.** That first arrangement, with every strap between the two columns, was 7,515 um². With the transistor straps over the resistor bodies the block is 5,820 um².
