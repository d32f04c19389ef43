# quest-stripe

quest-stripe is one read channel of a magnetic-stripe card reader front end on SKY130. It takes the
read head's signal and delivers crest and trough pulses, whose rising edges mark the extrema of the
head signal, to the chip's F2F decoder. It runs from 1.62 to 1.98 V over -30 to 80 C, reads heads
of 4 to 36 mVpp in two gain ranges at 2 to 20 kb/s, and calibrates its own offset at wake-up and on
every range change with a successive-approximation search that drives a bidirectional current DAC.

```
              head (R-L)  term    switch (open during cal)
  emf --300R--5mH--+-- head --+--[sw]-- inp --+-------------------+
                   |          |               | preamp, 38/28 dB  |--- out --+--> comparator --> arm_crest, arm_trough
  vref ------------+-- 10k ---+-- [tie] ------|  Rf, Rg (gain_sel)|          |    (vref +/- 70 mV; cmp at vref in cal)
                                              +--- fb <-- idac ---+          +--> tracker --> crest, trough --[and ready]--> pins
  bias: beta multiplier with start-up, vref/R references; sleep cuts every branch
  sar_cal (SystemVerilog, run through d_cosim): cmp, arm states -> sign, mag[4:0], half, cal, ready, disarm
```

## Blocks

| block | file | function |
|---|---|---|
| preamp | circuits/preamp.spice | two-stage Miller amplifier, NMOS input pair, non-inverting, res_high_po feedback switched by gain_sel |
| idac | circuits/idac.spice | sign and five magnitude bits of binary-weighted 45 nA unit sources into fb, half-unit source for the search |
| core | circuits/core.spice | preamp and idac, the block to be drawn |
| comparator | circuits/comparator.spice | three comparators against vref and vref +/- 70 mV, three-state arming latch cleared by cal and disarm |
| tracker | circuits/tracker.spice | closed-loop peak detectors: an NMOS and a PMOS follower, each driven by an OTA, on a hold capacitor a side that waits at a replica level outside its arming state; mark comparators with a fixed margin |
| bias | circuits/bias.spice | beta multiplier with start-up and power-down, vref/R currents for the DAC and the thresholds |
| channel | circuits/channel.spice | the top: head termination and switches, kit standard-cell buffers at the logic interface, wire loads |
| sar_cal | logic/sar_cal.sv | calibration search, ready, and the arming time-out that returns the latch to idle after 1 ms |

## Pins

| pin | direction | function |
|---|---|---|
| head | in | read head, the other head terminal returns to vref |
| vref | in | 0.9 V reference |
| clk | in | 250 kHz logic clock |
| rst_n | in | power-on reset, low resets sar_cal |
| sleep | in | high powers the channel down |
| gain_sel | in | 1 selects 38 dB (4 to 12 mVpp heads), 0 selects 28 dB (12 to 36 mVpp) |
| crest, trough | out | rising edge marks a crest or a trough; both low while ready is low |
| ready | out | calibrated; low during calibration, and at once on sleep or a range change |

The head model is a series 300 ohm and 5 mH driven by its EMF. The EMF records are written in bit
cells and units of head_mvpp by benches/stimulus.py (benches/stimuli/, generated and committed).

## Results

All figures are from one fresh-clone `bash .ci/run` of the commit that added the tracker rows at
the crossing ss_hot: `signoff run signoff/core.toml` (the drawn core alone) and then
`signoff run signoff/channel.toml` at tt, ss_cold and ff_hot, with mismatch rows over fixed-seed
samples at tt. Every channel bench that holds the core (preamp and idac) simulates its extracted
layout; the comparator, tracker, bias and kit cells are simulated from their schematics, and so
is preamp_loop, which opens the loop inside the preamplifier. The run ended in SIGNOFF OPEN: the
rows still open stand in signoff/pending.

| row (specification) | limit | tt | worst | status |
|---|---|---|---|---|
| bit errors, long record, 20 kb/s, both ranges, both range ends | 0 | 0 | 0 at every corner | met |
| bit errors, long record, 2 kb/s, 4 mVpp (38 dB) and 12 mVpp (28 dB) | 0 | 0 | 0 at every corner | met |
| bit errors, short and long records at 7 and 21 mVpp, 2 and 20 kb/s (typical) | 0 | 0 | | met |
| bit errors, short record, 12 mVpp, 20 kb/s, every corner | 0 | 0 | 0 | met |
| interval error, 38 dB, 20 kb/s | 5% | 0.17% | 1.12% at ff_hot, 12 mVpp | met |
| interval error, 28 dB, 20 kb/s | 5% | 0.20% | 0.89% at ff_hot, 36 mVpp | met |
| offset after calibration, 20 mismatch samples, both ranges | 35 mV | | 20.1 mV | met |
| offset before calibration, 20 mismatch samples (reported) | | 1.6 to 125.5 mV | | |
| crest / trough arming threshold | 55 to 85 mV | 75.9 / 77.1 mV | 73.4 to 77.1 mV | met |
| active supply current | 100 uA | 44.8 uA | | met |
| sleep current, ff_hot | 2 uA | | 0.093 uA | met |
| preamplifier phase margin, both ranges (schematic) | 45 deg | 85.8 deg | 84.6 deg at ff_hot | met |
| bias settling, ramps of 1 us and 1 ms, wake-up | 50 us | 0.65 us | 0.70 us | met |
| input noise, 38 dB (stretch, .noise estimate) | 20 uVrms | 11.6 uVrms | | met |
| bit errors at 3 mVpp, 2 and 20 kb/s (stretch) | 0 | 0 | | met |
| model rows | | | | pending |

The project's own rows, each from a finding of the design review:

| row | limit | tt | worst | status |
|---|---|---|---|---|
| short record opening with a trough, 12 mVpp, 20 kb/s | 0 errors | 0 | 0 | met |
| two cards after one calibration, the second opening on the polarity that closed the first | 0 errors | 0 | | met |
| swipe slowing to 80% and back within the record, both ranges, read by a speed-following decoder | 0 errors, 5% | 0, 0.23% | 0, 0.49% at ff_hot | met |
| calibration code moved by a card swiped during the sign decision | 1 LSB | 0 | 0 | met |
| offset DAC span, input-referred, both ranges | 12 mV | 13.36 mV | 13.16 mV at ff_hot | met |
| offset DAC span, 10 mismatch samples a range | 12 mV | | 12.49 mV | met |
| offset DAC largest step error, corners and 10 mismatch samples a range | 0.5 LSB | 0.013 | 0.38 (mismatch) | met |
| search code headroom after calibration, 20 mismatch samples a range | 1 LSB | | 27 LSB | met |
| arming thresholds, 20 mismatch samples | 55 to 85 mV | | 67.7 to 83.4 mV | met |
| interval error, 10 mismatch samples a range, low end, 20 kb/s | 5% | | 1.33% | met |
| active current, both ranges, every corner | 100 uA | 44.8 uA | 58.1 uA at ff_hot | met |
| preamplifier closed-loop peaking, extracted core | 2.3 dB | 0 dB | 0 dB | met |
| ready after a reset that follows a 1 us or 1 ms supply ramp, and after wake-up | 200 us | 175.3 us | 175.3 us | met |
| bias vref/R loop phase margin | 45 deg | 77.8 deg | 70.7 deg at ff_hot | met |
| tracker marks: one per extremum, after it, in its own arming state | 1 | 1 | 1, and in all 20 samples | met |
| tracker mark delay after the extremum, 150 and 480 mV at 20 kb/s | 2 us | 1.54 us | 1.72 us at ff_hot | met |
| tracker mark delay, 20 mismatch samples | 2 us | | 2.03 us in sample 2 | open |
| tracker marks and mark delay at ss_cold moved to 80 C (the crossing ss_hot) | 1, 2 us | | 1, 1.73 us | met |
| tracker crest/trough asymmetry, corners and 20 mismatch samples | +/-1 us | 0.05 us | -0.64 to 0.39 us | met |
| tracker preset, droop, step shift, current | 2.3 us, 0.2 mV/us, 0.1 us, 15 uA at tt | 0.48 us, 0.008, 0.021, 13.0 uA | 0.69 us, 0.092, 0.026 | met |

The drawn core, `signoff run signoff/core.toml` in the same CI run: DRC clean with the kit's
KLayout deck and Magic's rules, LVS of 257 devices and 17 ports, 4,359 fF of extracted wiring,
39,973 um², DAC span 13.16 to 13.81 mV on the extracted core, and the planted fault (a dummy joined
into the input pair) caught by LVS. The channel's planted fault (the NMOS bank's sign switch on the
wrong polarity, drawn again into the layout) is caught by the dac_span row.

The calibration logic through the stock OpenROAD flow (sky130hd, the slow and fast Liberty corners
with a 5% derate), from `signoff sim signoff/channel.toml logic_flow --corner tt` on the commit that
added it, ahead of a CI run: 3993.83 ns of setup slack and 0.208 ns of hold slack at the worse
corner, no routing, antenna, slew or capacitance violations and no unrouted net, 208 cells on a die
of 61.9 by 61.9 um (extracted layout). The Logic flow design notes hold the figures of each corner.

The calibration logic's bench and reset test were not part of that CI run. They were run alone,
RTL in Icarus against a behavioural model of the channel, with `signoff sim signoff/channel.toml
logic_bench --corner tt -j 1` (`make logic-bench` runs the same command script): 0 failures in
253,521 check runs over 1,014 calibrations (row logic_bench), and 0 unknown output bits in 706,560
(row logic_reset). The planted logic fault (ready raised before cal falls), applied to a copy of
the project and run there with logic/bench.py, gave 6,307 failures.
The calibration logic design notes hold the checks, the model and a bug that the bench found.

![core layout](doc/plots/core_layout.png)

The core as drawn by layout/core.py (`make layout`), rendered from build/layout/core.gds by
doc/plots/plot_core_layout.py.

The crossings of the ranges that the three corners do not reach (slow transistors hot, fast
transistors cold at either supply, passives against transistors) run outside CI with `make
crossings`; the Crossings document holds its last run. There, every row is met except the
tracker's mark delay at ff_hot_high_rc, 2.06 us for the 0.48 V trough, which stands in
signoff/pending under the project key crossing-tracker-delay.

![decoding at typical](doc/plots/decode_long_tt_20k.png)

The long record at tt, 38 dB range, 7 mVpp, 20 kb/s, from the run folder of that CI run
(decode_long, core extracted), plotted by doc/plots/plot_decode.py: every crest and trough is
marked about 2.6 us after the head's extremum (the first mark; the head's termination and the
preamplifier add their own delay to the tracker's), and the intervals agree within 0.14% of a bit
cell.

## Sign-off

The project needs the `signoff` command, installed on the machine image, which judges every row of
the specification from the project's own benches. Only a run whose last line is `SIGNOFF PASS` is
signed off. Rows that are not met yet stand in signoff/pending with their best figure and reason,
and CI prints them; a run with open rows ends in `SIGNOFF OPEN`.

## Use

Two commands do all the set-up and work on a fresh machine of this kind (ngspice, Icarus Verilog and
signoff on the image; Python packages from PyPI):

| command | what it does |
|---|---|
| `make decode` | decodes the 00000001101000001 record at typical, 38 dB range, 7 mVpp, 20 kb/s, and prints bit_errors and interval_error_pct |
| `bash .ci/run` | the test command: installs the Python packages, builds the logic and the core's layout, runs pytest, then `signoff run signoff/core.toml` and `signoff run signoff/channel.toml`, each whole |
| `make layout` | draws the core (preamp and idac) into build/layout/core.gds |
| `make flow` | runs sar_cal through the stock OpenROAD flow into build/flow and prints its slack and violations |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make logic-bench` | runs the calibration logic's self-checking bench and reset test into build/logic_bench, and prints failures and unknown_outputs |

`make tables` rewrites the gm/ID tables in sizing/tables from the kit's models, and `make stimuli`
rewrites the head records.

## Speed

Measured on this machine (8 cores), as a benchmark rather than a timed test:

| what | figure | run |
|---|---|---|
| wall time of the whole CI run | 26 min 40 s (192 CPU minutes) | `bash .ci/run` in a fresh clone with an empty HOME |
| the same, one commit later (only the step bench's measure names changed; every figure the same) | 33 min 57 s (250 CPU minutes) | the same; each run was slower, the 2 kb/s long record at tt 366 s against 219 s, so the machine's speed varied between the two |
| CPU time of the longest transient, decode_two (two cards, tt, 38 dB, 7 mVpp, 20 kb/s, 20,988 accepted points) | 167 s | its run deck from the CI run before (same circuits and deck), run again alone with one ngspice thread |
| CPU time of a 2 kb/s record, decode_long (tt, 28 dB, 21 mVpp, 11.3 ms, 12,879 accepted points) | 153 s | the same way |
| time points a clock period beyond the maximum step's own grid, 2 kb/s (1 us step) | 0.6 (12% of the points) | accepted points of decode_long tt, 38 dB, 4 mVpp in the CI run before |
| the same, 20 kb/s (0.25 us step) | 6.4 (29% of the points) | the same record at 20 kb/s |

The last two rows count every accepted point that the maximum step's grid does not account for,
so they bound the cost of the clock's edges from above; the rest of such points fall at the
channel's own events. The clock runs through every record at 250 kHz.

## Documents

In doc/: the Design review table holds the findings of the design review with their fixes and
covering tests, the Crossings document the last run at the crossings of the ranges, and the design
notes of each block (notes/) the design failures met there, with cause and fix.
