# Calibration logic design notes

sar_cal (logic/sar_cal.sv) runs the offset search and the arming time-out of the channel on the 250 kHz clock. Every channel transient runs it through d_cosim in Icarus. sleep, gain_sel, cmp, arm_crest and arm_trough reach it through two-stage synchronisers, and rst_n resets every register at once.

## Calibration sequence

A calibration starts when rst_n rises with sleep low, when sleep falls and when gain_sel changes. cal rises on the third clock edge after the pin, with the code at zero. The sign is decided at code zero, then the five magnitude bits from the MSB. The half-unit source is on from the sign decision to the last decision and opposes the correction. Each decision reads the comparator as it was sampled two clock periods (8 us) after the code change, because the comparator passes the two-stage synchroniser. cal falls with the last decision and ready rises one step later.

| step | clocks | time |
|---|---|---|
| pin through the synchroniser, cal rises | 3 | 12 us |
| settling and bias start-up, code zero | 13 | 52 us |
| sign decision | 4 | 16 us |
| five magnitude decisions | 20 | 80 us |
| release, cal low, ready still low | 4 | 16 us |
| pin to ready | 44 | 176 us |

ready is low while cal is high, in sleep and while gain_sel differs from the range of the last calibration. It drops without a clock edge when sleep rises or gain_sel changes. The code holds from the last decision until the next calibration. A range change seen within the synchroniser's delay of the last decision lets cal fall for up to three clock periods before the new calibration raises it again, with ready low throughout.

## Arming time-out

disarm rises when the arming latch has stayed in crest or trough for 250 clock periods (1 ms) while calibrated. With the synchroniser and the edge detection it comes 254 clock edges after the latch changed. It clears the latch, and it falls three clock edges later, once the idle latch has passed the synchroniser.

## Logic bench

The row logic_bench judges the failures of logic/sar_cal_tb.sv, and the row logic_reset the unknown outputs of logic/sar_cal_reset_tb.sv. logic/bench.py compiles and runs both in Icarus (iverilog -g2012, vvp) and prints failures and unknown_outputs. It fails when a compile or a simulation fails, when a figure is missing or garbled, when the failure lines and the check counts disagree, or when a bench ends before its end marker. `make logic-bench` runs it into build/logic_bench.

The bench drives sar_cal from a behavioural model of the channel. The preamplifier output is the untrimmed offset less the DAC correction, clipped at 480 mV either side of vref, and follows each code change with a first-order time constant of 1.56 us (a 500 mV step settles to 3 mV in 8 us). The DAC step at the output is 33 mV in the 38 dB range and 10 mV in the 28 dB range, each scaled by a fixed-seed factor within 5%, with 31 units a sign and a half unit of 0.48 or 0.5 LSB. The untrimmed offset is an input-referred offset times the range's gain (79.4 or 25.1). The search comparator has an offset of its own within 6 mV (three sigma of the 2 mV budget), compares every 100 ns and is parked low while cal is low. The arming latch model is cleared by cal, disarm and sleep. Random stimulus comes from one fixed seed.

After each calibration the residual at the comparator's trip point must lie within the larger of the half unit and its complement plus 0.103 LSB. The added share is the settling error of a 16 LSB code step after 7.9 us, the time between a code change and the comparator sample that decides it. A decision can err only when the output lies that close to its threshold, and then every later decision is clear, so the error adds once. An offset beyond 31 LSB at the trip point must give code 31 of the right sign.

| check | what is checked | runs |
|---|---|---|
| residual_in_span | residual within the bound, both ranges, across the span in both signs | 990 |
| saturates_beyond_span | code 31 of the right sign for offsets of 31.8 to 90 LSB | 24 |
| ready_rises | ready within 60 clocks of every calibration the stimulus starts | 979 |
| ready_low_in_cal | ready and cal never high together, at both clock edges | 143,921 |
| half_within_cal | half only while cal is high | 71,961 |
| code_held_after_cal | code unchanged while cal is low | 24,953 |
| ready_one_step_after_cal | ready exactly 4 clocks after cal falls | 1,014 |
| ready_within_200us | ready within 200 us of the pin that started the calibration | 1,014 |
| decision_spacing | six decisions 4 clocks apart, the last as cal falls | 1,014 |
| bias_allowance | sign decision at least 50 us after the pin | 1,014 |
| half_during_search | half high from the sign decision to the last decision | 1,014 |
| search_from_zero | code zero before the sign decision, any older change within the synchroniser delay | 1,014 |
| cal_starts | cal high within 3 clocks of the pin and until the last decision | 1,014 |
| ready_only_after_calibration | every rise of ready ends a calibration started since the last pin change | 1,014 |
| ready_drops_on_sleep | ready low 1 ns after sleep rises | 957 |
| ready_drops_on_range | ready low 1 ns after each change of gain_sel | 544 |
| range_restarts_search | cal high and code zero 3 clocks after a range change | 192 |
| asleep_outputs | cal, half and ready low from the third clock of sleep | 290 |
| reset_clears_outputs | every output low 1 ns after rst_n falls | 194 |
| reset_holds_outputs | every output low at each clock while rst_n is low | 352 |
| disarm_after_quiet_time | disarm 250 to 255 clocks after the last arming change, and after every held state | 20 |
| disarm_only_calibrated | disarm only while ready is high | 10 |
| no_disarm_while_changing | no disarm while the state changes at least every 249 clocks | 10 |
| no_disarm_idle | no disarm with the latch idle, or after sleep or a range change cleared it | 2 |
| disarm_releases | disarm low again within 5 clocks | 10 |

The stimulus runs these cases in turn: 249 offsets a range across the span, with the ends of the span and code zero at the largest comparator offsets; ten offsets a range beyond the span; a range change at each of the first 48 clocks of a calibration in two phases and both directions; sleep and rst_n asserted at each of the same 48 clocks in two phases, held for a fixed-seed 1 to 8 clocks (sleep) or a 1 us pulse to 5 clocks (rst_n); sleep and gain_sel pulses of 1 to 3 clock periods, calibrated and in a search; the arming cases; and a reset released asleep followed by a range change in sleep. A check that is never evaluated counts as a failure.

The reset test holds rst_n low from 1 ns (unknown before, as the supply rises) for eight clock periods and runs 60 more after it rises. One instance of sar_cal for each of the 1,024 combinations of sleep, gain_sel, cmp, arm_crest and arm_trough at 0, 1, x and z has its ten output bits counted as unknown before the first clock edge, at every clock in reset and at every clock after. The clock is unknown until 1 us. An input that was x or z takes a fixed-seed level a quarter period before rst_n rises, since a kit cell's output is a level once the supply is up.

The logic bench was also run once with the comparator sampled every 25 ns in place of 100 ns (a copy of the bench under build/), with the same figures.

## Results

RTL in Icarus against the behavioural channel model, from `signoff sim signoff/channel.toml logic_bench --corner tt -j 1 --out build/sim_logic` on sar_cal.sv and the two benches as they stand beside these notes:

| figure | value |
|---|---|
| failures (row logic_bench) | 0 of 253,521 check runs |
| unknown_outputs (row logic_reset) | 0 of 706,560 output bits |
| calibrations | 1,014 |
| worst residual at the trip point, 38 dB | 0.537 LSB |
| worst residual at the trip point, 28 dB | 0.546 LSB |
| worst trimmed output offset with the comparator's, 38 dB | 24.1 mV |
| worst trimmed output offset with the comparator's, 28 dB | 10.5 mV |
| ready after the pin that started a calibration | 172.0 to 175.5 us |

The planted fault tests/faults/ready_before_cal_falls.patch raises ready with the last decision and lowers cal one step later. Applied with patch -p1 to a copy of the project and run there with logic/bench.py, it gave 6,307 failures (ready_low_in_cal, ready_one_step_after_cal, decision_spacing and cal_starts). signoff's faults check was not run on it, because that check first runs every row of the clean project.

## Failures met

**ready after a short sleep or range pulse.** A sleep pulse of one to two clock periods while the channel was calibrated, a sleep pulse during the release step, or a change of gain_sel reverted within two clock periods let ready return high when the pin returned, for one or two clock periods, before the search restarted. The logic bench found it (a 2 us sleep pulse during the release step gave ready 3 us after sleep fell, with no calibration since, and a reverted gain_sel left ready high 1 ns after its second change). ready was gated by the raw pins only, and ready_reg falls only once the change has passed the two-stage synchroniser, three clock edges later. Two registers (slept, range_moved) now hold ready low from the first clock edge that sees the pin change until the synchroniser is quiet again, which comes one clock after the search has dropped ready_reg. The search and its timing are unchanged, so every channel transient calibrates at the same clock edges as before. After the fix, startup_ready on the schematic at tt gave ready 174.1 to 175.5 us after the reset and 174.4 to 175.4 us after the wake-up (`signoff sim signoff/channel.toml startup_ready --corner tt --schematic`).

A pin pulse that falls between two clock edges is seen by neither the synchroniser nor these registers. ready then drops only for the length of the pulse and no calibration follows, so sleep and gain_sel must hold a new level for at least one clock period (4 us). The bench drives no such pulse.

## Supply current of the logic

sar_cal runs in d_cosim inside every channel transient and draws nothing from the simulated supply, so the
supply bench adds its share. logic/power.py synthesises sar_cal with Yosys onto sky130_fd_sc_hd (175 cells,
47 of them flip-flops, and one clkbuf_4 counted for the clock tree that the flow builds) and takes its
figures from the kit's Liberty at ff, 1.95 V:

| part | figure | source |
|---|---|---|
| leakage, every cell in its leakiest state, 100 C | 1.84 uA | ff_100C_1v95 |
| leakage scaled to 80 C | 0.496 of the above | ln(I) = a - b/T through the netlist's leakage in the ff files at -40 C and 100 C |
| clock, both edges of every flip-flop's clock pin, the clock net and its buffer, 250 kHz | 0.64 uA | ff_100C_1v95 |
| data, one output transition of every cell each clock (0.28 ns, 11 fF at most) and the charge of every net it drives | 1.38 uA | ff_100C_1v95 |

In sleep the registers hold and only the clock runs, so the sleep figure is the 80 C leakage and the clock,
1.55 uA (2.48 uA with the leakage at 100 C). The active figure, 3.86 uA, takes everything at 100 C and
is added at every corner. The supply bench prints its analog part (analog_active_ua, analog_sleep_ua)
beside the totals that the rows judge. The 80 C leakage is an estimate: the kit has no ff Liberty
between -40 C and 100 C, and a fit of this form through two points need not bound the true curve.

### Failure met: the logic at transistor level

The first version put the synthesised netlist, written as a SPICE subcircuit of the kit's cells, into the
supply bench beside the d_cosim copy, fed from the same buffered inputs. Two things stopped it. Each run
took about 5.5 minutes against 20 s, almost all of it ngspice expanding the kit cells' 2,000 transistors
(74 s for the gate netlist alone) and loading them. And at ff, 80 C the kit's dfrtp_1 did not hold its
state: with D tied high its output followed the clock, under gear at maximum steps of 0.05 to 0.5 us, with
and without a clock buffer ahead of it, in the project's corner header and in the kit's own library file;
it held under trap at 0.5 us, under gear at 0.02 us, and at ff, 27 C. The gate copy therefore drew a
current that depended on the simulator's step. The same netlist, converted back to Verilog with the kit's
functional models, passed the logic bench (0 failures), so the netlist was right. The Liberty figures
above replaced it.
