# Calibration logic

calsearch (rtl/calsearch.sv) finds the trim code of all fifteen slices at once. It puts the array in
cal mode, so each slice compares its own taps, and counts the ones of q over a number of decisions
set by log2n. The search itself is defined once, in model/search.py. The cocotb bench holds the RTL
to that definition, and the transistor benches call the same functions with one decision a step.

Every register of calsearch is clocked on the falling edge of clk. The slice decides on the rising
edge and q holds until the next one, so the value taken on the falling edge belongs to the decision
of the same cycle. cal, fineb, tpb and tnb are launched on the falling edge too and stay still for
the whole evaluate phase.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | the array's clock, 4 ns |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge, seen on a falling edge of clk while idle, starts a search |
| log2n[3:0] | in | N = 2^log2n decisions a step, taken at start |
| fine | in | fine range, registered and driven out as fineb |
| q[14:0] | in | q[k-1] is slice k's output |
| cal | out | high during a search |
| fineb | out | fine range at 0, one falling edge after fine changes |
| tpb[74:0], tnb[74:0] | out | trim pins, active low. tpb[5(k-1)+b] drives tpb<k>_<b> of humslice |
| out_of_range[14:0] | out | slice k ended at magnitude 31 |
| done | out | the codes on the pins are the search's result |

Reset puts every tpb and tnb bit at 1 (no capacitor), cal, done and the flags at 0 and fineb at 1.
humslice lists the trim pins slice by slice, bit 4 first (tpb1_4 to tpb1_0, then tnb1_4 to
tnb1_0, then slice 2), while a Verilog vector lists its highest index first. A netlist or a bridge
must therefore join the pins by name and index, never by position in the vector.

## Sequence

A search runs as follows, with the same steps in model/search.py:

1. Code zero on both banks. One settling decision, then N counted ones. More than N/2 ones means
   the trip point lies below zero, so the side is dp, else dn. The side is kept even where the
   magnitude ends at 0.
2. For bit 4 down to 0, the bit is added on that side and counted the same way. The bit stays unless
   the majority flips.
3. Magnitude m and then m + 1 are counted over 8N decisions each, on the side of step 1. The code
   whose ones lie nearer 8N/2 is kept and a tie keeps m.
4. At m = 31 the m + 1 count runs on 31 and is not used. The slice keeps 31 and raises its flag.
5. cal falls, the final codes go out and done rises.

Every step starts with one settling decision after the code changes, even where it has not. A
search takes 22N + 8 decisions from the falling edge that sees start to the one that raises done.

| log2n | N | last counts | decisions | time at 250 MS/s |
|---|---|---|---|---|
| 0 | 1 | 8 | 30 | 0.12 us |
| 3 | 8 | 64 | 184 | 0.74 us |
| 4 | 16 | 128 | 360 | 1.44 us |
| 5 | 32 | 256 | 712 | 2.85 us |

A change of fine stops a search and clears done, the flags and every code, because codes found in
one range do not hold in the other. A new start is needed. A start during a search is ignored.

## Registers

| register | bits | reset | function |
|---|---|---|---|
| phase | 3 | IDLE | IDLE, FIRST, BITS, LAST_M, LAST_M1 |
| bit_index | 3 | 4 | bit under trial |
| cycle | 19 | 0 | decision within the step, 0 is the settling one |
| order | 4 | 0 | log2n taken at start |
| fine_mode | 1 | 0 | registered fine, drives fineb |
| start_last | 1 | 0 | start one cycle back, for its rising edge |
| cal, done | 1 each | 0 | outputs |
| dp | 1 a slice | 1 | side of the code |
| first | 1 a slice | 0 | majority at code zero |
| mag | 5 a slice | 0 | magnitude kept so far |
| balance | 20 a slice | 0 | ones minus zeros of the step |
| distance_m | 19 a slice | 0 | the count at m as its distance from N/2 |
| flag | 1 a slice | 0 | out of range |
| tp_code, tn_code | 5 each a slice | 0 | codes on the pins, inverted to tpb, tnb |

An up-down count of ones minus zeros gives the majority from its sign and the distance from N/2
from its magnitude, so no slice compares against N. The counters are wide enough for log2n = 15.
`yosys -p "read_slang rtl/calsearch.sv; synth -top calsearch"` maps it to 6927 generic cells with
888 flip-flops (2026-12-25).

## Counts

The majority N is the smallest power of two for which a trip point half a step from zero is
decided right with probability 0.999, N >= (3.1 / (2 Phi(step / 2 sigma) - 1))^2. This gives 32
for a 2.6 mV step with 1.5 mV noise and 16 for 3.8 mV with 1.5 mV (majority_n in model/search.py).

The last two counts take 8N decisions each. We size them for the worst case, in which the right
code lies at step/2 - a on one side of zero and the wrong one at step/2 + a on the other, with the
wrong one at m so that a tie keeps it. The allowance a is the smallest for which the wrong code is
kept with probability 0.001 or less, from the exact binomial counts. The table comes from
majority_n and allowance in model/search.py (model figures, 2026-12-25), and tests/test_search.py
holds its first and third lines.

| step | noise | N | last counts | allowance | with 4N instead |
|---|---|---|---|---|---|
| 2.6 mV | 1.5 mV | 32 | 256 | 0.30 mV | 0.43 mV |
| 3.2 mV | 1.5 mV | 32 | 256 | 0.33 mV | 0.46 mV |
| 3.8 mV | 1.5 mV | 16 | 128 | 0.51 mV | 0.73 mV |
| 1.6 mV | 1.0 mV | 32 | 256 | 0.20 mV | 0.28 mV |

A kept residual thus stays within step/2 + a with probability 0.999, and a enters the threshold
budget beside the residual. The worst line, 0.51 mV, is the case of the end levels at ff_hot. The
allowance falls about as 1/sqrt of the count, so it is set by the noise more than by the step.

On transistors ngspice's devices make no noise in transient. The transistor benches therefore
decide each step in one cycle (search() with one decision) and take the last step from the trip
points at m and m + 1 measured against the slice's own tap difference (last_step()). calsearch run
at log2n = 0 on silent transistors ties at every last step and keeps m, within a step of zero.

## Testbenches

benches/logic.py runs both benches below and prints `failures` (failed cocotb tests) and
`unknown_outputs` (output bits of the reset test ever seen at x or z). It exits non-zero when either
cannot run or prints no readable result.

The cocotb bench (tb/test_calsearch.py on Icarus) models the slices from the trim model's equation,
trip_k = v_os,k + s_k g(side, m) with a linear g and the level scale s_k (tb/comparators.py), and
draws Gaussian noise for every decision from fixed seeds. A slice decides on each rising edge on
the pins present at it and drives q 1.5 ns later. Each search case then checks:

- the pins of every decision and the final codes and flags equal model/search.py's replay of the
  same noise draws, bit for bit
- done rises exactly 22N + 8 decisions after start, with cal high throughout and low at done
- no trim, cal or fineb pin moves while clk is high, and no slice has both banks on
- each code's noise-free residual lies within step/2 + a, or within a step without noise, and
  exactly the slices beyond 31 steps are flagged

| case | log2n | step, noise | offsets | worst noise-free residual |
|---|---|---|---|---|
| edges_without_noise_log2n_0 | 0 | 2.6 mV, none | 0, +-2.0 (the review's case), +-1.3, a step, up to -120 mV | 2.60 mV (within a step) |
| edges_with_noise_log2n_5 | 5 | 2.6 mV, 1.5 mV | the same | 1.30 mV |
| mismatch_typical_log2n_5 | 5 | 2.6 mV, 1.5 mV | sigma 10 mV, seed 3 | 1.33 mV |
| mismatch_large_step_log2n_4 | 4 | 3.8 mV, 1.5 mV | sigma 10 mV, seed 5 | 2.48 mV |
| ties_log2n_2 | 2 | 2.6 mV, 1.5 mV | within 0.3 mV of zero | replay only |
| range_end_log2n_3 | 3 | 2.6 mV, 1.5 mV | 31 steps +-1 mV, both signs | replay only |
| fine_range_change_clears_the_codes | 0 | 2.6 then 1.6 mV, none | the edge offsets | 2.60, 1.38 mV |

The last case also changes fine after done and in the middle of a search, and expects done low and
every pin at 1 one falling edge later, with fineb following. reset_puts_every_trim_pin_high checks
every tpb and tnb bit at 1 during and after reset.

The reset test (tb/reset_test.sv, plain SystemVerilog on Icarus) asserts reset with no clock edge,
then runs searches at log2n 0 and 1 on a shifting q pattern, changes fine and resets in the middle of
a search. It samples every output after each falling edge.

## Results

`signoff sim signoff/humslice.toml logic --corner tt` (RTL, no corner bears on it, 2026-12-25):
failures = 0 and unknown_outputs = 0, with the residuals in the table above. The whole bench takes
about 7 s.

fault_logic (tests/faults/fault_logic.patch) lets a tie at the last step take m + 1. On a patched
copy of the project the same command gives failures = 3 (edges_without_noise_log2n_0,
mismatch_large_step_log2n_4, fine_range_change_clears_the_codes), so logic_bench fails.
