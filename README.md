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

The Datasheet holds every row of the specification and of the project with its limit and its
worst figure at tt, ss_cold and ff_hot and over the fixed-seed mismatch samples, each marked as
model, transistors, RTL or routed layout. Its figures and the summary below come from one
fresh-clone `bash .ci/run` (empty HOME) of commit a57d7ca, with the core, bias, comparator and
tracker all drawn. In that run `signoff run` ended in SIGNOFF PASS on signoff/core.toml,
comparator.toml, tracker.toml and bias.toml, and in SIGNOFF OPEN on signoff/channel.toml. Every
row of the specification is met, and six of the project's tracker rows are open in
signoff/pending. Every channel bench simulates the four analog blocks from their extracted
layouts. The channel's own netlist (head termination and switches, the filter ahead of the
tracker, the kit cells at the logic interface and the wires between blocks) stays schematic, and
preamp_loop and bias_loop simulate the block whose loop they open from its schematic.

| row (specification) | limit | tt | worst | status |
|---|---|---|---|---|
| bit errors, long record, 20 kb/s at both range ends and 2 kb/s at the low end, both ranges | 0 | 0 | 0 at every corner | met |
| interval error, 20 kb/s, 38 dB / 28 dB | 5% | 0.75% / 0.75% | 1.15% / 1.09% at ff_hot | met |
| offset after calibration, 20 mismatch samples a range (before: 0.7 to 150.2 mV) | 35 mV | | 15.4 mV | met |
| crest / trough arming threshold, 5 mV/us ramp | 55 to 85 mV | 70.0 / 70.0 mV | 68.6 to 70.4 mV over the corners, 64.4 to 76.2 mV at three sigma of mismatch | met |
| active supply current / sleep current at ff_hot, calibration logic counted | 100 uA / 2 uA | 49.6 uA | 63.6 uA at ff_hot / 1.70 uA | met |
| bit errors in 100,000 random bits a range, swipe speed changing by 20% (model) | 0 | 0 | 0 at every corner | met |
| model against transistors, crest-to-trough intervals | 2% of a cell | 0.27% | 1.58% at ff_hot | met |
| calibration logic bench failures / unknown outputs after reset (RTL) | 0 / 0 | 0 / 0 | | met |
| logic after the stock flow: setup / hold slack, violations (routed layout) | 0 ns, 0 | 3993.1 / 0.102 ns, 0 | | met |
| preamplifier phase margin / bias settling | 45 deg / 50 us | 85.5 deg / 0.76 us | 84.2 deg / 0.83 us | met |
| input noise, 38 dB (stretch, .noise estimate) | 20 uVrms | 11.6 uVrms | | met |

The arming threshold rises on steeper slopes of the comparator's input. The open rows are the
drawn tracker's over mismatch (marks at 2 kb/s and 0.4 kb/s, take-over overshoot, mark delay at
three sigma) and its bench at slow transistors, 1.62 V and 80 C, which gives no value with the
comparator and tracker both extracted. signoff/pending gives each best figure. It also lists two
mismatch rows that every sample meets but whose three-sigma bounds cross their limits
(dac_span_mismatch in the 28 dB range, tracker_asymmetry_mismatch), which no row judges yet.

The planted faults, each run by the faults check of the same run: in the core, a dummy joined into
the input pair, and in the comparator, a ladder segment drawn short (both caught by LVS); in the
channel, the NMOS bank's sign switch on the wrong polarity, drawn again into the layout (caught by
dac_span), the upper arming ladder segments drawn 47.19 um long in place of 22.19 um (the model's
comparator run finds the crest threshold at 141 mV and the model row model_errors_typical_38db
fails with 7,418 bit errors), and ready raised before cal falls (caught by logic_bench).

The four drawn blocks, in the same run: DRC clean with the kit's KLayout deck and Magic's rules
(density and antenna rules were not run), and LVS clean.

| block | devices, ports (LVS) | extracted wiring | area |
|---|---|---|---|
| core | 257, 17 | 2,255 fF | 22,841 um² |
| comparator | 181, 12 | 1,371 fF | 17,851 um² |
| tracker | 170, 10 | 4,482 fF | 35,772 um² |
| bias | 45, 9 | 540 fF | 5,820 um² |

![core layout](doc/plots/core_layout.png)

The core as drawn by layout/core.py (`make layout`), rendered from build/layout/core.gds by
doc/plots/plot_layout.py.

The crossings of the ranges that the three corners do not reach (slow transistors hot, fast
transistors cold at either supply, passives against transistors) run outside CI with `make
crossings`; the Crossings document holds its last run, made before the blocks were drawn. There,
every row was met except the tracker's mark delay at ff_hot_high_rc, 2.09 us for the 0.48 V
trough, which stands in signoff/pending under the project key crossing-tracker-delay. The
crossings have not been run on the drawn blocks.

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
| `bash .ci/run` | the test command: installs the Python packages, builds the logic and the drawn blocks, runs pytest, prints signoff/pending, then `signoff run` on signoff/core.toml, comparator.toml, tracker.toml, bias.toml and channel.toml, each whole |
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
| wall time of the whole CI run | 64 min 32 s | `HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` in a fresh clone of the commit named under Results |
| CPU time of that run, user plus system | 459 min (27,295 s and 235 s) | the same |
| the channel's spec check / faults check in that run | 3,401 s / 255 s | signoff's log of the same run |
| the same CI run of 3418d12, which wrote the Datasheet and this README from it (documents, signoff/pending and a print in .ci/run; every figure the same) | 56 min 56 s, 396 CPU min (23,531 s and 208 s) | the same |
| CPU time of a 20 kb/s long record at tt, before and after KLU | 78 s and 64 s | its run deck from a CI run before 0c01c24, which brought KLU in, with the core alone drawn, run alone with one ngspice thread |

Both runs are over the project's budget of 30 minutes on 8 cores and about 180 CPU minutes. On a
machine of 2 cores they would need about 200 to 230 minutes, beyond the 120 minutes in which a CI
run must end. The channel's spec check, with its benches on the four extracted blocks, takes 57 of
the 64 minutes of the first.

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
