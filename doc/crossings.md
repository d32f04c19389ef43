# Crossings

The sign-off corners are tt, ss_cold (ss, 1.62 V, -30 C) and ff_hot (ff, 1.98 V, 80 C), each with
the kit's resistors and capacitors at the matching extreme. The crossings are the other ends of the
same ranges: slow transistors hot, fast transistors cold at either supply, and passives against
transistors. Each block's shortest bench runs there once, outside CI:

    make crossings

which is `signoff sim benches/crossings.toml comparator tracker preamp_loop idac_span bias_loop
startup supply -j 4 --out build/crossings` (benches/crossings.toml holds the corners and the rows).
The decoding records are not run at the crossings; they run at the three sign-off corners in CI.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 80 C | high |
| ff_cold_low | ff | 1.62 V | -30 C | low |
| ff_cold | ff | 1.98 V | -30 C | low |
| ss_cold_low_rc | ss | 1.62 V | -30 C | low |
| ff_hot_high_rc | ff | 1.98 V | 80 C | high |

## Last run

`make crossings` on the commit that added the datasheet, whose circuits and benches are those of
the fresh-clone CI run of e37114d: KLU in the channel's and the tracker's decks, the RC ahead of the
tracker in the channel, and the comparator bench on its own rig file (schematic benches; the core
extracted in idac_span, preamp_loop on the schematic as in the channel configuration). Figures as the run's own table and values.csv give them; a range is
over the bench's gain_sel or ramp cases.

| row | unit | limit | ss_hot | ff_cold_low | ff_cold | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|
| arm_crest | mV | 55 to 85 | 76.38 | 72.10 | 75.28 | 71.95 | 77.57 |
| arm_trough | mV | 55 to 85 | 77.96 | 74.56 | 75.98 | 74.63 | 77.78 |
| preamp_phase_margin | deg | at least 45 | 87.0 to 89.2 | 84.9 to 88.4 | 83.9 to 87.7 | 85.8 to 88.8 | 86.3 to 88.5 |
| dac_span | mV | at least 12 | 13.52 to 13.95 | 13.00 to 13.41 | 13.19 to 13.61 | 13.34 to 13.75 | 13.17 to 13.58 |
| dac_monotonic | LSB | at most 0.5 | 0.020 | 0.029 | 0.008 | 0.063 | 0.008 |
| bias_loop_margin | deg | at least 45 | 79.0 | 77.5 | 77.0 | 80.2 | 76.3 |
| bias_startup | us | at most 50 | 0.67 to 0.72 | 0.53 to 0.58 | 0.51 to 0.55 | 0.46 to 0.56 | 0.73 to 0.76 |
| active_current | uA | at most 100 | 43.8 | 43.6 | 46.2 | 45.9 | 43.6 |
| sleep_current | uA | at most 2 | 0.0024 | 0.0006 | 0.0012 | 0.0005 | 0.124 |
| tracker_marks | | 1 | 1 | 1 | 1 | 1 | 1 |
| tracker_delay | us | at most 2 | 1.71 | 1.53 | 1.45 | 1.49 | **2.09** |
| tracker_preset | us | at most 2.3 | 0.71 | 0.35 | 0.30 | 1.15 | 0.64 |
| tracker_asymmetry | us | -1 to 1 | -0.04 | -0.10 | 0.10 | -0.03 | 0.25 |
| tracker_droop | mV/us | at most 0.2 | 0.007 | 0.009 | 0.009 | 0.002 | 0.077 |

One row is missed: tracker_delay at ff_hot_high_rc, 2.09 us, the 0.48 V trough (trough_big_delay_us
of the tracker bench; 2.06 us in the run before, without KLU). With high resistors the bias currents are lowest, and with high capacitors
the hold is largest, so the trough follower (pfet_01v8_lvt, W=0.42 L=1.5, its well on vdd and its
source near 0.94 V) lags the steepest trough. A copy with the follower and its twin at W=0.84
brought it to 1.70 us but raised the trough hold's droop at ff_hot to 0.19 mV/us against 0.2, so it
was not taken; it stays open in signoff/pending under the project key crossing-tracker-delay.

## Failures the crossings found

The first run of the rebuilt tracker at the crossings (before its loads were resized) missed two
rows, both from headroom at 1.62 V with slow transistors:

| corner | what failed | cause | fix |
|---|---|---|---|
| ss_cold_low_rc | tracker_marks 0: the 2 kb/s trough marked 60 us before its extremum | the mark comparator's lvt loads (W=4 L=12) needed 0.98 V of vsg, so its input pair sat 0.03 V from triode and the comparator switched with its inputs 13.7 mV the wrong way | loads W=8 L=6, second stage W=4 L=3 |
| ss_hot | tracker_delay 2.08 us, the 0.48 V crest | the crest OTA's lvt loads (W=4 L=12) at in = 1.38 V, the same headroom | loads W=8 L=9 |

The tracker design notes list the sizes tried between them. The ss_hot case is kept in CI as the
rows tracker_marks_ss_hot and tracker_delay_ss_hot of the channel configuration (ss_cold moved to
80 C, which is the same corner). ss_cold_low_rc has slow transistors with low passives, which no
sign-off corner reaches by temperature or supply, so it stays in `make crossings` alone.
