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
| 1 | 38 dB | 4 to 12 mVpp | 0.30 to 0.91 Vpp | 37.6 dB (x75.7) | 153 kHz | 180 kHz |
| 0 | 28 dB | 12 to 36 mVpp | 0.29 to 0.87 Vpp | 27.7 dB (x24.2) | 294 kHz | 567 kHz |

The output swings are the head ranges times these gains. The gains and poles come from the model's AC runs at tt with the extracted core (model_bits run
folders tt_gain_sel_1 and tt_gain_sel_0 of the run named under Results). Over the corners the gain
holds within 0.2% (77.5 to 77.7 in the 38 dB range, preamplifier alone) and the 38 dB pole moves
from 140 kHz (ss_cold) to 231 kHz (ff_hot). The output sits at vref plus the amplified head signal.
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
ranges, whole channel with its four blocks extracted, plotted by doc/plots/plot_offset.py from the
calibrate runs.

## Sleep and wake

sleep high cuts every bias branch and leaves no DC path; the sleep current row is judged at
1.98 V, 80 C and fast transistors. The supply rows count the calibration logic, which runs in
d_cosim and draws nothing in ngspice, from the kit's Liberty at ff, 1.95 V (logic/power.py, Calibration
logic design notes): in sleep its leakage scaled from 100 C to 80 C and the clock, which keeps running,
1.55 uA (2.48 uA with the leakage at 100 C); awake 3.86 uA at every corner, at 100 C. The 80 C
leakage is an estimate from the kit's ff files at -40 C and 100 C, not a bound. The code of the last
calibration is held in sleep, and the analog share of the sleep current depends on it. When sleep falls the bias starts (row bias_startup) and a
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
(decode_long, all four blocks extracted) in the run named under Results, plotted by
doc/plots/plot_decode.py. The first mark comes 5.7 us after the head's extremum (the head's
termination, the preamplifier, the filter and the tracker each add their delay), and the
intervals agree with the head's within 0.63% of a bit cell.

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
errors in both ranges at every corner, with a worst interval error of 1.51% of a cell (38 dB,
ff_hot; 1.43% at tt), and agreed with the transistors within 0.27% (tt) to 1.58% (ff_hot) of a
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
over the fixed-seed mismatch samples at tt. "transistors, core, bias, comparator, tracker
extracted" is a bench in which every analog block it holds is simulated from its extracted layout,
with the channel's own netlist (head termination and switches, filter, kit cells and wires)
as schematic. preamp_phase_margin and bias_loop_margin open a loop inside one block, which is then
simulated from its schematic. The table is written by doc/rows.py from the run's spec/values.csv
and report.json.

The arming rows are read in the comparator bench on a 5 mV/us ramp of the comparator's input, and
the threshold rises on steeper slopes. The three-sigma rows (arm_crest_3sigma, arm_trough_3sigma,
tracker_delay_3sigma) judge the spread of the samples of another row, so their figures stand in the
second table, under the point of that row. There, two more rows cross their limits at three sigma
although every sample meets them (dac_span_mismatch in the 28 dB range and
tracker_asymmetry_mismatch). No row judges their three-sigma bounds yet, and both stand in
signoff/pending.

<!-- rows: generated by doc/rows.py from a sign-off run; do not edit by hand -->

Figures from the fresh-clone CI run (`bash .ci/run`, empty HOME) of commit a57d7ca, which drew the tracker's kit strip as a kit_row, with the core, bias, comparator and tracker all drawn.

| row | what | limit | tt | ss_cold | ff_hot | mismatch | from | status |
|---|---|---|---|---|---|---|---|---|
| errors_38db_20k | Bit errors, 00000001101000001, 38 dB range, 4 and 12 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| errors_28db_20k | Bit errors, 00000001101000001, 28 dB range, 12 and 36 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| errors_38db_2k | Bit errors, 00000001101000001, 38 dB range, 4 mVpp, 2 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| errors_28db_2k | Bit errors, 00000001101000001, 28 dB range, 12 mVpp, 2 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| offset_trimmed | Preamplifier output offset after calibration, magnitude, both ranges (transistors, mismatch) | at most 35 mV |  |  |  | 15.35 (40 runs) | transistors, core, bias, comparator, tracker extracted | met |
| offset_untrimmed | Preamplifier output offset before calibration, magnitude, both ranges (transistors, mismatch, reported) | reported, in mV |  |  |  | 0.7049 to 150.2 (40 runs) | transistors, core, bias, comparator, tracker extracted | reported (stretch) |
| arm_crest | Crest arming threshold above the reference (transistors) | 55 to 85 mV | 69.97 | 68.57 | 70.37 |  | transistors, core, bias, comparator, tracker extracted | met |
| arm_trough | Trough arming threshold below the reference (transistors) | 55 to 85 mV | 70 | 69.52 | 69.53 |  | transistors, core, bias, comparator, tracker extracted | met |
| interval_38db | Worst crest-to-trough interval error, 38 dB range, 4 and 12 mVpp, 20 kb/s (transistors) | at most 5 % | 0.7534 | 0.5815 | 1.151 |  | transistors, core, bias, comparator, tracker extracted | met |
| interval_28db | Worst crest-to-trough interval error, 28 dB range, 12 and 36 mVpp, 20 kb/s (transistors) | at most 5 % | 0.7463 | 0.5655 | 1.089 |  | transistors, core, bias, comparator, tracker extracted | met |
| active_current | Active supply current, both ranges (transistors) | at most 100 uA | 49.63 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| sleep_current | Sleep supply current at 1.98 V, 80 C, fast corner (transistors) | at most 2 uA |  |  | 1.695 |  | transistors, core, bias, comparator, tracker extracted | met |
| model_errors | Bit errors in 100,000 random bits, swipe speed varying 20% within each record, head at 4 mVpp or more, noise from .noise (model) | at most 0 | 0 | 0 | 0 |  | model | met |
| decode_short_typical_38db | Bit errors, 110011, 38 dB range, 7 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| decode_short_typical_28db | Bit errors, 110011, 28 dB range, 21 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| decode_long_typical_38db | Bit errors, 00000001101000001, 38 dB range, 7 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| decode_long_typical_28db | Bit errors, 00000001101000001, 28 dB range, 21 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| decode_corners | Bit errors, 110011, both ranges, 12 mVpp, 20 kb/s, every corner (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| preamp_phase_margin | Preamplifier loop phase margin with its real load, both ranges (transistors) | at least 45 deg | 85.53 | 86.83 | 84.15 |  | transistors, preamplifier schematic, the rest core, bias, comparator, tracker extracted | met |
| bias_startup | Bias settling after a supply ramp of 1 us and 1 ms, and after wake-up from sleep (transistors) | at most 50 us | 0.7619 | 0.8317 | 0.8246 |  | transistors, core, bias, comparator, tracker extracted | met |
| model_agreement | Worst difference of crest-to-trough intervals, model against transistors, as a share of the bit cell | at most 2 % | 0.2724 | 0.4706 | 1.578 |  | model against transistors | met |
| logic_bench | Calibration logic: failed checks of its self-checking bench around the model | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| logic_reset | Calibration logic: outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| logic_setup_slack | Calibration logic after the stock flow: worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 3993 |  |  |  | routed layout, OpenROAD | met |
| logic_hold_slack | Calibration logic after the stock flow: worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1022 |  |  |  | routed layout, OpenROAD | met |
| logic_route | Calibration logic after the stock flow: routing, DRC and antenna violations | at most 0 | 0 |  |  |  | routed layout, OpenROAD | met |
| noise_38db | Input-referred noise, 100 Hz to 50 kHz, 38 dB range, an estimate from .noise | at most 20 uV | 11.56 |  |  |  | transistors, core, bias, comparator, tracker extracted | met (stretch) |
| errors_3mv | Bit errors, 00000001101000001, 38 dB range, 3 mVpp, 2 and 20 kb/s (transistors) | at most 0 | 0 |  |  |  | transistors, core, bias, comparator, tracker extracted | met (stretch) |
| errors_first_trough | Bit errors, 110011 opening with a trough, both ranges, 12 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| two_cards | Bit errors, two 00000001101000001 cards after one calibration, the second opening on the polarity that closed the first, 38 dB, 7 mVpp, 20 kb/s (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| swipe_errors_38db | Bit errors, a swipe slowing to 80% and back within the record (16 to 20 kb/s), read by a decoder that follows the speed, 38 dB range, 4 mVpp at its slowest (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| swipe_errors_28db | Bit errors, the same swipe, 28 dB range, 12 mVpp at its slowest (transistors) | at most 0 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| swipe_interval_38db | Worst crest-to-trough interval error of the swipe, 38 dB range, as a share of the local bit cell (transistors) | at most 5 % | 0.6172 | 0.5986 | 0.9918 |  | transistors, core, bias, comparator, tracker extracted | met |
| swipe_interval_28db | Worst crest-to-trough interval error of the swipe, 28 dB range, as a share of the local bit cell (transistors) | at most 5 % | 0.6357 | 0.5916 | 1.019 |  | transistors, core, bias, comparator, tracker extracted | met |
| active_current_corners | Active supply current after calibration, both ranges, every corner (transistors) | at most 100 uA | 49.63 | 38.68 | 63.6 |  | transistors, core, bias, comparator, tracker extracted | met |
| swipe_during_calibration | Change of the calibration code when a 12 mVpp card is swiped during the sign decision, 38 dB range, in LSB (transistors) | at most 1 | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| dac_span | Offset DAC full-scale span, input-referred, smaller of the two signs, both ranges (transistors) | at least 12 mV | 13.36 | 13.39 | 13.16 |  | transistors, core, bias, comparator, tracker extracted | met |
| ready_after_reset | ready after the power-on reset that follows a supply ramp of 1 us and 1 ms, logic attached (transistors) | at most 200 us | 175.4 | 175.5 | 175.1 |  | transistors, core, bias, comparator, tracker extracted | met |
| ready_after_wake | ready after sleep falls, logic attached (transistors) | at most 200 us | 175.4 | 175.3 | 175.4 |  | transistors, core, bias, comparator, tracker extracted | met |
| arm_crest_mismatch | Crest arming threshold above the reference over mismatch (transistors) | 55 to 85 mV |  |  |  | 66.67 to 73.47 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| arm_trough_mismatch | Trough arming threshold below the reference over mismatch (transistors) | 55 to 85 mV |  |  |  | 67.42 to 73.26 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| arm_crest_3sigma | Crest arming threshold over mismatch, mean minus and plus three sigma of the 20 samples of arm_crest_mismatch (transistors) | 55 to 85 mV |  |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| arm_trough_3sigma | Trough arming threshold over mismatch, mean minus and plus three sigma of the 20 samples of arm_trough_mismatch (transistors) | 55 to 85 mV |  |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| dac_span_mismatch | Offset DAC full-scale span, input-referred, smaller of the two signs, both ranges, over mismatch (transistors) | at least 12 mV |  |  |  | 12.48 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| dac_monotonic | Offset DAC largest step error over the 62 steps, both ranges; under 0.5 LSB keeps it monotonic with room (transistors) | at most 0.5 LSB | 0.01263 | 0.03719 | 0.007656 |  | transistors, core, bias, comparator, tracker extracted | met |
| dac_monotonic_mismatch | Offset DAC largest step error, both ranges, over mismatch (transistors) | at most 0.5 LSB |  |  |  | 0.2253 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| trim_inside_span | Search code below full scale after calibration, so that the untrimmed offset lies inside the DAC span, both ranges, over mismatch (transistors) | at least 1 LSB |  |  |  | 26 (40 runs) | transistors, core, bias, comparator, tracker extracted | met |
| interval_38db_mismatch | Worst crest-to-trough interval error, 38 dB range, 4 mVpp, 20 kb/s, over mismatch (transistors) | at most 5 % |  |  |  | 2.103 (10 runs) | transistors, core, bias, comparator, tracker extracted | met |
| interval_28db_mismatch | Worst crest-to-trough interval error, 28 dB range, 12 mVpp, 20 kb/s, over mismatch (transistors) | at most 5 % |  |  |  | 2.129 (10 runs) | transistors, core, bias, comparator, tracker extracted | met |
| preamp_peaking | Preamplifier closed-loop peaking, out over inp, both ranges, on the extracted core; a two-pole loop at 45 deg of phase margin peaks by 2.3 dB (transistors) | at most 2.3 dB | 0 | 0 | 0 |  | transistors, core, bias, comparator, tracker extracted | met |
| bias_loop_margin | Phase margin of the bias block's vref/R loop (transistors) | at least 45 deg | 77.83 | 84.21 | 70.68 |  | transistors, bias block schematic, the rest core, bias, comparator, tracker extracted | met |
| tracker_marks | Tracker bench: one mark per extremum, inside its own arming state, after its take-over and its extremum and within 5% of a bit cell of it, for 0.15 V and 0.48 V pulses and a run of '1' bits at 20 kb/s and 0.15 V pulses at 2 kb/s (1 when all hold; transistors) | at least 1 | 1 | 1 | 1 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_marks_mismatch | Tracker bench marks as in tracker_marks, over fixed-seed mismatch samples (transistors) | at least 1 |  |  |  | 0 (20 runs) | transistors, core, bias, comparator, tracker extracted | open, pending |
| tracker_delay | Tracker mark delay after the extremum of in, worst of crest and trough, 0.15 V and 0.48 V pulses at 20 kb/s (transistors) | at most 2 us | 1.669 | 1.699 | 1.579 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_delay_mismatch | Tracker mark delay as in tracker_delay, over fixed-seed mismatch samples (transistors) | at most 2 us |  |  |  | 1.919 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| tracker_delay_3sigma | Tracker mark delay as in tracker_delay, mean plus three sigma over fixed-seed mismatch samples (transistors) | at most 2 us |  |  |  |  | transistors, core, bias, comparator, tracker extracted | open, pending |
| tracker_preset | Tracker hold preset, arming change to the active loop bringing its image of hold within 10 mV of in, first crest and trough, against the 2.3 us between arming and the peak of the smallest 20 kb/s pulse (transistors) | at most 2.3 us | 0.5963 | 1.086 | 0.4043 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_asymmetry | Trough marking delay less crest marking delay, 0.15 V and 0.14 V pulses at 20 kb/s (transistors) | -1 to 1 us | 0.05831 | -0.01049 | 0.2813 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_asymmetry_mismatch | Trough less crest marking delay as in tracker_asymmetry, over fixed-seed mismatch samples (transistors) | -1 to 1 us |  |  |  | -0.6797 to 0.7374 (20 runs) | transistors, core, bias, comparator, tracker extracted | met |
| tracker_droop | Drift of each hold after its 2 kb/s mark, where it holds until the next arming or sleep (transistors) | at most 0.2 mV/us | 0.01107 | 0.004564 | 0.1819 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_step | Largest shift of any tracker mark between the bench's 0.1 us maximum step and a quarter of it (transistors) | at most 0.1 us | 0.027 | 0.0092 | 0.046 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_overshoot | Take-over overshoot of each tracker loop at the 2 kb/s arming, beyond the gap at which the loop then tracks, as a share of that side's mark margin, larger side (transistors) | at most 0.5 | 0.1715 | 0.1844 | 0.311 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_overshoot_mismatch | Take-over overshoot share as in tracker_overshoot, over fixed-seed mismatch samples (transistors) | at most 0.5 |  |  |  | 0.6349 (20 runs) | transistors, core, bias, comparator, tracker extracted | open, pending |
| tracker_loop_overshoot | Overshoot of each tracker loop after a 2 mV and a 30 mV step of in while it tracks a 0.5 mV/us ramp, as a share of that side's mark margin, larger side (transistors) | at most 0.5 | 0.05082 | 0.01703 | 0.1179 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_slow_marks | Tracker marks of 0.15 V pulses at 0.4 kb/s: one mark per extremum, inside its own arming state, after its extremum and within 5% of a bit cell of it (1 when all hold; transistors) | at least 1 | 1 | 1 | 1 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_slow_marks_mismatch | Tracker marks at 0.4 kb/s as in tracker_slow_marks, over fixed-seed mismatch samples (transistors) | at least 1 |  |  |  | 0 (20 runs) | transistors, core, bias, comparator, tracker extracted | open, pending |
| tracker_slow_step | Largest shift of either 0.4 kb/s mark delay between the slow bench's 1 us maximum step and a quarter of it; 1 us is 0.04% of the 2.5 ms cell and a quarter of the logic clock's period (transistors) | at most 1 us | 0.081 | 0.017 | 0.122 |  | transistors, core, bias, comparator, tracker extracted | met |
| tracker_current | Tracker supply current over the 20 kb/s pulses (transistors) | at most 15 uA | 13 |  |  |  | transistors, core, bias, comparator, tracker extracted | met |
| model_errors_typical_38db | Bit errors in 100,000 random bits, swipe speed varying 20% within each record, 38 dB range, 4 to 12 mVpp, noise from .noise, at typical (model) | at most 0 | 0 |  |  |  | model | met |
| tracker_marks_ss_hot | Tracker bench marks as in tracker_marks, slow transistors at 1.62 V and 80 C (transistors) | at least 1 |  |  |  |  | transistors, core, bias, comparator, tracker extracted | open, pending |
| tracker_delay_ss_hot | Tracker mark delay as in tracker_delay, slow transistors at 1.62 V and 80 C (transistors) | at most 2 us |  |  |  |  | transistors, core, bias, comparator, tracker extracted | open, pending |

Mismatch rows: the spread of their samples at each point, sigma with n - 1.

| row | point | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit | three sigma |
|---|---|---|---|---|---|---|---|---|
| offset_trimmed | tt gain_sel=0 | 20 | 2.229 | 1.602 | -2.578 | 7.036 | at most 35 mV | inside |
| offset_trimmed | tt gain_sel=1 | 20 | 7.133 | 4.711 | -7.001 | 21.27 | at most 35 mV | inside |
| offset_untrimmed | tt gain_sel=0 | 20 | 18.6 | 12.31 | -18.33 | 55.54 | reported, in mV | inside |
| offset_untrimmed | tt gain_sel=1 | 20 | 58.23 | 38.56 | -57.44 | 173.9 | reported, in mV | inside |
| arm_crest_mismatch | tt | 20 | 70.32 | 1.967 | 64.42 | 76.22 | 55 to 85 mV | inside |
| arm_trough_mismatch | tt | 20 | 70.5 | 1.739 | 65.28 | 75.71 | 55 to 85 mV | inside |
| dac_span_mismatch | tt gain_sel=0 | 10 | 13.21 | 0.4452 | 11.88 | 14.55 | at least 12 mV | crosses the limit |
| dac_span_mismatch | tt gain_sel=1 | 10 | 13.63 | 0.461 | 12.25 | 15.02 | at least 12 mV | inside |
| dac_monotonic_mismatch | tt gain_sel=0 | 10 | 0.1465 | 0.04618 | 0.007933 | 0.285 | at most 0.5 LSB | inside |
| dac_monotonic_mismatch | tt gain_sel=1 | 10 | 0.1465 | 0.04619 | 0.007906 | 0.285 | at most 0.5 LSB | inside |
| trim_inside_span | tt gain_sel=0 | 20 | 29.3 | 1.302 | 25.39 | 33.21 | at least 1 LSB | inside |
| trim_inside_span | tt gain_sel=1 | 20 | 29.35 | 1.182 | 25.8 | 32.9 | at least 1 LSB | inside |
| interval_38db_mismatch | tt bitrate=20000 gain_sel=1 head_mvpp=4 | 10 | 0.9098 | 0.4724 | -0.5075 | 2.327 | at most 5 % | inside |
| interval_28db_mismatch | tt bitrate=20000 gain_sel=0 head_mvpp=12 | 10 | 0.8711 | 0.4881 | -0.5932 | 2.335 | at most 5 % | inside |
| tracker_marks_mismatch | tt | 20 | 0.95 | 0.2236 | 0.2792 | 1.621 | at least 1 | crosses the limit |
| tracker_delay_mismatch | tt | 20 | 1.63 | 0.1596 | 1.151 | 2.109 | at most 2 us | crosses the limit |
| tracker_asymmetry_mismatch | tt | 20 | 0.01091 | 0.3325 | -0.9866 | 1.008 | -1 to 1 us | crosses the limit |
| tracker_overshoot_mismatch | tt | 20 | 0.2178 | 0.1093 | -0.1102 | 0.5458 | at most 0.5 | crosses the limit |
| tracker_slow_marks_mismatch | tt | 20 | 0.9 | 0.3078 | -0.02338 | 1.823 | at least 1 | crosses the limit |

<!-- end of rows -->
