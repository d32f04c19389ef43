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
| tracker | circuits/tracker.spice | NMOS and PMOS followers on a hold capacitor, preset at each arming change, crest and trough marks |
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

All figures are from the schematic (no layout is drawn yet) and from one run of `bash .ci/run`
(`signoff run signoff/channel.toml` at tt, ss_cold and ff_hot) in a fresh clone of this commit.
Rows not met stand in signoff/pending.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| bit errors, long record, 20 kb/s, both ranges, both range ends | 0 | 0 | 0 | met |
| bit errors, long record, 2 kb/s, 4 mVpp (38 dB) and 12 mVpp (28 dB) | 0 | 0 | 16 at ff_hot | pending |
| bit errors, short and long records at 7 and 21 mVpp, 2 and 20 kb/s (typical) | 0 | 0 | | met |
| bit errors, short record, 12 mVpp, 20 kb/s, every corner | 0 | 0 | 0 | met |
| interval error, 38 dB, 20 kb/s | 5% | 2.5% | 8.0% at ff_hot, 4 mVpp | pending |
| interval error, 28 dB, 20 kb/s | 5% | 2.3% | 8.7% at ff_hot, 12 mVpp | pending |
| offset after calibration, 20 mismatch samples, both ranges | 35 mV | 17.4 mV | | met |
| offset before calibration (reported) | | 1.2 to 140.5 mV | | |
| crest / trough arming threshold | 55 to 85 mV | 75.9 / 77.0 mV | 73.3 to 77.0 mV | met |
| active supply current | 100 uA | 33.1 uA | | met |
| sleep current, ff_hot | 2 uA | | 0.15 uA | met |
| preamplifier phase margin, both ranges | 45 deg | 85.9 deg | 85.1 deg | met |
| bias settling, ramps of 1 us and 1 ms, wake-up | 50 us | 0.65 us | 0.70 us | met |
| input noise, 38 dB (stretch, .noise estimate) | 20 uVrms | 11.2 uVrms | | met |
| bit errors at 3 mVpp (stretch) | 0 | 11 at 2 kb/s | | missed |
| model rows, logic bench, reset test and flow | | | | not built, pending |

The project's own rows, each from a finding of the design review:

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| short record opening with a trough, 12 mVpp, 20 kb/s | 0 errors | 0 | 0 | met |
| two cards after one calibration, the second opening on the polarity that closed the first | 0 errors | 0 | | met |
| calibration code moved by a card swiped during the sign decision | 1 LSB | 0 | 0 | met |
| offset DAC span, input-referred, both ranges | 12 mV | 12.59 mV | 12.38 mV at ss_cold | met |
| ready after a reset that follows a 1 us or 1 ms supply ramp, and after wake-up | 200 us | 174 us | 174 us | met |
| bias vref/R loop phase margin | 45 deg | 77.8 deg | 70.7 deg | met |
| tracker bench: marks, preset, crest/trough asymmetry, droop | see channel.toml | preset 0.15 us, asymmetry -0.52 us | void at ff_hot | pending |

![decoding at typical](doc/plots/decode_long_tt_20k.png)

The long record at tt, 38 dB range, 7 mVpp, 20 kb/s (schematic, `signoff sim signoff/channel.toml
decode_long --corner tt`, plotted by doc/plots/plot_decode.py from that run's folder): every crest
and trough is marked about 6 us after the head's extremum, and the intervals agree within 1.2% of a
bit cell.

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
| `bash .ci/run` | the test command: installs the Python packages, builds the logic, runs pytest, then `signoff run signoff/channel.toml` whole |

`make tables` rewrites the gm/ID tables in sizing/tables from the kit's models, and `make stimuli`
rewrites the head records.

## Speed

Measured on this machine (8 cores), as a benchmark rather than a timed test:

| what | figure | run |
|---|---|---|
| CPU time of the longest transient, decode_long at 2 kb/s (tt, 38 dB, 4 mVpp, 11.3 ms of circuit time, about 104,000 time points) | 735 s | `signoff sim ... decode_long --corner tt`, one ngspice thread |
| wall time of the whole CI run on 8 cores | 33 min 13 s (222 CPU minutes) | `bash .ci/run` in a fresh clone with an empty HOME |

The CI run is above the 30 minutes it aims at. The 2 kb/s records set its length: nine of them
run at 12 to 17 minutes each, in parallel with everything else. The clock edges of the calibration logic account for most time points, since the
250 kHz clock runs through the whole record.

## Documents

doc/design_review.rst holds the findings of the design review with their fixes and covering tests,
and doc/notes/ the design failures met in each block, with cause and fix.
