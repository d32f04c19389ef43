Design review findings
======================

Each finding of the review of the plan, its severity, the fix carried into the design, and the
test or run that covers it. The first group comes from the first review of the plan; the second
from a second reading of the plan and the specification. A covering row marked *pending* runs in
CI but is not met at every corner yet; signoff/pending gives its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With hysteresis off, the last search decision leaves the arming state at the sign of the
       residual, so a first pulse of the other polarity gets a false mark half a cell early.
     - blocks the errors and interval rows
     - Three-state arming latch (idle, crest, trough) cleared to idle by cal; it leaves idle only
       at the first crossing of vref +/- 70 mV.
     - Locked decode rows (first transition a crest) and the row errors_first_trough (first
       transition a trough), both ranges, every corner.
   * - R2
     - The trough follower has no headroom at 1.62 V, -30 C, slow corner.
     - blocks decoding at ss_cold
     - pfet_01v8_lvt trough follower, no level shift on the output (see case 2 below).
     - tracker bench at ss_cold with troughs near 0.76 V and 0.42 V; decode rows at ss_cold.
   * - R3
     - Droop near 1 mV/us erases every mark at 2 kb/s.
     - risks the 2 kb/s rows
     - Droop held under 0.2 mV/us, hold node moved only by its preset switch.
     - tracker bench droop_mv_per_us at ff_hot; rows errors_38db_2k and errors_28db_2k.
   * - R4
     - settle_us had no time origin and passed a bias stuck at zero.
     - risks bias_startup, hides the start-up fault
     - Counted from vdd at 98% or sleep falling to the last exit from a 2% band around the
       awake operating-point current; no entry into the band fails the run.
     - tests/test_settle.py, including a bias held at zero, which must fail.
   * - R5
     - The shunt calibration switch does not conduct at ss_cold, so a card swiped at wake-up
       drives the search.
     - minor
     - Series switch opens the head during cal and an lvt transmission gate ties the input to vref.
     - Row swipe_during_calibration (cal_swipe, a 12 mVpp card in the sign decision), every corner.
   * - R6
     - A power-up with sleep low never resets or calibrates the logic.
     - minor
     - rst_n input; sar_cal is reset while it is low and calibrates when it rises with sleep low.
     - Rows ready_after_reset and ready_after_wake (startup_ready, supply ramps of 1 us and 1 ms,
       logic attached through d_cosim); row logic_reset (no unknown output in reset).
   * - R7
     - The shared hold capacitor cannot move from a trough level to a crest level.
     - blocks every decode row
     - The hold node is preset at each change of the arming state, and a mark is allowed only once
       the active follower has taken the node over.
     - tracker bench preset_us against window_us; every decode row runs from the first extremum to
       the last.
   * - R8
     - The arming margin was worked at 4 mVpp, 38 dB, not at the smaller 12 mVpp, 28 dB case.
     - minor
     - The 28 dB case and its own offset budget are used.
     - Rows errors_28db_20k and errors_28db_2k at 12 mVpp, every corner.
   * - R9
     - 40 nA units gave an 11.9 mV span in the 28 dB range.
     - risks the offset row
     - Unit current near 42 nA (iref/24).
     - Row dac_span.
   * - C1
     - The arming latch returns to idle only through cal, so a second card that opens on the
       polarity that closed the first gets no rising edge for its first transition.
     - blocks decoding of every card after the first
     - sar_cal raises disarm after 250 clock periods (1 ms) without a change of the arming state,
       which clears the latch to idle; the longest interval of a record is 0.6 ms at 2 kb/s with
       20% slow swipe.
     - Row two_cards (decode_two); row logic_bench checks the disarm timing.
   * - C2
     - An NMOS level shift in front of the trough follower clips below about 0.51 V at ss_cold.
     - blocks large troughs at ss_cold
     - pfet_01v8_lvt trough follower on the unshifted output.
     - tracker bench at ss_cold with a trough near 0.42 V.
   * - C3
     - No bench measured the DAC span, so broken upper codes would pass the mismatch run.
     - risks the offset row on silicon
     - A project row on the core: DAC output at every code of both signs, input-referred, both
       ranges, every corner.
     - Row dac_span (idac_span).
   * - C4
     - ready was high for one step while cal still held the head off, and stayed high after
       sleep or a range change until the clocked logic reacted.
     - minor
     - ready rises one settling step (16 us) after cal falls, and falls without waiting for the
       clock when sleep rises or gain_sel changes; crest and trough pass to the pins through AND
       gates with ready.
     - Row logic_bench (ready against cal, sleep and range changes); rows ready_after_reset and
       ready_after_wake.

Review of the first cut
-----------------------

Findings of the reading of the first cut as built (its netlists, the waveforms of a fresh-clone
sign-off run, and its budgets recomputed against the circuit). Their ids are those of that
review, so C1 here is not the C1 of the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The mark came when a follower's current fell below a few nA, so its delay after the
       extremum (5 to 9 us at 20 kb/s) moved with amplitude, slope factor, threshold and
       leakage, differently on the two sides: interval error 8% at ff_hot.
     - blocks interval_38db and interval_28db
     - Closed-loop peak detector on each side: an OTA drives the follower and its
       diode-connected twin so that a level-shifted image of the hold equals the output while it
       moves toward the extremum, and a mark comparator sees the output and the held level
       through the same shifter, one resistor margin apart (4.4 to 5.9 mV), on both sides.
     - Rows tracker_delay (1.54 to 1.72 us over tt, ss_cold and ff_hot), tracker_asymmetry
       (-0.04 to 0.24 us) and tracker_step (0.026 us at most); interval_38db 1.12% and
       interval_28db 0.89% at worst over the corners (channel, core extracted).
   * - T2
     - A preset switch (pfet_01v8 2/0.15) leaked 8 to 29 nA into the hold node at ff_hot, so
       2 kb/s marks were lost.
     - blocks the 2 kb/s rows at ff_hot
     - One hold a side, parked at a replica level while its arming state is inactive; arming
       opens a transmission gate and closes a switch in the follower's source, so no preset
       switch faces a held level.
     - Row tracker_droop at every corner (0.092 mV/us at ff_hot, limit 0.2); errors_38db_2k and
       errors_28db_2k 0 at every corner.
   * - T3
     - The two sides' sense thresholds differed (3 against 6 to 9 nA), so 2 kb/s troughs were
       marked 10 to 62 us early.
     - risks the 2 kb/s and interval rows
     - Removed with T1: no current threshold is left.
     - Row tracker_marks (every mark after its extremum and within 5% of a bit cell of it),
       1 at every corner and in all 20 mismatch samples (tracker_marks_mismatch); the 2 kb/s marks
       come 10.2 to 12.8 us after their extremum.
   * - T4
     - The lvt sense mirrors' mismatch (9 to 19 mV threshold sigma) gave a crest/trough
       asymmetry sigma of 1 to 2 us; no run covered intervals over mismatch.
     - risks the interval rows on silicon
     - Removed with T1; the loop amplifiers (loop error sigma 1.4 and 1.15 mV) and the mark
       comparators are sized for the asymmetry budget.
     - Rows tracker_asymmetry_mismatch (-0.64 to 0.39 us over 20 samples), tracker_delay_mismatch
       (2.03 us in sample 2 against 2 us, open in signoff/pending), interval_38db_mismatch and
       interval_28db_mismatch (1.33% at worst over 10 samples each, whole channel, core
       extracted).
   * - T5
     - A swipe whose speed changes within the record got a trough mark 1.5 us after arming,
       6.6 us before its extremum, at ss_cold.
     - blocks decoding of real swipes
     - With T1: a mark needs the output to have left the held level by the margin after the
       active loop has taken the hold over, and the hold only follows the output toward the
       extremum.
     - Rows swipe_errors_38db, swipe_errors_28db (0 at every corner), swipe_interval_38db and
       swipe_interval_28db (0.49% at worst, ff_hot), a record slowing to 80% and back, read by a
       decoder that follows the speed.
   * - S1
     - The search ends with the output at the search comparator's own trip point, so its
       output sat near mid-rail after calibration and the kit buffers behind it conducted: 88 uA
       at ff_hot in the 38 dB range.
     - risks active_current, wastes current everywhere
     - The search comparator's tail is switched off and its output parked low while cal is low.
     - Row active_current_corners (both ranges, every corner): 34.1 to 58.1 uA with the rebuilt
       tracker, and the two ranges within 2 nA of each other at every corner (supply bench,
       core extracted).
   * - C1
     - CI took 36 min 42 s and 250 CPU minutes; about 16 time points at each clock edge made
       88% of the points of a 2 kb/s record.
     - blocks the CI aim
     - The clock pin feeds the logic directly (its own clock tree belongs to the logic), from a
       bench source without breakpoints; the logic's input bridge has one threshold, since an
       undefined band made two posedges of one slow edge. With the latch-free tracker the
       20 kb/s records take a 0.25 us maximum step, checked against a quarter of it.
     - The README's record of the whole run's wall time: a fresh-clone `bash .ci/run` with the
       extracted core, the mismatch rows, the model, the logic's bench and flow and every planted
       fault took 22 min 16 s on 8 cores, after KLU took over the channel's and the tracker's
       decks.


Findings of the model and the logic bench
-----------------------------------------

Found by the channel model and the calibration logic's bench once they ran against the
channel as built, and treated as review findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - With the tracker on the preamplifier output, the model gave 71 bit errors in 3 of 500
       random records at typical, 38 dB range, all below 6 kb/s: 1.44 mVrms of noise, most of it
       between the signal band and the 176 kHz closed-loop pole, fired marks a few microseconds
       after arming on the slow edges of the pulses, about 21% of a cell early. With the tracker
       later fitted to a clean and a noisy run together, the model without the filter gave
       0 errors and a worst interval error of 2.77%, against 1.32% with it.
     - blocks model_errors with the first tracker fit; doubles the interval error under noise after the refit
     - An RC of 500 kohm and 6.4 pF (a pole near 46 kHz) between the preamplifier output and the
       tracker; the comparator still sees the output, so arming and the search are unchanged.
     - Rows model_errors (both ranges, every corner) and model_errors_typical_38db with its
       planted ladder fault; the decode and interval rows on transistors with the filter in place.
   * - L1
     - A sleep pulse of one or two clock periods, or one during the release step, or a change of
       gain_sel undone within two clock periods, let ready come back high for a clock or two
       before any new calibration, because the search drops ready only once the pin has passed
       its two-stage synchroniser.
     - risks reading a card untrimmed
     - Two registers hold ready low from the first clock edge that sees the pin change until the
       synchroniser is quiet again; the search and its timing are unchanged.
     - Row logic_bench (checks ready_only_after_calibration, ready_drops_on_sleep,
       ready_drops_on_range) and its planted fault (ready raised before cal falls).


Review of the model and logic landing
-------------------------------------

Findings of the reading of the landed channel with the drawn core (its run folders, the netlists and
runs of the review's own), with those of the plan review for the steps beyond the specification that
this work covers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - The arming thresholds passed 20 mismatch samples but not three sigma: crest mean 77.4 mV,
       sigma 3.6 mV, mean plus three sigma 88 mV against 85 mV, and 6 to 7 mV above 70 mV at every
       corner.
     - risks the arming row on silicon
     - The 6 to 7 mV was the stages' delay on the bench's ramp (their first-stage output slewed
       across a large second-stage gate at 0.25 uA), and most of the spread came from the ladder's
       own mirrors. Stage tails at 1 uA, a small second stage, longer ladder mirrors, the ladder in
       12 segments a side, taps set for the drawn stages (Comparator design notes).
     - Rows arm_crest_3sigma and arm_trough_3sigma (mean minus and plus three sigma of the
       20 samples inside 55 to 85 mV: 64.4 to 76.2 and 65.3 to 75.7 mV, extracted comparator),
       arm_crest, arm_trough and the comparator's own configuration at every corner; the
       datasheet's mismatch table for every sampled row.
   * - D2
     - The tracker's mark delay over mismatch: mean 1.65 us, sigma 0.18 us, mean plus three sigma
       2.18 us against 2 us; the crossing ff_hot_high_rc at 2.09 us.
     - margin
     - A faster mark comparator (loads 12/9, second stage 1/0.75); the drawn tracker's twins at
       twice their followers.
     - Row tracker_delay_3sigma: 2.11 us on the drawn tracker, every sample under 2 us (worst
       1.92 us); open in signoff/pending. The crossing was not run again on the drawn tracker
       (pending key crossing-tracker-delay).
   * - D3
     - The tracker's two loops are feedback amplifiers with no stability row; the take-over
       overshoot was printed but held by nothing.
     - the specification's check asks for each feedback amplifier's stability
     - The overshoot as a share of each side's margin, and a loop bench that steps in by 2 mV and
       30 mV while each side tracks a ramp.
     - Rows tracker_overshoot (0.17 to 0.31 at the corners), tracker_loop_overshoot (0.02 to 0.12)
       and tracker_overshoot_mismatch (sample 10 at 0.635 against 0.5, open in signoff/pending), all
       on the extracted tracker. No loop-gain bench was written.
   * - D4
     - Held-out swipes and the tracker's dynamic state nodes (no fault).
     - none
     - None needed.
     - Rows swipe_errors_38db, swipe_errors_28db and their interval rows at every corner.
   * - D5
     - two_cards ran at typical alone with a reason that no longer held; the README had no record
       of the points per clock edge; four cell files gave no reason for their sizes.
     - minor
     - two_cards at every corner; the README's speed table; a reason beside each device or group
       in preamp.spice, idac.spice, comparator.spice and bias.spice.
     - Row two_cards at every corner; the README.
   * - D6
     - The supply rows left the calibration logic out, since it runs in d_cosim and draws nothing.
     - the sleep row was judged on part of the channel
     - logic/power.py takes the synthesised logic's leakage and clock and data energy from the
       kit's Liberty at ff, 1.95 V, and the supply bench adds it: 1.55 uA in sleep (leakage scaled
       from 100 C to 80 C, 2.48 uA unscaled) and 3.86 uA active. A transistor-level copy of the
       gate netlist in the supply bench was tried and dropped (Calibration logic design notes).
     - Rows sleep_current, active_current and active_current_corners with the logic counted.
   * - D7
     - A slow track-2 swipe at ss_cold had one trough marked at its arming, 324 us before its
       extremum, while the output still fell at about 0.3 mV/us.
     - blocks reading below 2 kb/s at ss_cold
     - With D3; a bench of 0.15 V pulses at 0.4 kb/s.
     - Rows tracker_slow_marks (1 at every corner, marks 40 to 62 us after their extrema) and
       tracker_slow_marks_mismatch (samples 12 and 14 of 20 mark at their arming on the drawn
       tracker, open in signoff/pending). The channel's own 0.4 kb/s record belongs with the
       three-track macro and was not run.
   * - D8
     - The Datasheet's results and the README's summary gave a run made before the comparator,
       tracker and bias were drawn.
     - minor
     - Both written again from the fresh-clone CI run of a57d7ca.
     - The Datasheet's "Results".
