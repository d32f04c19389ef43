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

