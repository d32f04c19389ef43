# Logic flow design notes

sar_cal is placed and routed by the stock OpenROAD flow on sky130hd, read from logic/sar_cal.sv by
the flow's slang front end. logic/flow.py runs the flow with the configuration and SDC in
logic/flow, then times the final layout with OpenSTA once for each Liberty corner, as sign-off
does, and counts routing DRC violations, antenna violations, unrouted nets and max slew and
capacitance violations. The flow repairs both corners (ss at 1.60 V and -40 C, ff at 1.95 V and
-40 C) with a 5% derate, early and late, on cells and nets.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 3993.83 | 3995.97 |
| hold slack (ns) | 0.673 | 0.208 |
| violations | 0 | 0 |

The layout holds 208 cells (2,382 um², fill and tap cells aside) on a die of 61.9 by 61.9 um. The
figures are from the extracted layout, in `signoff sim signoff/channel.toml logic_flow --corner tt`,
which took 81 s of wall time and 106 s of CPU time. The hold figures are set by the asynchronous
inputs and rst_n, which are timed from the edge at the clk port and padded with delay cells.

## Failures met

**Fanout count in a fresh session.** The first timing script counted max fanout violations with
`sta::max_fanout_violation_count` after reading the final ODB, one Liberty file and the SDC, and
openroad ended on signal 11 inside the fanout check at both corners. Neither the sky130hd Liberty
files nor the SDC set a fanout limit, so there is nothing to count against. The script counts slew
and capacitance violations only.
