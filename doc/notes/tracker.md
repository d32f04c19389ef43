# Crest/trough tracker

The tracker is a closed-loop peak detector on each side. An OTA drives a follower and its diode-connected twin so that a level-shifted image of a hold capacitor equals in while in moves toward the extremum. After the extremum the follower cannot pull hold back, so hold keeps the extremum, and a mark comparator raises crest or trough when in has left the held level by a fixed margin. The margin is a resistor carrying the same current as the level shifter, and both comparator inputs pass through the same shifter device, so the shift cancels and only the margin remains between them.

Each side has its own 8 pF hold capacitor (crest_hold, trough_hold). While its arming state is not active, a hold is parked at a replica level that puts its image at vref, and its follower is cut off. Arming only swaps these switches, so no timed preset is needed.

## Crest side

crest_hold is buffered up by a pfet_01v8_lvt source follower with its well on its source (xcsf, about 0.5 V of shift at 0.61 uA from a pbias copy). The follower's source is crest_ref, and the margin resistor xcrm lifts crest_top one margin above it. The 5-transistor OTA (nfet_01v8 pair W=4 L=8, lvt loads W=8 L=9, 2 uA tail) compares in with crest_top and sources its output current into the twin of the nfet_01v8_lvt follower (both W=0.5 L=0.5). The follower mirrors that current into hold, so the loop is first order, and crest_top equals in within the OTA offset while in rises.

The crest mark comparator sees crest_ref on its plus input and in on its minus input. It switches when in falls one margin below crest_top.

## Trough side

in is shifted up by a pfet_01v8_lvt source follower (xtsf, W=10 L=0.5 in weak inversion, well on its source) into trough_ref, and the same margin resistor lifts trough_top above it. A symmetric OTA (nfet_01v8 pair W=16 L=4, lvt pfet mirrors W=2 L=6, nfet mirror W=4 L=8) compares trough_hold with trough_top and sinks its output current from the twin of the pfet_01v8_lvt follower (both W=0.42 L=1.5, wells on vdd). The loop sets trough_hold to trough_top while in falls.

The trough mark comparator sees trough_ref on its plus input and trough_hold on its minus input. It switches when in rises one margin above the held level.

## Parking

| hold | parked at | replica |
|---|---|---|
| crest_hold | floor | vref through the margin resistor and a copy of xcsf, fed from vref and sunk by a pbias mirror (xfrm, xfsf, xfsk) |
| trough_hold | ceiling | a copy of the trough shifter with vref on its gate (xrbs, xrrm, xrsf) |

While arm_crest is low, a transmission gate ties crest_hold to floor and an lvt switch in the follower source (xcdsw) is open. arm_crest opens the gate and closes the switch. The trough side uses a transmission gate in each place. The follower gates are never clamped. A gate clamped to a rail lets the OTA's output-side input device conduct backwards and makes a 6 uA path through the clamp.

At arming in is past vref by the arming threshold, so the loop catches up from the parked level in a fraction of a microsecond, always in its own direction.

In sleep ibias and pbias are clamped, so the replicas carry no current and the parked holds drift toward vref with both followers cut off. No DC path remains (2.2 nA at tt and 4.4 nA at ff_hot, tracker_sleep_na of the tracker bench, schematic, `signoff sim signoff/channel.toml tracker`).

## Take-over and marks

| step | time after the arm input rises | what happens |
|---|---|---|
| arm filter | 30 ns | pulses shorter than the RC of tracker_filter are removed |
| catch-up | 0.34 to 0.73 us over the corners | the loop brings the image of hold within 10 mV of in |
| ready | about 1.8 us at tt | tracker_ramp (side=17, width=2) enables the take-over |
| take-over | at ready, or later once in is on the near side of the held level | the taken state is set on a 50 fF capacitor |
| tracking | until the extremum | hold follows in |
| mark | in one margin past the held level | the mark state is set on a 50 fF capacitor, and crest or trough rises |
| leaving | the arm input falls | hold is parked again, and the taken and mark states are cleared |

The taken and mark states are capacitors set through a pfet and cleared by an nfet on the arm input. A cross-coupled latch in this place was found settled in its set state by the simulator in the step of an arming edge. Nothing in the take-over or mark logic feeds back into the loops or the parking switches.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | preamplifier output, 0.42 to 1.38 V at ss_cold |
| vref | input | 0.9 V. The floor replica draws about 0.6 uA from it while awake |
| arm_crest, arm_trough | input | arming states from the comparator through kit buffers, both low in idle |
| ibias | input | 1 uA from the bias block (ibias_trk) |
| sleep | input | high in sleep. Clamps ibias and pbias and parks the comparators |
| crest, trough | output | rise at the mark and stay high until the arming state is left |

## Margin and offsets

The margin is the shifter current times a res_high_po of w=0.69 l=17 on both sides, about 5.2 mV at tt, 4.4 mV at ss_cold and 5.9 mV at ff_hot (crest_margin_mv and trough_margin_mv of the tracker bench, schematic, `signoff sim signoff/channel.toml tracker`). The shifter current is a pbias copy of the beta-multiplier ibias, so the margin follows ibias over the corners rather than a vref/R current.

The loop offsets add to the margin in the mark delay. Over the 20 mismatch samples of `signoff sim signoff/channel.toml tracker --samples 20` (schematic, crest_loop_mv and trough_loop_mv) the offset of crest_top against in has a sigma of 1.3 mV and that of trough_hold against trough_top 1.1 mV. The crest OTA loads (lvt, 10.9 mV um) and the trough OTA's pfet mirrors dominate. Larger trough mirrors or a wider crest pair would reduce it but put a pole or more drain capacitance into the loop (see the failures below).

## Headroom

From the gm/ID tables (model, sizing/tracker.py) at ss_cold:

| node | level |
|---|---|
| crest_hold, parked (in at vref) | 0.24 V |
| crest_hold at in = 1.38 V | 0.72 V |
| crest follower gate at full current, in = 1.38 V | 1.38 V, about 1.48 V with body bias, against 1.62 V |
| crest OTA load drain (W=8 L=9) | 0.81 V, so the pair stays saturated up to in = 1.49 V without body bias |
| mark comparator load drain (W=8 L=6) | 0.84 V, so its pair stays saturated up to inputs of 1.44 V without body bias |
| trough shift | 0.52 V |
| trough_hold at in = 0.42 V | 0.94 V |
| trough_hold, parked (ceiling) | 1.42 V, 0.20 V below vdd |
| trough follower gate at 0.1 uA, in = 0.42 V | 0.24 V, about 0.34 V with body bias |

The tables hold tt, ss_cold and ff_hot with nominal passives only. With the earlier loads (W=4 L=12) the table gave 0.70 V for the crest OTA's load drain, while the circuit at ss_cold_low_rc, whose low resistors raise the bias current, put the mark comparator's load vsg at 0.98 V; the crossings, not this table, judge those corners.

## Results

From the fresh-clone `bash .ci/run` of the landing before the tracker was drawn, on the schematic of that landing, whose mark comparator and twins have since changed (see "Drawn tracker" for the present figures). Tracker bench, schematic:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| marks_ok | 1 | 1 | 1 | 1 |
| crest / trough delay, 150 mV at 20 kb/s (us) | 1.49 / 1.54 | 1.59 / 1.55 | 1.39 / 1.63 | |
| crest / trough delay, 480 mV at 20 kb/s (us) | 1.07 / 1.25 | 1.15 / 1.05 | 0.99 / 1.72 | |
| delay_max_us | 1.54 | 1.59 | 1.72 | 2 |
| asymmetry_us | 0.05 | -0.04 | 0.24 | +/-1 |
| crest / trough delay at 2 kb/s (us) | 10.9 / 12.1 | 11.2 / 10.9 | 10.2 / 12.8 | 25 |
| preset_us | 0.48 | 0.69 | 0.34 | 2.3 |
| droop_mv_per_us | 0.008 | 0.003 | 0.092 | 0.2 |
| tracker_record_ua | 12.96 | 10.26 | 16.96 | 15 at tt |
| tracker_sleep_na | 2.2 | 2.0 | 5.4 | |

Over the 20 mismatch samples at tt in the same run, marks_ok is 1 in every sample, delay_max_us spans 1.25 to 2.03 us and asymmetry_us -0.64 to 0.39 us. The worst delay is the crest of sample 2, whose crest loop error is -4.3 mV (its OTA's pair and load offsets in the same direction), so it stays open (see the open points). The loop errors have a sigma of 1.4 mV (crest) and 1.15 mV (trough) over the 20 samples.

### Simulator step

The tracker_fine bench compares the marks at the bench's 0.1 us maximum step with those at 25 ns. The largest shift is 0.021 us at tt, 0.026 us at ss_cold and 0.017 us at ff_hot (row tracker_step, same run, schematic).

The same bench at larger steps (`signoff sim signoff/channel.toml tracker_fine --corner tt --at max_step=250n --at max_step=500n --at max_step=1u`, on the tracker before the loads were resized) gave 0.042 us at 0.25 us, 0.123 us at 0.5 us and 0.143 us at 1 us. At 1 us the 2 kb/s marks moved by 0.011 us (crest) and 0.089 us (trough), and the larger shifts were those of the 20 kb/s marks. The largest maximum step that kept every mark within 0.1 us was 0.25 us.

### Channel

The same run, channel with the core extracted (tracker, comparator and bias from their schematics):

| rows | runs | bit errors | interval error, worst |
|---|---|---|---|
| decode_long at tt, ss_cold and ff_hot, both ranges and range ends, 2 and 20 kb/s | 24 | 0 | 1.12% (ff_hot, 38 dB, 12 mVpp, 20 kb/s) |
| decode_long, 10 fixed-seed mismatch samples a range, 20 kb/s, low end of each range, tt | 20 | 0 | 1.33% (sample 10, 38 dB) |
| decode_short at every corner, both polarities, and the typical sweep | 16 | 0 | 1.16% (ff_hot, 38 dB, 12 mVpp) |
| decode_swipe, speed 100 to 80 to 100% within the record, every corner | 6 | 0 | 0.49% (ff_hot, 28 dB) |
| two cards after one calibration, tt | 1 | 0 | 0.14% |

The stretch rows at 3 mVpp (38 dB, 2 and 20 kb/s, tt) are among the 24 decode_long runs, with 0 bit errors. The review's 2 kb/s losses at ff_hot (16 bit errors) and the 8% interval error at ff_hot are gone. In the same run the preamplifier loop keeps a phase margin of 84.6 to 89.1 degrees over both ranges and the three corners, and the channel's sleep current is 0.093 uA at ff_hot (schematic benches).

The crossings of the ranges (Crossings, "Last run") meet every tracker row except tracker_delay at ff_hot_high_rc, 2.09 us for the 0.48 V trough (2.06 us before the tracker decks took KLU).

## Drawn tracker

layout/tracker.py draws the tracker through the shared layout primitives into build/layout/tracker.gds
(`make layout`), reading devices, sizes and nets from circuits/tracker.spice, whose wire loads went
with the drawing. Every matched group sits at the right end of its own row, next to the straps, and
the n and p halves of each loop and of each mark comparator face each other across an n-well edge,
so that the loop nodes' wiring stays short.

| array | rows | matching |
|---|---|---|
| passive | the four margin resistors, the four shifter followers | margin resistors as interleaved segments with dummies, each shifter beside its replica in its own n-well island |
| loops_n | bias and parking switches; the trough OTA's pair and nfet mirror; the crest OTA's pair, the crest follower and twin | each pair and mirror common-centroid with dummies |
| loops_p | the crest OTA's loads; the trough OTA's pfet mirrors, the trough follower and twin; the pbias copies | loads common-centroid, pbias copies grouped about the diode |
| compare_n, compare_p | the two mark comparators' pairs and loads, the state switches | each pair and load common-centroid |
| logic | the 23 kit cells in one strip with its taps | at the top, away from the holds |

The two 8 pF holds lie one above the other at the bottom left, with the state capacitors and the other
MIM capacitors above them, all on one metal 3 sheet tied to vss, and each top plate reaches its strap
on metal 5.

All from `signoff run signoff/tracker.toml` and `signoff sim signoff/channel.toml tracker tracker_slow
tracker_loop tracker_fine tracker_slow_fine -j 8` on the drawn tracker, with the comparator, the bias
block and the core extracted too:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | match |
| area | 35,772 um2, against the 20,000 um2 of the plan |
| wiring on crest_gate / trough_gate / crest_hold / trough_hold | 19.0 / 22.1 / 450 / 504 fF |

| figure (extracted tracker) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| delay_max_us | 1.67 | 1.70 | 1.58 | 2 |
| asymmetry_us | 0.06 | -0.01 | 0.28 | +/-1 |
| preset_us | 0.60 | 1.09 | 0.40 | 2.3 |
| droop_mv_per_us | 0.011 | 0.005 | 0.182 | 0.2 |
| overshoot_share (take-over at the 2 kb/s arming, of the margin) | 0.17 | 0.18 | 0.31 | 0.5 |
| step_overshoot_share (tracker_loop, 2 mV and 30 mV steps on a ramp) | 0.05 | 0.02 | 0.12 | 0.5 |
| crest / trough mark delay at 0.4 kb/s (tracker_slow, us) | 47.8 / 57.0 | 51.4 / 50.9 | 40.4 / 62.0 | 125 |
| tracker_record_ua | 13.0 | 10.3 | 17.2 | 15 at tt |
| tracker_sleep_na | 4.1 | 3.4 | 27.6 | |
| largest mark shift at a quarter of the maximum step, 20 kb/s / 0.4 kb/s (us) | 0.027 / 0.081 | 0.009 / 0.017 | 0.046 / 0.122 | 0.1 / 1 |

Over the 20 mismatch samples of the same run the mark delay has a mean of 1.63 us and a sigma of
0.16 us (1.30 to 1.92 us), so mean plus three sigma is 2.11 us against 2 us, and the loop errors a sigma
of 1.30 mV (crest) and 1.69 mV (trough). Three samples fail: sample 14 marks the 2 kb/s crest 66.7 us early,
1.7 us after its take-over, and with sample 12 marks one 0.4 kb/s extremum at its arming; sample 10's
take-over overshoot is 0.635 of its margin. These stand in signoff/pending. On the tracker's schematic the
same samples pass except sample 7 at 0.4 kb/s and the three-sigma delay (2.07 us), so the wiring of the
drawn block eats into the margin that the take-over leaves.

The loop benches: tracker_loop steps in by 2 mV (linear) and 30 mV (slewing) while each side tracks a
0.5 mV/us ramp and reads the overshoot of each loop after each step; tracker_slow gives the tracker one
0.15 V crest and trough at 0.4 kb/s (bit cell 2.5 ms) against the real arming comparator, with a 1 us
maximum step that tracker_slow_fine checks against a quarter of it. The tracker bench's overshoot is the
excursion of the image of hold past in within 3 us of the 2 kb/s take-over, beyond the gap at which the
loop then tracks, so that the loop's own offset is left out.

### Failures met on the drawn tracker

| version | what failed | cause | fix |
|---|---|---|---|
| first drawing, twins equal to their followers | take-over overshoot 0.67 of the margin at ff_hot (extracted) against 0.14 on the schematic | the wiring on the follower gate nodes slows the loop's inner pole | each twin twice its follower, so it carries two thirds of the loop current: 0.31 at ff_hot; the trough twin's leakage raises the droop at ff_hot to 0.18 mV/us |
| the circuit of the last landing drawn | with every block extracted, 3 of 20 samples with early marks, 8 of 20 with an overshoot over half the margin, 0.61 at ff_hot | as above | the larger twins and the faster mark comparator (second stage 1/0.75, loads 12/9) |
| ss_cold at 80 C with the comparator and the tracker extracted | the arming latch went from trough to crest within one time step at 347 us, with neither comparator output high, so the 2 kb/s crest was armed 185 us early | a numerical flip of the cross-coupled latch; the same deck runs clean with ngspice's model checks on, and with either block alone extracted | open (signoff/pending) |

## Two holds instead of one

The architecture ("Arming and tracking") shares one hold capacitor and presets it at each change of arming state. A preset of that kind needs a pulse of defined length, and in the 2 kb/s channel runs, whose maximum step is 1 us, ngspice took 0.4 us steps across the arming edge. The 0.2 us preset ran out inside one step and never acted, so hold stayed on the crest side and troughs were lost (9 bit errors at tt and 16 at ff_hot, 38 dB, 4 mVpp, schematic, decode_long runs of that netlist). With one hold per side the preset is a level held for the whole inactive state, and it cannot be skipped. The cost is a second 8 pF capacitor (63 by 63 um) and the floor replica.

## Open points

| item | state |
|---|---|
| margin reference | the margin follows the beta-multiplier ibias (4.4 mV at ss_cold to 5.9 mV at ff_hot). A vref/R output of the bias block for the tracker would hold it over the corners |
| vref load | the floor replica takes about 0.6 uA from vref while awake |
| mismatch headroom | on the drawn tracker every sample's delay is under 2 us (worst 1.92 us), but mean plus three sigma is 2.11 us, and three of 20 samples mark early or overshoot past half the margin (signoff/pending). The margin of about 5 mV against loop errors of 1.3 to 1.7 mV sigma leaves too little for the take-over; a larger margin lengthens the delay, so the loop error itself must shrink |
| trough follower at high R and C | the 0.48 V trough was marked 2.06 us late at ff_hot_high_rc on the earlier schematic; the crossings were not run on the drawn tracker, whose trough twin is now W=0.84 (droop 0.18 mV/us at ff_hot) |
| arming latch at ss_cold, 80 C | a numerical flip of the comparator's latch in one time step voids the tracker bench there (signoff/pending) |
| simulator step | marks move by more than 0.1 us above a 0.25 us maximum step, so the channel decks at 20 kb/s take 0.25 us (channel design notes, "Maximum step of the decoding decks") |

## Failures met

The first versions closed a loop around each follower with an OTA and a level shifter and marked with offset comparators (rows marked closed loop). The sensed-follower design came next, and the present design is the buffered loop.

| version | what failed | cause | fix |
|---|---|---|---|
| closed loop: open-loop followers with a replica follower as reference (worked on paper, not built) | mark delay of 80 mV per decade of charging current | a follower's Vgs follows the current C times dv/dt, which changes about 20 times between 2 kb/s and 20 kb/s pulses | followers placed inside an OTA loop |
| closed loop: OTA output grounded to turn the crest follower off | 82 uA idle current | the grounded OTA output let the input device conduct backwards from the diode side | transmission gate between OTA output and follower gate, and the gate alone grounded |
| closed loop: 6 uA preset pull, 128 fF on the follower gate | hold undershoot of 0.3 V, then 70 mV overshoot that stayed after the pull stopped, so the crest mark fired at once | the OTA sits at its low output limit while the node slews down, and rings when it catches the node | limiter, rail clear and small pull (below) |
| closed loop: 3 uA preset pull, 18 fF on the follower gate | overshoot 42 mV at tt, crest marked at the end of the preset | the overshoot after the pull stops is about the square root of 2 times the slew, the gate step and the gate capacitance over the OTA gm; at 1.5 mV/ns it is 40 to 50 mV | same |
| closed loop: rail clear, 0.5 uA limiter, 0.1 uA pull, 2 pF, OTAs at L = 1 | marks after every extremum, but troughs 0.8 us later than crests | OTA offsets of +9 mV (crest) and -16 mV (trough) from the unequal drain voltages of the mirrors, and a trough comparator margin of 31 mV against 19 mV | OTA mirrors at L = 2 and 4, inputs at L = 2, trough comparator ratio reduced |
| closed loop: trough comparator ratio 10/12 with the OTAs still at L = 1 | trough marked 1.3 us before the trough at tt | the 12 mV OTA offset exceeded the smaller margin, so the comparator fired while the loop tracked | longer OTA devices first, then the smaller ratio |
| closed loop: take-over gate fed from the raw comparator output | crest marked at the take-over instant at ss_cold | on the slow comparator edge the NOR of the take-over latch and the AND of the mark latch switch at different levels, so the AND still saw a high mark after the latch set | comparator outputs buffered before both gates |
| closed loop: pull step ending at 1.1 us, ready at 1.9 us | crest marked at the end of the preset at ss_cold | the pull stopped before the catch-up overshoot was removed, and the slow comparator was still resolving at ready | pull step kept to 1.3 us, ready at 1.7 us |
| closed loop: take-over set only after the comparator has stayed low for about 0.7 us (a ramp cell on the take-over input) | passes every check at ss_cold, including the 2 kb/s trough, but marks every crest 4 to 62 us early at tt | not traced in the time available; the same netlist at tt with a 20 ns time step marks the first crest correctly, so the mark logic is sensitive to edge timing | reverted; the ss_cold fix is kept as the next candidate |
| closed loop: mark taken by a kit D flip-flop on the comparator edge, pull step 1.6 us, ready 2.0 us, 0.3 uA pull | false trough mark on the 0.48 V pulse and a missing 2 kb/s crest at tt, a crest mark during the clear step at ss_cold | not traced in the time available | reverted to the latch version above |
| closed loop: take-over on the first low of the mark comparator after ready (previous netlist) | in the channel (110011, 270 mV pulses), 6 of 11 marks 2.5 to 4.6 us before their extremum at tt; the bench passed at a 50 ns step and failed at the channel's 0.1 us step | the preset ends with the held level beyond in by about the mark margin (the loop rings after the pull stops, and the follower can only push hold one way), so the comparator was low at ready or went low while in was still moving toward the held level, and a mark followed before the extremum | a separate take-over comparator with half the margin; the bench now has a run of 0.3 V pulses half a cell apart and runs at the channel's 0.1 us step |
| closed loop: take-over comparators added, trough mark comparator at 9/12, take-over at 10/12 | troughs marked 0.3 us later than crests in the channel, and one trough take-over at ready with in still 15 mV from the held level, beyond the 10 mV take-over margin | the trough comparator resolves more slowly than the crest one, and 10/12 left the trough take-over margin only about 5 mV under the mark margin | trough mark at 9.5/12, trough take-over at 10.5/12 |
| closed loop: mark latch reset by the arm input, as before | in the channel a trough mark came 8 us early, 0.1 us after arming, while the take-over latch was still clear | the mark latch flipped alone in one time step of the channel run (method trap, 0.1 us maximum step); no input of it changed | the mark latch is held in reset until take-over; the channel then marked all 11 extrema after their extremum |
| closed loop, last version above | in the channel, 28 dB, 21 mVpp, 20 kb/s: 25 marks for 22 extrema on the long record and 8 bit errors at tt; the same netlist gave different marks from run to run of the same deck as its time points moved | the take-over and mark latches sat in a feedback loop with the preset and the comparators, and with 0.1 us steps the simulator settled them in either state; trapezoidal ringing on the logic nodes (found later) added to it | the loop was dropped for the sensed-follower design below |
| sensed followers, drains switched by the arm inputs | a mark at every arming in the bench | the switched drain node charged the mirror gate as the switch closed, a sense pulse set the take-over latch before the preset ran | followers wired straight to their mirror diodes; the other follower is off on its own, because hold lies beyond in for it |
| preset ended by the take-over latch (clear while not taken over) | the crest latched at arming in the bench at a 0.1 us step, correct at 10 ns | the preset and the latch formed one loop that a single time step could skip: the solver settled the latch as set before hold had moved | the preset is timed by the arming delay, and the take-over latch is held in reset until the delay has run |
| mark latch reset from readyc_n | marks at arming in the channel | while the preset holds the take-over latch in reset with its follower conducting, both latch outputs are low, so readyc_n released the mark latch | the mark latch is reset from readyc through an inverter |
| channel decks with trapezoidal integration | a mark at arming for 5 of 11 extrema of the short record at tt, 38 dB | trapezoidal integration rang on the 8 nA sense nodes and the logic nodes from step to step, and one ringing step set the mark latch | the channel harness uses gear; the short record then marked all 11 extrema 5.6 to 6.1 us after the head's (a copy of the channel run with this tracker, run by hand) |
| hold parked at vss in sleep | 9.7 uA of sleep current at ff_hot (signoff run, supply bench, schematic) | the preamplifier output stays near mid-rail in sleep, so the crest follower conducted from its lvt mirror diode into the parked hold | hold is left to the followers, which settle it where both are off; 0.15 uA at ff_hot after the change (signoff sim supply at ff_hot) |
| sensed followers, last version | marks 5 to 9 us after the extremum at 20 kb/s, troughs 10 to 62 us early at 2 kb/s, 2 kb/s marks lost at ff_hot, interval error 8% at ff_hot | the delay was a ratio of subthreshold currents, with different thresholds on the two sides and 9 to 19 mV of sigma in the lvt sense mirrors, and a 2/0.15 preset switch leaked 7.8 to 28.7 nA at ff_hot | replaced by the buffered loop |
| buffered loop: gate driven by an OTA with PI compensation (prototype) | 70 to 100 mV overshoot after the catch-up | a second-order loop through the gate node, not analysed further | follower with a diode-connected twin, which makes the loop first order |
| buffered loop: twin on a 2 pF hold | 5 to 9 mV overshoot | charge on the gate node against a small hold | 8 pF hold |
| buffered loop: crest catch-up from vss | about 10 mV overshoot at ff_hot | the gate node's charge, through the pair's drain and the twin, was still delivered after in was reached | smaller pair drain and twin (W=4 L=8 pair, W=0.5 L=0.5 twin) |
| buffered loop: trough twin with its well on hold | 21 uA in sleep | the junction from the gate node to the well was forward biased whenever the gate sat well above hold, as in sleep | follower and twin wells on vdd |
| buffered loop: standard pfet OTA loads | trough delay 18.7 us at ss_cold | no headroom for the loads' Vsg at 1.62 V | pfet_01v8_lvt loads |
| buffered loop: trough shifter with 0.65 V of shift | trough pair in triode at ss_cold | trough_top too close to vdd for the pair and its loads | W=10 L=0.5 shifter in weak inversion, and hold parked at a ceiling replica |
| buffered loop: larger trough pfet mirrors (W=4 L=12, W=3 L=9) | take-over overshoot of 11 to 34 mV, 7 mV at W=3 L=9 | the mirror poles fall near the loop's crossover, since every signal path of the symmetric OTA passes through them | mirrors kept at W=2 L=6 |
| buffered loop: comparator outputs without bias decoupling | 3 mV kicks on ibias and pbias | the comparator sinks share the bias nodes | 0.8 pF MIM on each |
| buffered loop: class-A bleed on hold | decayed too early, a pfet precharge switch could not pass 0.7 V, 33 mV undershoot | a bleed that keeps the follower on also drags hold after the extremum | dropped |
| buffered loop: arm inputs taken directly | glitches of 10 ns at ss_cold and an 85 ns bounce in one mismatch sample | the arming comparator bounces at its own threshold | 30 ns filter on each arm input, and the bench takes the last arming edge in a window before each extremum |
| buffered loop: NOR latches for the taken and mark states | a latch settled in its set state in the step of an arming edge, with its set input low | a cross-coupled pair has two stable states that one step can choose between | states held on 50 fF capacitors, set through a pfet and cleared by the arm input |
| buffered loop: small mark comparators | mismatch delays up to 2.3 us | comparator offset against the margin | nfet W=16 L=4 pair, lvt W=4 L=12 loads, and a margin of 5 to 6.5 mV |
| buffered loop: follower gates left free (first time) | 0.27 mV/us creep at ff_hot after the crest, and a 2 kb/s crest marked 7.9 us after the extremum | the follower gate discharged slowly after the extremum, so the follower kept charging hold | about 10 nA gate pulls (later removed, see below) |
| buffered loop: gate pulls of single W=1 devices | about 120 nA instead of 10 nA, loop offsets of 5.7 and 8.2 mV | narrow-width effect on the copies of pbias | two W=1 L=16 devices in series |
| buffered loop: take-over enabled 0.2 us after arming | a 2 kb/s crest marked 60 us early in one mismatch sample | the take-over was enabled before the catch-up from the preset had ended | ready at about 1.8 us, and the ramps were retimed after they were found to run about twice as fast as computed |
| buffered loop: trough follower L=2 | the 480 mV trough not reached at ff_hot | the follower could not slew 8 pF against its body bias | L=1, then L=1.5 |
| buffered loop: trough twin L=1 | droop 0.198 mV/us at ff_hot | 1.6 nA of twin leakage | L=1.5, droop 0.113 mV/us |
| buffered loop, one hold with timed presets | 9 bit errors at tt and 16 at ff_hot in the 2 kb/s channel runs | ngspice took 0.4 us steps across the arming edge, and the 0.2 us preset ran out inside one step | one hold a side, parked while inactive (see above) |
| buffered loop: parked holds with the follower gates clamped to a rail | 8 uA more idle current, 2.2 uA in sleep | the clamp pulled the OTA output below its tail, and the output-side input device conducted backwards from the diode side | switch in the follower source, gates left free |
| buffered loop: 10 nA gate pulls with parked holds | 20-sample delay up to 2.04 us | each pull adds about 1.7 mV of static loop error to the margin | pulls removed; with parked holds no creep is seen (crest droop 0.0009 mV/us at ff_hot) |
| buffered loop: crest OTA loads W=2 L=6 and trough nfet mirror W=2 L=4 | loop offset sigma near 1.5 mV | lvt load and mirror mismatch referred through their gm | crest loads W=4 L=12, nfet mirror W=4 L=8 (the crest mirror pole is split off by the OTA's direct path, and the nfet mirror's pole stays high) |
| buffered loop: wider crest pair (W=16 L=4, W=8 L=8) | take-over overshoot of 7 to 12 mV at ff_hot and 0.1 us more delay | more drain capacitance on the follower gate | pair kept at W=4 L=8 |
| buffered loop: mark comparator loads W=4 L=12 (found by the crossings) | at ss, -30 C, 1.62 V with low resistors and capacitors (ss_cold_low_rc), the 2 kb/s trough marked 60 us early, the comparator switching with its plus input 13.7 mV below its minus input | the loads' vsg reached 0.98 V (W/L 1/3, strongly inverted), which left the input pair's drain 0.03 V above its source, so the first stage lost its gain | loads W=8 L=6 (W/L 4/3) and the second stage W=4 L=3 |
| buffered loop: crest OTA loads W=4 L=12 (found by the crossings) | the 0.48 V crest marked 2.08 us after its extremum at ss, 80 C, 1.62 V (ss_hot) | the same headroom at in = 1.38 V, which the gm/ID model of the headroom table did not show | loads W=8 L=9 |
| buffered loop: crest OTA loads W=12 L=12, W=8 L=12, W=12 L=9 and W=6 L=12 | take-over overshoot of 8.7, 5.2, 3.7 and 3.6 mV at ff_hot against a 5.9 mV margin | the loads' drain capacitance on the follower gate and gate capacitance on the mirror node | W=8 L=9, 2.6 mV at ff_hot |
| buffered loop: mark comparator loads W=12 L=9 | every delay about 0.1 us longer, and 2.10 us in mismatch sample 2 | gate capacitance on the comparator's diode node | W=8 L=6, 2.03 us in sample 2 |
