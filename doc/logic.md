# Calibration logic

calsearch (rtl/calsearch.sv) finds the trim code of all fifteen slices at once. It puts the array in
cal mode, so each slice compares its own taps, and counts the ones of q over a number of decisions
set by log2n. The search itself is defined once, in model/search.py. The cocotb bench holds the RTL
to that definition, and the transistor benches call the same functions with one decision a step.

calsearch takes q on the rising edge of clk and runs everything else on the falling edge. cal,
fineb, tpb, tnb, done and the flags are launched on the falling edge. They settle at the array by
the second rising edge after their launch, since the first decision after any of them moves is a
settling one that no count takes (design review R15). A pin may thus still move in the evaluate
phase of that settling decision, which design review R4 kept free of pin moves.

q is taken on the rising edge because the falling edge leaves it no room. A 0.5 mV decision may
end 1.9 ns after the rising edge at the array's clock pin, and q then holds until the next decision
changes it, no earlier than 0.162 ns after the next rising edge. The falling edge at 2.0 ns would
leave 0.1 ns for the clock tree and the flop's setup, while the next rising edge sits in the middle
of that window with 2.1 ns of setup room and 0.162 ns of hold. Thirty-one flops switch on the
rising edge: each slice's one_rise and zero_rise, which take q already gated by counting, and
counting itself. They drive no trim line and are few beside the other 1699 flops, but their effect
on the pins during phase 1 has not been measured (R14).

## Ports

| port | direction | function |
|---|---|---|
| clk | in | the array's clock, 4 ns |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge, seen on a falling edge of clk while idle, starts a search at the next falling edge |
| log2n[3:0] | in | N = 2^log2n decisions a step, taken with start. Above 6 it counts as 6 (N = 64, last counts 512), twice the largest N the design needs (32 for a 2.6 mV step with 1.5 mV of noise), which keeps the counts at 12 bits |
| fine | in | fine range, registered twice and driven out as fineb |
| q[14:0] | in | q[k-1] is slice k's output |
| cal | out | high during a search |
| fineb | out | fine range at 0, two falling edges after fine changes |
| tpb[74:0], tnb[74:0] | out | trim pins, active low. tpb[5(k-1)+b] drives tpb<k>_<b> of humslice |
| out_of_range[14:0] | out | slice k ended at magnitude 31 |
| done | out | the codes on the pins are the search's result. The decision at the first rising edge after done rises settles them and is not a result |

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

Every step starts with one settling decision after the code changes, even where it has not, and
ends with six more decisions on the same code while the last count reaches the next code
(LATENCY in model/search.py). A search takes 22N + 56 decisions from the falling edge that starts
it to the one that raises done.

| log2n | N | last counts | decisions | time at 250 MS/s |
|---|---|---|---|---|
| 0 | 1 | 8 | 78 | 0.31 us |
| 3 | 8 | 64 | 232 | 0.93 us |
| 4 | 16 | 128 | 408 | 1.63 us |
| 5 | 32 | 256 | 760 | 3.04 us |
| 6 | 64 | 512 | 1464 | 5.86 us |

A change of fine stops a search and clears done, the flags and every code, because codes found in
one range do not hold in the other. A new start is needed. A start during a search is ignored.
start, log2n and fine are registered on the falling edge before they act, so a search starts one
falling edge after the one that sees start, and a change of fine acts two falling edges after it.

## Pipeline

Decision j of a step (the first is the settling one) is made on the rising edge j after the code
was launched, and n is the step's count (N, or 8N for the last two). q reaches the next code
through these registers.

| falling edge | what happens |
|---|---|
| j + 1 | one_rise or zero_rise (q taken on rising edge j + 1 where counting is high) becomes the slice's one or zero event |
| j + 2 | the event moves the count's lowest nibble |
| n + 5 | the last carry has reached the top nibble, and the counts are exact |
| n + 6 | majority and nearer are registered from the counts |
| n + 7 | the next code is launched, with done at the end of the last step |

Each count is 12 bits in three nibbles. A nibble passes its carry to the next one edge later, so no
carry runs through more than four bits in one period, and the count is exact two edges after its
last event. The last step needs no magnitude or compare. At m + 1 the balance goes on from the
count at m, so it holds b(m) + b(m + 1), while a second count (difference) starts from b(m) and
counts the other way, to b(m) - b(m + 1). |b(m + 1)| < |b(m)| exactly where both are non-zero and
of one sign (nearer). mag + 1 and mag = 31 are registered one edge after mag changes. One edge
after that each slice registers the two sets of pins and magnitude that the step may end on, one
for a count of 1 and one for 0. majority is held at 0 at m + 1 and nearer at 0 elsewhere, so the
count is their OR. In the bits the trial bit stays
where majority equals first, so the two sets trade places where first is 0. The step's end then
only chooses between registers by that one bit. All of this is settled well before a step ends.

The zero test of a count reads its top nibble directly and one registered flag for the two lower
nibbles. The lowest nibble is final from edge n + 3 and the middle one from n + 4, so the flag
holds at n + 6. A change of fine and a start are also found one edge ahead, from fine,
start and idle_next, which reads the last step's end from a register set one edge ahead
(search_end), so that the slices clear their codes from one register (clear).

No gate sits in the half period from a rising-edge flop to a falling-edge one, because at the slow
corner the clock tree reaches the rising-edge flops later and a flop alone takes most of that half
period (doc/flow.md). counting_ahead rises at cycle 0 of a step and falls where cycle first reaches
n, found from the bit of n alone (count_last, registered from n_bits or n_last). The rising edge
copies it to counting, which gates q into one_rise and zero_rise a full period later, and the
next falling edge passes these on to one and zero unchanged. A one-hot tail then counts the
LATENCY - 1 edges from the count's last event to the step's end, so no step compares cycle with a
sum.

## Registers

Every falling-edge register resets to 0, because the library's set flops switch on the rising edge
and would need a clock of their own. A start sets what a search reads.

| register | bits | reset | function |
|---|---|---|---|
| phase | 3 | IDLE | IDLE, FIRST, BITS, LAST_M, LAST_M1 |
| bit_index | 3 | 0 | bit under trial, 4 at start |
| cycle | 10 | 0 | falling edge within the step |
| n_bits, n_last | 10 each | 0 | N and 8N, from log2n at start (at most 6) |
| searching | 1 | 0 | phase is not IDLE |
| fine_seen, fine_mode | 1 each | 0 | fine registered twice, fine_mode drives fineb |
| start_seen, log2n_seen | 1, 4 | 0 | start and log2n registered |
| range_change, begin_search, clear | 1 each | 0 | fine_seen differs from fine_mode, start has risen while idle, and either of them, each registered one edge ahead |
| settle, restart, counting_ahead, step_end, search_end | 1 each | 0 | step control for the next falling edge, search_end at the end of the last step |
| at_first, at_bits, at_last_m, at_last_m1, trial | 1 each, 5 | 0 | phase and the bit under trial, one edge later, for the slices |
| count_last, tail | 10, 5 | 0 | n, one edge behind the phase, and the edges since the count's last event, one-hot |
| cal, done | 1 each | 0 | outputs |
| counting | 1 | none | counting_ahead, on the rising edge |
| one_rise, zero_rise | 1 each a slice | none | q and counting, on the rising edge |
| one, zero | 1 each a slice | 0 | one_rise and zero_rise, on the falling edge |
| balance | 12 a slice | 0 | ones minus zeros, from zero or, at m + 1, from the count at m |
| difference | 12 a slice | 0 | from the count at m, zeros minus ones |
| low_nonzero | 1 a count | 0 | the two lower nibbles non-zero, one edge later |
| majority, nearer | 1 each a slice | 0 | balance above zero except at m + 1, and at m + 1 only, m + 1 nearer half than m |
| mag_up, top | 5, 1 a slice | 0 | mag + 1 and mag = 31 |
| keep_bit, drop_bit, up_yes, up_no, mag_up_yes | 1 each a slice | 0 | the step's phase with first and top, one edge behind the phase, for the candidates |
| code_yes_q, code_no_q | 5 each a slice | 0 | the magnitude for a count of 1 and of 0, one edge before the pins' candidates |
| tp_yes, tn_yes, mag_yes, tp_no, tn_no, mag_no | 5 each a slice | 0 | pins and magnitude for a count of 1 and of 0 |
| step_here, first_here | 1 each a slice | 0 | the slice's own copies of step_end and of the first step's end |
| dp | 1 a slice | 0 | side of the code, 1 at start and at a change of fine |
| first | 1 a slice | 0 | majority at code zero |
| mag | 5 a slice | 0 | magnitude kept so far |
| flag | 1 a slice | 0 | out of range |
| tp_code, tn_code | 5 each a slice | 0 | codes on the pins, inverted to tpb, tnb |

The nibble carries of the two counts add four registers a slice. An up-down count of ones minus
zeros gives the majority from its sign, so no slice compares against N.
`yosys -p "read_slang rtl/calsearch.sv; synth -top calsearch"` maps it to 7196 generic cells with
1730 flip-flops (2026-12-26).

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
- done rises exactly 22N + 56 decisions after the search starts, with cal high throughout and low at done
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
| log2n_above_6_counts_as_6 | 9, counted as 6 | 2.6 mV, 1.5 mV | sigma 10 mV, seed 14 | 1.39 mV |
| fine_range_change_clears_the_codes | 0 | 2.6 then 1.6 mV, none | the edge offsets | 2.60, 1.38 mV |

The last case also changes fine after done and in the middle of a search, and expects done low and
every pin at 1 two falling edges later, with fineb following. reset_puts_every_trim_pin_high checks
every tpb and tnb bit at 1 during and after reset.

The reset test (tb/reset_test.sv, plain SystemVerilog on Icarus) asserts reset with no clock edge,
then runs searches at log2n 0 and 1 on a shifting q pattern, changes fine and resets in the middle of
a search. It samples every output after each falling edge.

## Results

`signoff sim signoff/humslice.toml logic --corner tt` (RTL at commit 5138998, no corner bears on
it, 2026-12-25): failures = 0 and unknown_outputs = 0, with the residuals in the table above. The
whole bench takes about 6 s.

`signoff sim signoff/humslice.toml convert --corner tt` ran the RTL of commit a95460d in the
whole circuit through d_cosim, with the extracted slice (2026-12-25, 22:33 UTC). It gives
code_errors = 0 and search_cycles = 78 in the nominal run and in both mismatch samples, whose
codes reach -6 to +4. Each run takes about 11 minutes. It has not been run on the RTL of commit
5138998, whose schedule is the same.

fault_logic (tests/faults/fault_logic.patch) lets a tie at the last step take m + 1. On a patched
copy of the project the same command gives failures = 3 (edges_without_noise_log2n_0,
mismatch_large_step_log2n_4, fine_range_change_clears_the_codes), so logic_bench fails.
