# calsearch through the stock flow

calsearch (rtl/calsearch.sv) goes through the stock OpenROAD flow for sky130hd ($FLOW_HOME) by one
script, flow/run.sh. Its work area is build/flow. The script runs the flow to `finish`, counts the
antenna violations of the routed block with OpenROAD, then times the routed netlist with its
extracted parasitics (6_final.v, 6_final.spef) in OpenSTA at the slow and fast corners. The flow
bench (benches/flow.py, `make flow`) runs the script and prints the figures of the three rows.

| file | what it holds |
|---|---|
| flow/config.mk | the design for the flow: slang front end, CORNERS = slow fast, ABC given half the period, core utilization 40% |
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

calsearch takes q on the rising edge after its decision and runs every other register on the
falling edge (doc/logic.md). q is valid from the end of one decision until the next decision changes
it, so the rising edge that takes it lies in the middle of that window.

| ports | constraint | source of the figure |
|---|---|---|
| clk | 4 ns period, 50 ps uncertainty and transition | 250 MS/s |
| q[14:0], latest | 1.9 ns after the rising edge, taken on the next one | the limit of a 0.5 mV decision, counted from the array's clock pin, so the clock buffer is in it |
| q[14:0], earliest | 0.162 ns after the rising edge | the buffer's 64.7 ps at ff_cold plus the SR latch's 97 ps at ff_cold, which no decision beats |
| rst_n, start, log2n, fine | 1.0 ns latest, 0 earliest | logic of the same clock |
| every output but cal | 1.0 ns before the second rising edge after launch, earliest after the rising edge before it | the array's settling after the pin. The first decision after a move settles and is not counted |
| cal | 1.5 ns before the second rising edge after launch | the cal_settle row's limit: the slices' cal buffers settle the switch gates in up to 1.03 ns (ss_cold, doc/benches.md) |
| cal, fineb | 154 fF, 149 fF load | the array's pins, below |
| tpb, tnb of bit 0 to 4 | 34, 35, 42, 48, 57 fF load | the array's pins, below |
| done, out_of_range | 50 fF load | logic outside the macro, of unknown size |

The outputs take a two-cycle setup multicycle and the matching one-cycle hold. An output launched
on the falling edge has until the second rising edge after it, because the decision at the first
one is a settling decision that calsearch never counts. The RTL holds this for every move:

- tpb and tnb move at a step's end, at the start, at a change of fine and at reset. Each step
  begins with its settling decision, and a change of fine or a reset stops the search.
- cal rises at the start and falls at the end with the final codes. After the end the first
  decision settles the final codes and is not a result (doc/logic.md, port done). The convert bench
  already starts its ramp one settling cycle after the codes land.
- fineb moves only on a change of fine, which clears the codes and stops the search. The next
  search starts one edge later at the earliest, with its own settling decision.
- done and out_of_range are read by logic, not by the array. They move with the codes and are read
  with them.

Without the multicycle the outputs cannot meet the slow corner with any RTL. At ss_n40C_1v60 the
clock tree alone takes 1.30 ns of the 2 ns after the falling edge, the flop 1.16 ns and the pin's
inverter 0.28 ns (run of 22:37 UTC below). A pin may therefore still move during the evaluate phase
of the settling decision at the slow corner (design review R15).

### Pin loads

Each load is what the array puts on the pin plus its wiring. The array's part comes from one
transient of a single extracted slice at tt (build/extracted/slice_merged.spice, 2026-12-26 08:47
UTC, ngspice run directly, not a signoff bench). Each pin was moved between the rails in 1 ns with
the clock low, and the charge drawn from its source was divided by vdd. That charge holds the
Miller part of the slice's own cal buffer and the wire's coupling to calx, cali and calb, which
swing with cal. The trim bits were moved one at a time.

| pin | one slice (fF) | wiring (fF) | load (fF) |
|---|---|---|---|
| cal | 8.24 | 30, the line along the array (cwcal) | 15 x 8.24 + 30 = 154 |
| fineb | 7.93 | 30, the line along the array (cwfine) | 15 x 7.93 + 30 = 149 |
| trim bit 4 | 24.86 | 31.2, route to the logic | 56.1, taken as 57 |
| trim bit 3 | 16.25 | 31.2 | 47.5, taken as 48 |
| trim bit 2 | 10.42 | 31.2 | 41.6, taken as 42 |
| trim bit 1 | 3.33 | 31.2 | 34.5, taken as 35 |
| trim bit 0 | 2.03 | 31.2 | 33.2, taken as 34 |

A trim pin drives the channel of its bit's MOS capacitor in one slice, and its route is the one
that the benches put on q (doc/benches.md). The SDC sets the loads port by port in a loop over the
slices, tpb[5(k-1)+b] and tnb[5(k-1)+b] for bit b of slice k.

The buffer and SR latch delays and the cal settling time are the locked corners of `make crossings`
(doc/crossings.md, schematic, 2026-12-25). The 1.9 ns is the decision row's limit, measured from
the clock pin, so it holds the buffer already. For comparison, the whole CI run of 2026-12-25 18:59 UTC on the extracted
slice gave a 0.5 mV decision of 1.682 ns at ss_cold at worst and a 5 mV decision of 0.837 ns at
ff_cold at best.

## Results

Each run went to `finish` on two cores (NUM_CORES = 2) and was timed by flow/sta.tcl on the routed
block with its extracted parasitics, through `signoff sim signoff/humslice.toml flow` (2026-12-25
up to 23:43, 2026-12-26 from 02:11). Slack is in ns, minutes are the bench's wall time.

| start (UTC) | RTL and flow | setup slow | setup fast | hold slow | hold fast | violations | minutes |
|---|---|---|---|---|---|---|---|
| 21:05 | q on the falling edge with 2.004 ns, 20-bit counts (logic branch, eb9eaa8) | -14.805 | -3.785 | 0.447 | 0.190 | 0 | 17 |
| 22:09 | q on the rising edge, counts in nibbles, six decisions of latency (f095e4c) | -2.235 | -0.025 | 0.221 | 0.149 | 0 | 9.4 |
| 22:26 | phase and bit under trial registered, codes in reset-to-zero flops (a95460d) | -1.919 | 0.016 | 0.193 | 0.141 | 0 | 10.4 |
| 22:37 | outputs without port buffers (56270f3) | -1.797 | 0.049 | 0.168 | 0.134 | 0 | 13.5 |
| 23:04 | outputs to the first counted decision (two-cycle multicycle), step end choosing between registered candidates, clears registered, ABC at half the period (0576d7d) | -0.698 | 1.006 | 0.250 | 0.146 | 0 | 13.8 |
| 23:12 | majority and nearer held at 0 outside their step, the slices' own step flags (d196e3c) | -0.312 | 0.777 | -0.104 | 0.129 | 0 | 11.9 |
| 23:18 | end of counting registered one edge ahead (5138998) | -0.045 | 0.981 | 0.164 | 0.125 | 0 | 13.1 |
| 23:43 | q_rise straight into a flop of its own, counting applied after it (not kept) | -0.267 | 0.943 | 0.594 | 0.132 | 0 | 13.2 |
| 02:11 | q gated by counting on the rising edge (one_rise, zero_rise), no gate in the half period after it (f30458a) | -0.373 | 0.942 | 0.206 | 0.140 | 0 | 10.8 |
| 02:25 | counting itself on the rising edge, from counting_ahead one edge early (1035424) | -0.885 | 0.952 | 0.265 | 0.137 | 0 | 12.3 |
| 02:40 | end of counting from the bit of a registered power of two, the search's end registered (7a32475) | -0.151 | 0.976 | 0.230 | 0.128 | 0 | 10.2 |
| 02:52 | N and 8N registered at the start, searching registered (19aebb8) | -0.769 | 0.802 | -0.072 | 0.130 | 0 | 13.5 |
| 03:07 | step's end from a one-hot tail, every falling-edge flop reset to 0 (27aeeb1) | 0.0005 | 0.997 | 0.185 | 0.136 | 0 | 13.3 |
| 03:22 | step_end, clear and first_end copied into each slice (8718f3d) | -0.119 | 0.784 | 0.198 | 0.127 | 0 | 12.3 |
| 03:37 | clear central again, candidate codes in two edges (75f86be) | 0.0997 | 0.987 | 0.170 | 0.138 | 0 | 10.5 |
| 03:48 | the same RTL again, on the project at caa14a8 | 0.0997 | 0.987 | 0.170 | 0.138 | 0 | 10.7 |
| 04:48 | the end of counting written once, search_end from the next step_end, the same logic | 0.1077 | 0.9715 | 0.165 | 0.126 | 0 | 10.9 |
| 08:49 | the array's pin loads in place of 50 fF on every output (cal buffered in the slice, 27d9e84 and the SDC of this note) | 0.0894 | 0.993 | 0.1222 | 0.1328 | 0 | 12.5 |

The run of 23:12 went through a copy of the project at its commit, beside the one of 23:04. Two
earlier runs with the multicycle (22:57 at df13cd3, 23:01 at d2dd62b) were stopped in global routing
once timing repair stalled at -0.80 and -1.10 ns on the slices' code choice, which the next commit
rebuilt. They give no figures.

The run of 08:49 is the design as it stands. It has the RTL of the run of 04:48 and the pin loads
above, and every row is met. The flow drives cal with a buf_16 and fineb with a buf_4, and each trim
pin with an inv_1 from its code flop. The worst setup path at the slow corner is a full-period path
of the falling edge (trial to a slice's code_no_q, 0.089 ns), and the worst hold check is the
removal of rst_n at a code flop (0.122 ns, slow). The outputs themselves keep at least 1.61 ns of
setup slack at the slow corner, cal 1.90 ns (OpenSTA on the run's routed block, 09:10 UTC).
That run still gave cal the 1.0 ns output delay of the others. With the 1.5 ns that the SDC now
gives it, the same routed block, timed again by OpenSTA without a new route (09:24 UTC), keeps cal
at 1.40 ns of setup slack at the slow corner and the same worst slacks at both corners. The next
flow run will route with it.

The run of 04:48 was the design before the pin loads. The runs of 03:37 and 03:48, on the RTL before two of
its expressions were rewritten with the same logic, gave the same figures to the last digit, so the
flow repeats itself on one input, and the CI of 52bd136 repeated them once more. Every row is met in
all three. Their routing DRC,
antenna, slew and capacitance counts are all 0. The routed block holds 1730 flops, 31 of them on
the rising edge.

The run of 23:18 had left four endpoints at -0.045 ns, all of one kind: q_rise (rising edge) to a
slice's one event (falling edge), half a period through an AND with counting. That half period
also carries the clock tree's skew, since the tree reached the rising-edge flops 0.45 ns later, and
a flop alone takes 0.78 ns of it. q is now gated on the rising edge by counting, which is itself a
rising-edge copy of counting_ahead, set one falling edge early. The gate thus lies in a full
period, and the half period to the falling edge holds no logic (0.47 ns of slack in the run of
02:11). The runs that followed moved the misses onto full-period paths of the falling edge, each
with a slow gate of the ss_n40C_1v60 view (or3 and or4 at 1.0 to 1.5 ns) or a wide fanout. These
were cut in turn: a compare with a sum (the end of counting and of the step) gave way to the bit of
a registered power of two and a one-hot tail, set flops (which the library has on the rising edge
only, behind a clock inverter) gave way to reset-to-zero ones, each slice took its own copy of the
step's end, and the candidate codes were split over two edges.

In the run of 04:48 the worst setup path at the slow corner is q to one_rise, at 0.1077 ns, where
the flow has put hold buffers on q for the fast corner (0.0997 ns at 03:37 and 03:48). Hold is met
by 0.165 ns (slow) and 0.126 ns (fast). In the run of 02:52 a removal check of rst_n at one code flop missed hold by
0.072 ns at the slow corner, as one did at 23:12. Both met again in the next run with the same
constraints, so this check depends on placement and is worth watching.

## Not done

- The outputs' multicycle relies on a reader of done taking the first decision after done as a
  settling one (doc/logic.md, port done), as the convert bench does.
- The flow's own `make lvs` fails as installed. KLayout stops reading the CDL with "Pin count
  mismatch between circuit definition and circuit call: 6 expected, got 7". Sign-off does not use it.
