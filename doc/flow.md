# calsearch through the stock flow

calsearch (rtl/calsearch.sv) goes through the stock OpenROAD flow for sky130hd ($FLOW_HOME) by one
script, flow/run.sh. Its work area is build/flow. The script runs the flow to `finish`, counts the
antenna violations of the routed block with OpenROAD, then times the routed netlist with its
extracted parasitics (6_final.v, 6_final.spef) in OpenSTA at the slow and fast corners. The flow
bench (benches/flow.py, `make flow`) runs the script and prints the figures of the three rows.

| file | what it holds |
|---|---|
| flow/config.mk | the design for the flow: slang front end, CORNERS = slow fast, core utilization 40% |
| flow/calsearch.sdc | clock, port delays and loads, 5% derate early and late |
| flow/sta.tcl | OpenSTA on the routed block at both corners |
| flow/antenna.tcl | antenna check of 6_final.odb |

## Corners

The kit ships no sky130_fd_sc_hd Liberty at 1.71 V or -20 C. We take the nearest views outside the
product's range, so that each corner bounds its side.

| corner | Liberty | against the product's range |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | lower supply (1.60 V against 1.71 V) and colder (-40 C against -20 C) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | higher supply (1.95 V against 1.89 V) and colder |

At 1.60 V the cold view is the slower of the two ss views. On a trial RTL with the same ports, routed
by the same script on 2026-12-25 before calsearch existed, OpenSTA gave a worst setup slack of
-3.08 ns with ss_n40C_1v60, -2.23 ns with ss_100C_1v60 and -1.32 ns with ss_n40C_1v76. The
flow repairs both corners (SLOW_LIB_FILES, FAST_LIB_FILES) with a hold margin of 0.1 ns.

## Constraints

Every register of calsearch is clocked on the falling edge. The slice decides on the rising edge,
and q holds until the next decision, so q is captured half a period after the edge that launched
it.

| ports | constraint | source of the figure |
|---|---|---|
| clk | 4 ns period, 50 ps uncertainty and transition | 250 MS/s |
| q[14:0], latest | 2.004 ns after the rising edge | the 1.9 ns limit of a 0.5 mV decision plus the clock buffer's largest delay, 103.7 ps at ss_hot |
| q[14:0], earliest | 0.162 ns after the rising edge | the buffer's 64.7 ps at ff_cold plus the SR latch's 97 ps at ff_cold, which no decision beats |
| rst_n, start, log2n, fine | 1.0 ns latest, 0 earliest | logic of the same clock |
| every output | 1.0 ns before the rising edge | cal settles through insel in 0.82 ns at ss_cold, the slowest of the array's control inputs |
| every output | 50 fF load | a trim line across the array |

The buffer and SR latch delays and the cal settling time are the locked corners of `make crossings`
(doc/crossings.md, schematic, 2026-12-25). The decision time is counted from the clock pin, so it
holds the buffer already, and adding the buffer once more keeps the bound safe. For comparison,
the whole CI run of 2026-12-25 18:59 UTC on the extracted slice gave a 0.5 mV decision of 1.682 ns
at ss_cold at worst and a 5 mV decision of 0.837 ns at ff_cold at best.

## Results

Run of 2026-12-25, 21:05 to 21:27 UTC, rtl/calsearch.sv as taken from the logic branch at commit
eb9eaa8, two cores (NUM_CORES = 2). The flow took 985 s of steps (17 minutes of wall time), most of
it in global routing with timing repair (236 s) and detailed routing (575 s). A second run from an
empty work area through `signoff sim signoff/humslice.toml flow` (21:53 to 22:10 UTC) gave the same
figures in 16.3 minutes.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | -14.805 ns | -3.785 ns | flow_setup_slack: missed |
| worst hold slack | 0.447 ns | 0.190 ns | flow_hold_slack: met |
| max slew and capacitance violations | 0 | 0 | |
| routing DRC violations | 0 | | |
| antenna violations | 0 | | |
| violations in all | 0 | | flow_violations: met |

The block holds about 10,300 cells, 888 of them flops, on 98,100 um2 of placed area at 60%
utilization.

The setup misses are in the RTL, not in the flow. The worst path starts at q[12], arriving 2.004 ns
after the rising edge, and runs through the slice's count (balance, one up or down), its magnitude
(distance), the compare with the count at m (distance_m) and the next code into tp_code, which the
falling edge must capture in the same half period. That logic alone takes about 15.5 ns at the
slow corner and about 4 ns at the fast corner. A register-to-register path through the same chain
(balance to tp_code, a full period) has a slack of -12.96 ns at the slow corner and -0.40 ns at the
fast corner, so registering q alone does not close it either.
q must go straight into a flop on the falling edge, with the count and the compare after it and
cut to fit the 4 ns period.

## Not done

- The flow's own `make lvs` fails as installed. KLayout stops reading the CDL with "Pin count
  mismatch between circuit definition and circuit call: 6 expected, got 7". Sign-off does not use it.
- The flow was run on one RTL only. It must be run again when calsearch changes.
