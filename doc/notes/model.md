# Channel model

The model in model/ follows the signal from the head to the marks, one function a block:

| block | function | parameters | from |
|---|---|---|---|
| head | first-order low-pass of the head's R-L into the termination and the closed input switch | head_gain, head_pole_hz | AC of the preamplifier rig, inp over the head EMF |
| noise | seeded sequence at the head EMF whose density follows the .noise analysis | noise_frequency_hz, noise_density_v | .noise of the same rig, input-referred to the EMF |
| preamp | closed-loop gain and first-order pole of the range in use, plus the offset after trim | preamp_gain, preamp_pole_hz | AC, out over inp |
| trim | the logic's search on the DAC's measured step, against the search comparator's trip point | offset_untrimmed_mv, dac_step_mv, cmp_offset_mv | operating points of the rig at code 0 and at full scale of each sign; the comparator bench |
| filter | the channel's RC between out and the tracker | filter_pole_hz | AC, tracker input over out |
| arming | three-state latch at vref plus and minus the two thresholds | arm_crest_mv, arm_trough_mv | the comparator bench |
| tracker | each side sees its input through its own pole, holds the extremum within its arming state with a droop back toward the signal, and marks a lag after the input falls a margin past the hold | crest/trough margin_mv, lag_us, pole_hz, droop_mv_per_us | the tracker bench's rig with a seeded noise at in |
| decoder | F2F decoding against the last bit's length, as a card reader follows the swipe speed | | benches/f2f.py |

The preamplifier rig (model/decks/preamp.sp) holds the extracted core, the bias block, the head
with its termination and switch, the comparator's input load and the tracker filter. The tracker
deck (model/decks/tracker.sp) is the tracker bench's rig driven by its 20 kb/s and 2 kb/s pulses,
run twice: as the bench runs it, and with a seeded gaussian noise added to in, of the rms that the
.noise analysis gives at the tracker input. The margin, lag and pole of each side are fitted so
that the model's marks fall on the transistor marks of both runs together; the noisy run ties
down the pole, since a wide one lets noise dips fire marks early. Every run of model_bits and model_agree repeats these simulations
at its own corner through the netlists that signoff gives it, and writes the set to
parameters.json in its run folder.

## Records

model_bits runs 500 records of 24 leading zeros, 200 random bits and 24 trailing zeros, so
100,000 random bits a range. Each record has a fastest bit rate drawn on a log scale between 2.5
and 20 kb/s and a speed profile (slowing, speeding, a dip or a bump) that takes the speed down to
80% of it, so every bit lies between 2 and 20 kb/s. The EMF scales with the speed and its pulse
width with the inverse. The amplitude at the slowest stretch is the lowest head of the range for
a fifth of the records, the highest that keeps the fastest stretch inside the range for another
fifth, and uniform between them for the rest. Noise is on, one seed a record.

model_agree runs the long record (00000001101000001) at 20 kb/s and 4 mVpp in the 38 dB range
through the model without noise, and through the transistor channel with its calibration logic,
and compares the intervals between successive marks.

## Limits of the model

- The noise is a .noise estimate. ngspice's devices make no noise in a transient, so the noise of
  the switched and clocked parts (the logic, the buffers, the comparator's latch) is not in it.
  The resistor of the tracker filter adds about 25 uVrms and is left out.
- The model runs at the corner without mismatch samples, so its offset after trim is the
  nominal one (a few mV). The trimmed offset over mismatch is judged on transistors by the
  calibrate rows.
- The tracker's pole, margin and lag are fitted to the five marks a side of each of the two runs,
  with one noise seed. They are an equivalent circuit of the marking path, not its devices. Fitted
  to the noisy run alone they traded against each other (crest poles from 112 kHz to 10 MHz over
  the six corner and range runs of one CI run). Fitted to both, in the fresh-clone CI run of 61f7f7a,
  the poles lie between 112 and 892 kHz, the margins between 3.5 and 4.3 mV and the lags within
  0.9 us, and the fit leaves at most 0.54 us between model and transistor marks (trough, ff_hot).
- The arming time-out of the logic (1 ms without an arming change) is not modelled; the records
  have no gap that long.

## Noise fired early marks on slow pulses

The first model runs, with a tracker that saw the preamplifier output directly, gave 71 bit
errors in 3 of 500 records at typical in the 38 dB range, every one at a fastest rate below 6 kb/s.
The marks came about 21% of a cell early, a few microseconds after arming, where a slow pulse
rises by about 1.4 mV a microsecond. The preamplifier's closed loop reaches 176 kHz in the 38 dB
range, so its output carries 1.44 mVrms of noise (.noise, 10 Hz to 1 MHz), most of it above the
signal's band, against mark margins of 3 to 5 mV. Fix: the channel feeds the tracker through a
500 kohm and 6.4 pF RC (res_high_po and MIM, a pole near 46 kHz at typical), which leaves about
0.9 mVrms at the tracker and delays both marks alike by about 3 us. The comparator still sees the
preamplifier output, so arming and the calibration search are unchanged. With the filter the
model gave 0 errors in both ranges at every corner. On transistors (fresh-clone CI run of
61f7f7a, core extracted) every record kept 0 bit errors. The worst interval error at the
corners went from 1.12% to 0.81%, and over the ten mismatch samples of the 38 dB range it rose
from 1.33% to 2.22% (sample 6), under the specification's 5%. In that sample the troughs are
marked 0.79 us later than the crests on average (5.47 and 6.26 us after the head's extrema),
against 0.07 us in the run without mismatch, so the rise is the sample's crest/trough asymmetry.
The filter broadens the pulse at the tracker's input, which turns the same loop error into a
longer time; that this accounts for the whole rise was not checked.

Those 71 errors came from a tracker fitted to the noisy run alone, which put the crest side's pole
at 3.5 MHz. Once the tracker was fitted to the clean and the noisy run together (poles of 112 to
892 kHz), the same model without the filter (its pole set to 1 GHz, parameters of the tt, 38 dB
run of the fresh-clone CI run of 61f7f7a) gave 0 bit errors in the 500 records, with a worst interval
error of 2.77% against 1.32% with the filter. The filter is kept for that margin against noise,
at the cost of the rise over mismatch above; the channel was not run on transistors without it
after the refit.

## The planted ladder fault crashed the model

The first CI run with the planted ladder fault (the upper arming segment 594 um long) did not
count as a catch: the model took its thresholds from the comparator bench itself, whose triangle
reaches only 120 mV from vref, so the crest threshold near 146 mV was never crossed, the measure
failed and model_bits exited with an error. Fix: the comparator bench's rig moved into
benches/comparator_rig.inc, and the model runs it with its own triangle of 300 mV at the bench's
slope (model/decks/comparator.sp), which finds the same 75.9 and 77.1 mV at tt and 146 mV under the
fault. The comparator bench and its rows are unchanged.
