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
                                              +--- fb <-- idac ---+          +--[RC 46 kHz]--> tracker --> crest, trough --[and ready]--> pins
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
| channel | circuits/channel.spice | the top: head termination and switches, the RC between the preamplifier and the tracker, kit standard-cell buffers at the logic interface, wire loads |
| sar_cal | logic/sar_cal.sv | calibration search, ready, and the arming time-out that returns the latch to idle after 1 ms; its bench, reset test (logic/*_tb.sv) and stock-flow script (logic/flow.py, logic/flow/) |
| model | model/ | the channel as equations, with its parameters from block simulations at each corner (model_bits, model_agree) |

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

The Datasheet holds every row of the specification and of the project with its
limit and its worst figure at tt, ss_cold and ff_hot and over the fixed-seed mismatch samples,
each marked as model, transistors (with the drawn core extracted, or a block bench on
schematics), RTL or routed layout. Its figures and the summary below come from one fresh-clone
`bash .ci/run` of the commit that fitted the model's tracker to its bench's rig with and without
noise: `signoff run
signoff/core.toml` (the drawn core alone) ended in SIGNOFF PASS, and `signoff run
signoff/channel.toml` in SIGNOFF OPEN, with one row open in signoff/pending. Every channel bench
that holds the core simulates its extracted layout; the comparator, tracker, bias and kit cells
are simulated from their schematics, and so is preamp_loop, which opens the loop inside the
preamplifier.

| row (specification) | limit | tt | worst | status |
|---|---|---|---|---|
| bit errors, long record, 20 kb/s at both range ends and 2 kb/s at the low end, both ranges | 0 | 0 | 0 at every corner | met |
| interval error, 20 kb/s, 38 dB / 28 dB | 5% | 0.70% / 0.66% | 0.80% / 0.81% at ff_hot | met |
| offset after calibration, 20 mismatch samples a range (before: 1.6 to 125.5 mV) | 35 mV | | 20.1 mV | met |
| crest / trough arming threshold | 55 to 85 mV | 75.9 / 77.1 mV | 73.4 to 77.1 mV | met |
| active supply current / sleep current at ff_hot | 100 uA / 2 uA | 44.8 uA | 0.093 uA | met |
| bit errors in 100,000 random bits a range, swipe speed changing by 20% (model) | 0 | 0 | 0 at every corner | met |
| model against transistors, crest-to-trough intervals | 2% of a cell | 0.22% | 0.22% at tt | met |
| calibration logic bench failures / unknown outputs after reset (RTL) | 0 / 0 | 0 / 0 | | met |
| logic after the stock flow: setup / hold slack, violations (routed layout) | 0 ns, 0 | 3993.1 / 0.102 ns, 0 | | met |
| preamplifier phase margin / bias settling | 45 deg / 50 us | 85.8 deg / 0.65 us | 84.6 deg / 0.70 us | met |
| input noise, 38 dB (stretch, .noise estimate) | 20 uVrms | 11.6 uVrms | | met |
| tracker mark delay over 20 mismatch samples (project row) | 2 us | | 2.03 us in sample 2 | open |

The planted faults, each run by the faults check of the same runs: in the core, a dummy joined into
the input pair (caught by LVS); in the channel, the NMOS bank's sign switch on the wrong polarity,
drawn again into the layout (caught by dac_span), the upper arming ladder segment drawn 594 um
long in place of 294 um (the model's comparator run finds the crest threshold at 146 mV and the
model row model_errors_typical_38db fails with 12,770 bit errors), and
ready raised before cal falls (caught by logic_bench).

The drawn core, in the same CI run: DRC clean with the kit's KLayout deck and Magic's rules, LVS of 257 devices and 17
ports, 4,359 fF of extracted wiring, 39,973 um². The core has since been compacted to 22,841 um² with 2,255 fF of
wiring, from `signoff run signoff/core.toml` alone, which ended in SIGNOFF PASS (Core layout design notes, "Results");
the channel configuration has not been run whole on it.

![core layout](doc/plots/core_layout.png)

The core as drawn by layout/core.py (`make layout`), rendered from build/layout/core.gds by
doc/plots/plot_layout.py.

The crossings of the ranges that the three corners do not reach (slow transistors hot, fast
transistors cold at either supply, passives against transistors) run outside CI with `make
crossings`; the Crossings document holds its last run. There, every row is met except the
tracker's mark delay at ff_hot_high_rc, 2.09 us for the 0.48 V trough, which stands in
signoff/pending under the project key crossing-tracker-delay.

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
| `bash .ci/run` | the test command: installs the Python packages, builds the logic and the drawn blocks, runs pytest, then `signoff run` on signoff/core.toml, comparator.toml, tracker.toml, bias.toml and channel.toml, each whole |
| `make layout` | draws the core (preamp and idac), the comparator, the tracker and the bias block into build/layout/ |
| `make flow` | runs sar_cal through the stock OpenROAD flow into build/flow and prints its slack and violations |
| `make model` | runs the model's 100,000 random bits in both ranges and its agreement with the transistor channel at typical, and prints their figures |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make logic-bench` | runs the calibration logic's self-checking bench and reset test into build/logic_bench, and prints failures and unknown_outputs |

`make tables` rewrites the gm/ID tables in sizing/tables from the kit's models, and `make stimuli`
rewrites the head records.

## Speed

Measured on this machine (8 cores), as a benchmark rather than a timed test:

| what | figure | run |
|---|---|---|
| wall time of the whole CI run | 22 min 16 s | `bash .ci/run` in a fresh clone of the commit named under Results, with an empty HOME |
| summed duration of the channel's 231 sign-off runs in that CI run | 148 min | each run folder's first to last file |
| the same CI run of the commit that wrote the datasheet and README from it (docs and a make target only; every figure the same) | 24 min 7 s | the same |
| the same CI run two and one commits earlier (the model's tracker then fitted to one noisy run; every transistor figure the same) | 19 min 18 s, 20 min 0 s | the same |
| CPU time of a 20 kb/s long record at tt, before and after KLU | 78 s and 64 s | its run deck from an earlier CI run, run alone with one ngspice thread |

KLU, in the channel's and the tracker's decks, solves the channel's matrix about a fifth faster
than ngspice's default solver with the same marks (the record above kept its 22 marks, 0 bit
errors and its interval error within 0.06% of a cell). The clock runs through every record at
250 kHz.

## Documents

In doc/: the Datasheet (its row table written by doc/rows.py and its plots by doc/plots/plot_*.py
from the CI run's folders), the Design review table with the findings of the
design review and of the model and logic bench, their fixes and covering tests, the Crossings
document with the last run at the crossings of the ranges, and the design notes of each block
(notes/) with the design failures met there, their cause and fix. The Channel model design notes
describe the model and its limits.
