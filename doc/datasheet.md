# quest-stripe read channel

quest-stripe is one read channel of a magnetic-stripe card reader front end on SKY130. It takes
the read head's signal and delivers a crest pulse and a trough pulse whose rising edges mark the
extrema of the head signal, for the chip's F2F decoder. It runs from 1.62 to 1.98 V over -30 to
80 C, reads heads of 4 to 36 mVpp in two gain ranges at 2 to 20 kb/s, and calibrates its own
offset at wake-up and on every range change. The search watches the channel's own comparator and
sets a bidirectional current DAC that drives the preamplifier's feedback node.

```
             head (R-L)  term     switch (open during cal)
  emf --300R--5mH--+-- head --+--[sw]-- inp --+--------------------+
                   |          |               | preamp, 38 / 28 dB |--- out --+--> comparator --> arm_crest, arm_trough
  vref ------------+-- 10k ---+-- [tie] ------| Rf, Rg (gain_sel)  |          |    (vref +/- 70 mV; cmp at vref in cal)
                                              +--- fb <-- idac ----+          +--[500k, 6.4p]--> tracker --> crest, trough
                                                                                                    --[and ready]--> pins
  bias: beta multiplier with start-up and vref/R references; sleep cuts every branch
  sar_cal (SystemVerilog): cmp and the arming states in; sign, mag[4:0], half, cal, ready, disarm out
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| head | in | read head; the other head terminal returns to vref |
| vref | in | 0.9 V reference, at every supply and temperature |
| clk | in | 250 kHz logic clock |
| rst_n | in | power-on reset; low resets the calibration logic |
| sleep | in | high powers the channel down |
| gain_sel | in | 1 selects the 38 dB range (4 to 12 mVpp heads), 0 the 28 dB range (12 to 36 mVpp) |
| crest, trough | out | a rising edge marks a crest or a trough; both stay low while ready is low |
| ready | out | calibrated; low during calibration, and at once on sleep or a range change |

sleep and gain_sel must hold a new level for at least one clock period (4 us), because the logic
samples them on the clock.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -30 to 80 C |
| reference vref | 0.9 V from a source of about 230 ohm |
| clock | 250 kHz, CMOS levels |
| head EMF | 4 to 12 mVpp (38 dB range), 12 to 36 mVpp (28 dB range) |
| bit rate | 2 to 20 kb/s, swipe speed changing by up to 20% within a card |

## Head model

The head is a series 300 ohm and 5 mH driven by its EMF, returned to vref. The EMF of a card is a
sum of Lorentzian pulses of alternating sign, one at each flux transition of the F2F record, with
a PW50 of a quarter of a bit cell. The channel terminates the head with about 10 kohm
(res_high_po) against the inductance's ringing with the pin capacitance; the head, the
termination and the input switch form a pole near 390 kHz (the model's AC run at tt in the run
named under Results, extracted core).

## Gain ranges

| gain_sel | range | head | output swing | gain, head EMF to out | -3 dB, head EMF to out | preamplifier pole |
|---|---|---|---|---|---|---|
| 1 | 38 dB | 4 to 12 mVpp | 0.30 to 0.91 Vpp | 37.6 dB (x75.7) | 151 kHz | 176 kHz |
| 0 | 28 dB | 12 to 36 mVpp | 0.29 to 0.87 Vpp | 27.7 dB (x24.2) | 293 kHz | 560 kHz |

The output swings are the head ranges times these gains. The gains and poles come from the model's AC runs at tt with the extracted core (model_bits run
folders tt_gain_sel_1 and tt_gain_sel_0 of the run named under Results). Over the corners the gain
holds within 0.2% (77.5 to 77.7 in the 38 dB range, preamplifier alone) and the 38 dB pole moves
from 137 kHz (ss_cold) to 226 kHz (ff_hot). The output sits at vref plus the amplified head signal.
The tracker sees the output through an RC of 500 kohm and 6.4 pF, with a pole of 46 kHz at tt,
39 kHz at ss_cold and 58 kHz at ff_hot. It keeps the preamplifier's noise above the signal band
away from the tracker, which halves the model's worst interval error under noise (Channel model
design notes, "Noise fired early marks on slow pulses").

![preamplifier response](plots/preamp_response.png)

Preamplifier response from the head EMF to out in both ranges, extracted core, tt, plotted by
doc/plots/plot_preamp.py from the model's AC runs.

## Calibration and ready

A calibration starts when rst_n rises with sleep low, when sleep falls and when gain_sel changes.
cal opens the head switch, ties the preamplifier input to vref, and runs the search comparator at
vref with the arming comparators' latch cleared to idle. The sign is decided at code zero, then the
five magnitude bits from the MSB, one decision every four clock periods, while a half-unit source
opposes the correction. cal falls with the last decision and ready rises one step later.

The steps are counted by the logic's clock, as the logic bench checks them (row logic_bench).

| step | clocks | time at 250 kHz |
|---|---|---|
| pin through the synchroniser, cal rises | 3 | 12 us |
| settling and bias start-up, code zero | 13 | 52 us |
| sign decision | 4 | 16 us |
| five magnitude decisions | 20 | 80 us |
| release: cal low, ready still low | 4 | 16 us |
| pin to ready | 44 | 176 us |

ready is low while cal is high, in sleep, and while gain_sel differs from the range of the last
calibration. It drops without a clock edge when sleep rises or gain_sel changes, and stays low
until the next calibration ends. crest and trough pass to the pins only while ready is high.

The DAC has 31 units of each sign, 0.458 mV a unit at the input in the 38 dB range and 0.445 mV
in the 28 dB range at tt (the model's operating points, extracted core), and a span of at least
12 mV in both ranges at every corner and over mismatch (rows dac_span and dac_span_mismatch). After trim the output offset stays within the
specification's 35 mV over 20 mismatch samples a range (row offset_trimmed).

![offset before and after trim](plots/offset_trim.png)

Output offset before and after calibration over the fixed-seed mismatch samples at tt, both
ranges, whole channel with the core extracted, plotted by doc/plots/plot_offset.py from the
calibrate runs.

## Sleep and wake

sleep high cuts every bias branch and leaves no DC path; the sleep current row is judged at
1.98 V, 80 C and fast transistors. The supply rows count the calibration logic, which runs in
d_cosim and draws nothing in ngspice, from the kit's Liberty at ff, 1.95 V (logic/power.py, Calibration
logic design notes): in sleep its leakage scaled from 100 C to 80 C and the clock, which keeps running,
1.55 uA (2.48 uA with the leakage at 100 C); awake 3.86 uA at every corner, at 100 C. The 80 C
leakage is an estimate from the kit's ff files at -40 C and 100 C, not a bound. When sleep falls the bias starts (row bias_startup) and a
calibration follows, so ready rises about 176 us after sleep falls (row ready_after_wake). After a
power-on reset the same holds from the rise of rst_n (row ready_after_reset).

## Arming and marks

The comparator's latch has three states. cal clears it to idle. It enters crest when out rises
above vref + 70 mV and trough when out falls below vref - 70 mV (rows arm_crest and arm_trough).
In each state the tracker's closed-loop peak detector holds the extremum on its own 8 pF hold, and
raises crest or trough once the signal has fallen back from the held level by a fixed margin, a
resistor drop of 4.4 to 5.9 mV over the corners (Tracker design notes). The filter and the tracker delay both marks alike, so the F2F decoder should judge the
intervals between marks, which the interval rows hold within 5% of a bit cell of the head's own.
The logic returns the latch to idle after 1 ms without an arming change (disarm), so the end of a
card leaves the channel ready for the next.

![marks of one record](plots/decode_long_tt_20k.png)

The long record (00000001101000001) at tt, 38 dB range, 7 mVpp, 20 kb/s, from its run folder
(decode_long, core extracted) in the run named under Results, plotted by
doc/plots/plot_decode.py. The first mark comes 5.6 us after the head's extremum (the head's
termination, the preamplifier, the filter and the tracker each add their delay), and the
intervals agree with the head's within 0.43% of a bit cell.

## Input noise

The input-referred noise from 100 Hz to 50 kHz in the 38 dB range, with the head, its termination
and the input switch in front, is a .noise estimate (row noise_38db). ngspice's devices make no
noise in a transient, so the clocked parts add noise that this figure does not hold.

![input noise density](plots/input_noise.png)

Noise density at the head EMF in both ranges, extracted core, tt, plotted by
doc/plots/plot_noise.py from the model's .noise runs.

## Model

A Python model of the channel (model/, described in the Channel model design notes) takes its
gain, bandwidth, offset after trim, thresholds, tracker margin, lag, bandwidth and droop, and
noise from block simulations that it runs at each corner through the sign-off netlists, the core
extracted. It reads 100,000 random bits a range in 500 card records whose speed changes by 20%
within the record (row model_errors), and is compared with the transistor channel on the
intervals of one record (row model_agreement). In the run named under Results it gave 0 bit
errors in both ranges at every corner, with a worst interval error of 1.77% of a cell (38 dB,
ff_hot; 1.32% at tt), and agreed with the transistors within 0.16% (ff_hot) to 0.22% (tt) of a
cell.

![model interval errors](plots/model_intervals.png)

Worst interval error of each model record against head amplitude and swipe speed, tt, both
ranges, plotted by doc/plots/plot_model_intervals.py from the model_bits runs.

## Calibration logic implementation

sar_cal is synthesisable SystemVerilog. In every channel transient it runs in Icarus through
d_cosim, behind kit buffers. Its own bench (logic/sar_cal_tb.sv) drives it from a behavioural
model of the channel's response to the DAC code, with the preamplifier's settling and a
comparator offset of its own, across and beyond the span in both ranges, with range changes,
sleep and reset at every clock of the search, and the arming time-out. The reset test
(logic/sar_cal_reset_tb.sv) holds rst_n low from power-up with every input at 0, 1, x and z and
counts unknown outputs. The Calibration logic design notes list every check.

The logic is taken through the stock OpenROAD flow on the sky130hd cells by logic/flow.py. Yosys
reads the SystemVerilog through its slang front end, and the flow repairs timing at the slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners together, each with a 5% derate
early and late on cells and nets, at the 4000 ns clock. The routed layout is timed with OpenSTA one
corner at a time on the flow's extracted parasitics. The Logic flow design notes give the
settings and their reasons.

## Layout

Every analog block is drawn by its own script through the shared primitives in layout/primitives.py,
and every channel bench that holds a block simulates its extraction (capacitance only). What lies in
circuits/channel.spice itself (the head termination and switches, the RC ahead of the tracker, the kit
cells at the logic interface and the wires between blocks) stays schematic, with estimated loads.

| block | script | area (um2) | plan | matching |
|---|---|---|---|---|
| core (preamp and idac) | layout/core.py | 22,841 | 20,000 | common-centroid input pair, load mirror and output stage rows; DAC unit arrays point-symmetric; feedback string segments about Rg |
| comparator | layout/comparator.py | 17,851 | 6,000 | each stage's pair interdigitated with dummies; ladder in 12 interleaved segments a side |
| tracker | layout/tracker.py | 35,772 | 20,000 | each OTA's pair and loads common-centroid; margin resistors interleaved; each shifter beside its replica |
| bias | layout/bias.py | 5,820 | 6,000 | ratio-4 units and both mirrors common-centroid; resistor string with dummies |

The areas are signoff's figures from the configurations' own runs (core.toml, comparator.toml,
tracker.toml, bias.toml) in the run named under Results; the comparator and the tracker are over the
plan's budget, since every row of the shared primitives takes its own tracks and every leaving net a
full-height strap.

![core layout](plots/core_layout.png) ![comparator layout](plots/comparator_layout.png)
![tracker layout](plots/tracker_layout.png) ![bias layout](plots/bias_layout.png)

## Results

Every row of the specification and of the project, with its limit and its worst figure at each
corner (the largest for an upper limit, the smallest for a lower one, the range for both) and
over the fixed-seed mismatch samples at tt. "transistors, core extracted" is the channel with the
drawn core's extraction and the other blocks as schematics; "transistors, schematic" is a block
bench without the core. The table is written by doc/rows.py from the run's spec/values.csv and
report.json.

<!-- rows: generated by doc/rows.py from a sign-off run; do not edit by hand -->

Figures from the fresh-clone CI run (`bash .ci/run`, empty HOME) of commit 61f7f7a, the commit that fitted the model's tracker to its bench's rig with and without noise.

| row | what | limit | tt | ss_cold | ff_hot | mismatch | from | status |
|---|---|---|---|---|---|---|---|---|
| errors_38db_20k | Bit errors, 00000001101000001, 38 dB range, 4 and 12 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| errors_28db_20k | Bit errors, 00000001101000001, 28 dB range, 12 and 36 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| errors_38db_2k | Bit errors, 00000001101000001, 38 dB range, 4 mVpp, 2 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| errors_28db_2k | Bit errors, 00000001101000001, 28 dB range, 12 mVpp, 2 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| offset_trimmed | Preamplifier output offset after calibration, magnitude, both ranges (transistors, mismatch) | at most 35 mV |  |  |  | 20.11 (40 runs) | transistors, core extracted | met |
| offset_untrimmed | Preamplifier output offset before calibration, magnitude, both ranges (transistors, mismatch, reported) | reported, in mV |  |  |  | 1.612 to 125.5 (40 runs) | transistors, core extracted | reported (stretch) |
| arm_crest | Crest arming threshold above the reference (transistors) | 55 to 85 mV | 75.88 | 73.39 | 76.68 |  | transistors, schematic | met |
| arm_trough | Trough arming threshold below the reference (transistors) | 55 to 85 mV | 77.07 | 76.06 | 76.88 |  | transistors, schematic | met |
| interval_38db | Worst crest-to-trough interval error, 38 dB range, 4 and 12 mVpp, 20 kb/s (transistors) | at most 5 % | 0.7049 | 0.6466 | 0.8032 |  | transistors, core extracted | met |
| interval_28db | Worst crest-to-trough interval error, 28 dB range, 12 and 36 mVpp, 20 kb/s (transistors) | at most 5 % | 0.6634 | 0.6461 | 0.8093 |  | transistors, core extracted | met |
| active_current | Active supply current, both ranges (transistors) | at most 100 uA | 44.8 |  |  |  | transistors, core extracted | met |
| sleep_current | Sleep supply current at 1.98 V, 80 C, fast corner (transistors) | at most 2 uA |  |  | 0.09348 |  | transistors, core extracted | met |
| model_errors | Bit errors in 100,000 random bits, swipe speed varying 20% within each record, head at 4 mVpp or more, noise from .noise (model) | at most 0 | 0 | 0 | 0 |  | model | met |
| decode_short_typical_38db | Bit errors, 110011, 38 dB range, 7 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met |
| decode_short_typical_28db | Bit errors, 110011, 28 dB range, 21 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met |
| decode_long_typical_38db | Bit errors, 00000001101000001, 38 dB range, 7 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met |
| decode_long_typical_28db | Bit errors, 00000001101000001, 28 dB range, 21 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met |
| decode_corners | Bit errors, 110011, both ranges, 12 mVpp, 20 kb/s, every corner (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| preamp_phase_margin | Preamplifier loop phase margin with its real load, both ranges (transistors) | at least 45 deg | 85.82 | 87.01 | 84.57 |  | transistors, schematic | met |
| bias_startup | Bias settling after a supply ramp of 1 us and 1 ms, and after wake-up from sleep (transistors) | at most 50 us | 0.6533 | 0.7007 | 0.6867 |  | transistors, core extracted | met |
| model_agreement | Worst difference of crest-to-trough intervals, model against transistors, as a share of the bit cell | at most 2 % | 0.2191 | 0.1829 | 0.1592 |  | model against transistors, core extracted | met |
| logic_bench | Calibration logic: failed checks of its self-checking bench around the model | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| logic_reset | Calibration logic: outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| logic_setup_slack | Calibration logic after the stock flow: worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 3993 |  |  |  | routed layout, OpenROAD | met |
| logic_hold_slack | Calibration logic after the stock flow: worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1022 |  |  |  | routed layout, OpenROAD | met |
| logic_route | Calibration logic after the stock flow: routing, DRC and antenna violations | at most 0 | 0 |  |  |  | routed layout, OpenROAD | met |
| noise_38db | Input-referred noise, 100 Hz to 50 kHz, 38 dB range, an estimate from .noise | at most 20 uV | 11.56 |  |  |  | transistors, core extracted | met (stretch) |
| errors_3mv | Bit errors, 00000001101000001, 38 dB range, 3 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met (stretch) |
| errors_first_trough | Bit errors, 110011 opening with a trough, both ranges, 12 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| two_cards | Bit errors, two 00000001101000001 cards after one calibration, the second opening on the polarity that closed the first, 38 dB, 7 mVpp, 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core extracted | met |
| swipe_errors_38db | Bit errors, a swipe slowing to 80% and back within the record (16 to 20 kb/s), read by a decoder that follows the speed, 38 dB range, 4 mVpp at its slowest (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| swipe_errors_28db | Bit errors, the same swipe, 28 dB range, 12 mVpp at its slowest (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core extracted | met |
| swipe_interval_38db | Worst crest-to-trough interval error of the swipe, 38 dB range, as a share of the local bit cell (transistors) | at most 5 % | 0.538 | 0.7233 | 0.7577 |  | transistors, core extracted | met |
| swipe_interval_28db | Worst crest-to-trough interval error of the swipe, 28 dB range, as a share of the local bit cell (transistors) | at most 5 % | 0.5246 | 0.6325 | 0.7084 |  | transistors, core extracted | met |
| active_current_corners | Active supply current after calibration, both ranges, every corner (transistors) | at most 100 uA | 44.8 | 34.11 | 58.14 |  | transistors, core extracted | met |
| swipe_during_calibration | Change of the calibration code when a 12 mVpp card is swiped during the sign decision, 38 dB range, in LSB (transistors) | at most 1 | 0 | 0 | 0 |  | transistors, core extracted | met |
| dac_span | Offset DAC full-scale span, input-referred, smaller of the two signs, both ranges (transistors) | at least 12 mV | 13.36 | 13.39 | 13.16 |  | transistors, core extracted | met |
| ready_after_reset | ready after the power-on reset that follows a supply ramp of 1 us and 1 ms, logic attached (transistors) | at most 200 us | 175.5 | 175.2 | 175.5 |  | transistors, core extracted | met |
| ready_after_wake | ready after sleep falls, logic attached (transistors) | at most 200 us | 175.4 | 175.4 | 175.3 |  | transistors, core extracted | met |
| arm_crest_mismatch | Crest arming threshold above the reference over mismatch (transistors) | 55 to 85 mV |  |  |  | 67.73 to 82.76 (20 runs) | transistors, schematic | met |
| arm_trough_mismatch | Trough arming threshold below the reference over mismatch (transistors) | 55 to 85 mV |  |  |  | 70.84 to 83.36 (20 runs) | transistors, schematic | met |
| dac_span_mismatch | Offset DAC full-scale span, input-referred, smaller of the two signs, both ranges, over mismatch (transistors) | at least 12 mV |  |  |  | 12.49 (20 runs) | transistors, core extracted | met |
| dac_monotonic | Offset DAC largest step error over the 62 steps, both ranges; under 0.5 LSB keeps it monotonic with room (transistors) | at most 0.5 LSB | 0.01263 | 0.03719 | 0.007656 |  | transistors, core extracted | met |
| dac_monotonic_mismatch | Offset DAC largest step error, both ranges, over mismatch (transistors) | at most 0.5 LSB |  |  |  | 0.3837 (20 runs) | transistors, core extracted | met |
| trim_inside_span | Search code below full scale after calibration, so that the untrimmed offset lies inside the DAC span, both ranges, over mismatch (transistors) | at least 1 LSB |  |  |  | 27 (40 runs) | transistors, core extracted | met |
| interval_38db_mismatch | Worst crest-to-trough interval error, 38 dB range, 4 mVpp, 20 kb/s, over mismatch (transistors) | at most 5 % |  |  |  | 2.222 (10 runs) | transistors, core extracted | met |
| interval_28db_mismatch | Worst crest-to-trough interval error, 28 dB range, 12 mVpp, 20 kb/s, over mismatch (transistors) | at most 5 % |  |  |  | 2.04 (10 runs) | transistors, core extracted | met |
| preamp_peaking | Preamplifier closed-loop peaking, out over inp, both ranges, on the extracted core; a two-pole loop at 45 deg of phase margin peaks by 2.3 dB (transistors) | at most 2.3 dB | 0 | 0 | 0 |  | transistors, core extracted | met |
| bias_loop_margin | Phase margin of the bias block's vref/R loop (transistors) | at least 45 deg | 77.83 | 84.21 | 70.68 |  | transistors, schematic | met |
| tracker_marks | Tracker bench: one mark per extremum, inside its own arming state, after its take-over and its extremum and within 5% of a bit cell of it, for 0.15 V and 0.48 V pulses and a run of '1' bits at 20 kb/s and 0.15 V pulses at 2 kb/s (1 when all hold; transistors) | at least 1 | 1 | 1 | 1 |  | transistors, schematic | met |
| tracker_marks_mismatch | Tracker bench marks as in tracker_marks, over fixed-seed mismatch samples (transistors) | at least 1 |  |  |  | 1 (20 runs) | transistors, schematic | met |
| tracker_delay | Tracker mark delay after the extremum of in, worst of crest and trough, 0.15 V and 0.48 V pulses at 20 kb/s (transistors) | at most 2 us | 1.529 | 1.588 | 1.756 |  | transistors, schematic | met |
| tracker_delay_mismatch | Tracker mark delay as in tracker_delay, over fixed-seed mismatch samples (transistors) | at most 2 us |  |  |  | 2.028 (20 runs) | transistors, schematic | open, pending |
| tracker_preset | Tracker hold preset, arming change to the active loop bringing its image of hold within 10 mV of in, first crest and trough, against the 2.3 us between arming and the peak of the smallest 20 kb/s pulse (transistors) | at most 2.3 us | 0.481 | 0.718 | 0.3412 |  | transistors, schematic | met |
| tracker_asymmetry | Trough marking delay less crest marking delay, 0.15 V and 0.14 V pulses at 20 kb/s (transistors) | -1 to 1 us | 0.03986 | -0.1025 | 0.1905 |  | transistors, schematic | met |
| tracker_asymmetry_mismatch | Trough less crest marking delay as in tracker_asymmetry, over fixed-seed mismatch samples (transistors) | -1 to 1 us |  |  |  | -0.582 to 0.3375 (20 runs) | transistors, schematic | met |
| tracker_droop | Drift of each hold after its 2 kb/s mark, where it holds until the next arming or sleep (transistors) | at most 0.2 mV/us | 0.008094 | 0.002808 | 0.09158 |  | transistors, schematic | met |
| tracker_step | Largest shift of any tracker mark between the bench's 0.1 us maximum step and a quarter of it (transistors) | at most 0.1 us | 0.01433 | 0.0268 | 0.0223 |  | transistors, schematic | met |
| tracker_current | Tracker supply current over the 20 kb/s pulses (transistors) | at most 15 uA | 12.96 |  |  |  | transistors, schematic | met |
| model_errors_typical_38db | Bit errors in 100,000 random bits, swipe speed varying 20% within each record, 38 dB range, 4 to 12 mVpp, noise from .noise, at typical (model) | at most 0 | 0 |  |  |  | model | met |
| tracker_marks_ss_hot | Tracker bench marks as in tracker_marks, slow transistors at 1.62 V and 80 C (transistors) | at least 1 |  | 1 at 80 C |  |  | transistors, schematic | met |
| tracker_delay_ss_hot | Tracker mark delay as in tracker_delay, slow transistors at 1.62 V and 80 C (transistors) | at most 2 us |  | 1.71 at 80 C |  |  | transistors, schematic | met |

<!-- end of rows -->
