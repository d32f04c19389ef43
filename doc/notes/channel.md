# Channel design notes

## Head ringing against the pin capacitance

The first channel runs took 365,000 time points for a 0.85 ms record. The head's 5 mH and the
few tens of fF on the head and input nets formed a resonator near 10 MHz with a Q of several
hundred, excited by every switching edge, and the simulator followed it at a few ns a step. A
real channel has the same resonance. A res_high_po termination of about 10 kohm from head to vref
now damps it: the head's L/R pole sits near 330 kHz, a 0.5 us group delay that crest and trough
share, and the signal loses 3%. The same record then took 2,200 points for each 100 us.

## Time points at the clock edges

XSPICE lowers trtol to 1 for its A devices, so every 20 ns clock edge cost about 27 time points
and a 60 us stretch of the calibration took 1,200. The harness sets xtrtol=7, the analog default,
which brought the same stretch to 680 points.

## Time reversal in the co-simulation

With a 1 ps time precision in sar_cal, ngspice's rejected steps after a logic event reached back
further than one Icarus tick, and the shim printed "time reversal" errors, which void a sign-off
run. The logic runs at 1 ns precision, coarser than the reversals seen (0.1 to 0.4 ns), and has no
delays of its own, so nothing else changes.

## Defaults in the shared harness

The harness first set default values for the sleep and reset times after the deck's own .param
lines, and the later definition won, so a deck that slept at 260 us never slept. Each deck now sets
those parameters itself and the harness sets none.

## Time points at the clock edges, second pass

After xtrtol=7 a 20 kb/s record still took about 13 accepted time points and 75 Newton
iterations at each clock edge, 88% of the points of a 2 kb/s record. Two causes were measured on
the short record at tt (decode_short, 850 us, 425 clock edges):

| variant | iterations | accepted points | rejected points | CPU |
|---|---|---|---|---|
| pulse source, kit buffer on the clock pin | 56,980 | 14,341 | 1,150 | 117 s |
| smooth source, kit buffer on the clock pin | 39,480 | 9,440 | 761 | 103 s |
| pulse source, clock pin straight into the logic | 38,653 | 12,964 | 347 | 71 s |
| smooth source, clock pin straight into the logic | 31,828 | 9,210 | 344 | 66 s |

A pulse source sets a breakpoint at each corner of each edge, and the step restarts small after
every breakpoint. The kit buffer's fast output edge then took many iterations. The clock pin
now goes straight to the logic, whose own clock tree (built by the logic's flow) buffers it, and
the bench's clock is a square wave with edges of about 20 ns written as the tanh of a sine, which
sets no breakpoints. The clock still runs through every record. All four variants decoded the
record with no error.

## Two posedges from one slow edge

With 100 ns clock edges the calibration ended 14 clock periods early. The bridge into the logic
had an undefined band between 45% and 55% of the supply, and a rising edge through it reached the
logic as 0 to x and then x to 1, both of which are posedges in Verilog, so some edges were counted
twice. The bridge now has one threshold at half the supply, and the calibration takes its 44
periods whatever the edge.


## Maximum step of the decoding decks

The 0.1 us maximum step of the 20 kb/s records was set while the earlier trackers' latches
misfired at larger steps. The rebuilt tracker has no latch, and its own step bench (tracker_fine)
moves no mark by more than 0.042 us at a 0.25 us maximum step. The decoding decks now take half a
percent of a bit cell, 0.25 us at 20 kb/s, and at most 1 us, a quarter of the clock period, so
that at 2 kb/s every half period of the clock still holds points. Two records at tt were run at a
quarter of their step (no other record or corner was), through the deck's step_cells parameter (`signoff sim signoff/channel.toml
decode_long --corner tt --at gain_sel=1 --at head_mvpp=4 --at bitrate=20000 --at step_cells=S`
and the same for decode_short at 7 mVpp, 2 kb/s; channel with the core extracted):

| record | maximum step | accepted points | bit errors | interval error | CPU, one thread |
|---|---|---|---|---|---|
| long, 20 kb/s, 4 mVpp | 0.1 us | 15,232 | 0 | 0.227% | 101 s |
| long, 20 kb/s, 4 mVpp | 0.25 us | 7,829 | 0 | 0.175% | 83 s |
| long, 20 kb/s, 4 mVpp | 0.0625 us | 23,584 | 0 | 0.217% | |
| short, 2 kb/s, 7 mVpp | 1 us | 7,018 | 0 | 0.082% | 159 s, beside two other runs |
| short, 2 kb/s, 7 mVpp | 0.5 us | 12,810 | 0 | 0.058% | 192 s, beside two other runs |
| short, 2 kb/s, 7 mVpp | 0.25 us | 24,575 | 0 | 0.041% | 257 s, beside two other runs |

The interval errors move by less than 0.06 percentage points (0.02 us at 20 kb/s, 0.2 us at 2 kb/s) against a
limit of 5%. The CPU times of the 20 kb/s record are of a copy of its run deck run alone with
`rusage`; its cost is mostly Newton iterations (45,544 at 0.25 us against 52,260 at 0.1 us), so
the larger step saves less than its share of points.
