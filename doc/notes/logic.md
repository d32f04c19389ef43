# Calibration logic design notes

## Failures met

**ready after a short sleep or range pulse.** A sleep pulse of one to two clock periods while the channel was calibrated, a sleep pulse during the release step, or a change of gain_sel reverted within two clock periods let ready return high when the pin returned, for one or two clock periods, before the search restarted. The logic bench found it (a 2 us sleep pulse during the release step gave ready 3 us after sleep fell, with no calibration since, and a reverted gain_sel left ready high 1 ns after its second change). ready was gated by the raw pins only, and ready_reg falls only once the change has passed the two-stage synchroniser, three clock edges later. Two registers (slept, range_moved) now hold ready low from the first clock edge that sees the pin change until the synchroniser is quiet again, which comes one clock after the search has dropped ready_reg. The search and its timing are unchanged, so every channel transient calibrates at the same clock edges as before.

A pin pulse that falls between two clock edges is seen by neither the synchroniser nor these registers. ready then drops only for the length of the pulse and no calibration follows, so sleep and gain_sel must hold a new level for at least one clock period (4 us).
