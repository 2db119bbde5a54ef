# Crossings of the corners

The five locked corners pair slow transistors with the low supply and high passives, and fast
transistors with low passives. We ran each block's shortest bench once at the crossings of the
supply, temperature and passive ranges that those corners leave out. The runs are outside CI
(`make crossings`, configuration benches/crossings.toml), on the schematic with estimated wire
loads, at the first circuit with the fine range of doc/fine_range.md, on 2026-12-25.

| crossing | process | vdd (V) | temp (C) | resistors, capacitors | case |
|---|---|---|---|---|---|
| ss_1v89_cold_rchigh | ss | 1.89 | -20 | high | slow and cold at the high supply |
| ff_1v71_hot_rchigh | ff | 1.71 | 100 | high | fast and hot at the low supply, passives high |
| ss_1v89_cold_rclow | ss | 1.89 | -20 | low | slow transistors with passives low |
| ff_1v89_hot_rclow | ff | 1.89 | 100 | low | fast and hot at the high supply |

Only the ladder holds kit resistors and capacitors, so the passives reach blk_ladder and calibrate
alone. For every other block ff_1v71_hot_rchigh is ff_hot and ss_1v89_cold_rclow is
ss_1v89_cold_rchigh. A first pass at 15:40 UTC ran those benches at all four crossings, and each
pair gave figures equal in every printed digit, so the make target leaves out ss_1v89_cold_rclow
for them. It keeps ff_1v71_hot_rchigh, which for them repeats ff_hot. The ladder has no supply and was run at its two passive crossings, one corner at a time, because
signoff refuses a deck without {vdd} in a run of corners whose supplies differ.

What ran, from 15:58 UTC:
- `make crossings` in full, except its last step. blk_comparator, blk_insel, blk_clkbuf,
  blk_srlatch, blk_finecap, trimrange, trimrange_fine and decision at ss_1v89_cold_rchigh,
  ff_1v71_hot_rchigh and ff_1v89_hot_rclow, then blk_ladder at ff_1v71_hot_rchigh and
  ss_1v89_cold_rclow.
- calibrate, the last step, stopped at once because signoff takes two samples or more, not one.
  It then ran as the target now has it, with samples 1 and 2 at ff_1v71_hot_rchigh and
  ss_1v89_cold_rclow (16:13 to 16:27 UTC), and at ff_hot and ss_cold for comparison (16:28 to
  16:39 UTC).
- For comparison, the block benches at the five locked corners (`signoff sim
  signoff/humslice.toml`, same day). The trimrange, trimrange_fine and decision figures of the
  locked corners are the runs of doc/fine_range.md.

Nothing stops working at a crossing. The one row missed there is the project's cal_normal, which
misses at the locked corners too (calibrate, at the end). The other limits that apply at every
corner all hold. These are trim_range of 40 mV (57.72 mV worst), decision_small of 1.9 ns
(0.939 ns worst), hysteresis of 0.25 mV (0.031 mV worst), fine_range of 30 mV (42.25 mV worst) and
threshold_error of 5 mV (3.625 mV worst). Each figure that goes past a budget of the plan does so at
a locked corner already. The crossings move the ladder's by under 1% and the clock buffer's power
by 9%.

- The middle tap's source resistance is 411 ohm at ff_1v71_hot_rchigh against the plan's 400 ohm,
  and 410 ohm at ss_hot. R_ladder is 1643 ohm there (1637 ohm at ss_hot) against the plan's window
  of 1.2 to 1.6 kohm. The ladder sees resistors high at 100 C in both, and the crossing changes
  only its decoupling MOS.
- Span loss is 0.297 mV at ss_1v89_cold_rclow against a 0.3 mV budget (0.296 mV at ff_cold).
  R_ladder is 1176 ohm there, 4 ohm below ff_cold's 1180 ohm, under the window's 1.2 kohm.
- The clock buffer draws 0.813 mW at ff_1v89_hot_rclow, the most of any corner (0.749 mW at
  ff_cold), against the plan's 0.4 mW. Its edges stay within 62.5 ps.
- At ff_1v89_hot_rclow the fine range's level-8 step is 1.735 mV and the normal range's largest
  first step is 3.46 mV (comparator block), the largest of any corner. The fine_step row holds at
  tt only (1.484 mV). A step of 1.735 mV leaves a residual of about 0.87 mV against the fine
  range's 2.5 mV threshold budget, so we leave the fine range as it is.

## Comparator (blk_comparator)

| corner | first step, level 8 (mV) | largest first step (mV) | range, smaller bank (mV) | 5 mV decision (ns) | 0.5 mV decision (ns) | reset dp-dn (mV) | energy (pJ) |
|---|---|---|---|---|---|---|---|
| ss_1v89_cold_rchigh | 2.28 | 2.70 | 61.6 | 0.557 | 0.645 | 0.00 | 0.341 |
| ff_1v71_hot_rchigh | 2.80 | 3.18 | 72.5 | 0.553 | 0.653 | 0.00 | 0.295 |
| ff_1v89_hot_rclow | 3.12 | 3.46 | 79.4 | 0.512 | 0.595 | 0.00 | 0.355 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 1.98 (ss_cold) to 2.80 (ff_hot) | 2.36 (ss_cold) to 3.18 (ff_hot) | 54.7 (ss_cold) to 72.5 (ff_hot) | 0.413 (ff_cold) to 0.763 (ss_hot) | 0.475 (ff_cold) to 0.900 (ss_hot) | 0.00 | 0.283 (ss_cold) to 0.335 (ff_cold) |

## Input select (blk_insel)

| corner | on-resistance, worst (ohm) | cal settling (ns) | coupling, cal (mV) | coupling, normal (mV) |
|---|---|---|---|---|
| ss_1v89_cold_rchigh | 782 | 0.807 | 1.69 | 1.40 |
| ff_1v71_hot_rchigh | 323 | 0.573 | 1.03 | 0.63 |
| ff_1v89_hot_rclow | 320 | 0.550 | 1.03 | 0.63 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 323 (ff_hot) to 783 (ss_cold) | 0.573 (ff_hot) to 0.822 (ss_cold) | 1.03 (ff_hot) to 1.69 (ss_cold) | 0.63 (ff_hot) to 1.40 (ss_cold) |

## Clock buffer (blk_clkbuf)

| corner | ck rise (ps) | ck fall (ps) | delay, rise (ps) | duty (%) | power (mW) |
|---|---|---|---|---|---|
| ss_1v89_cold_rchigh | 57.2 | 49.6 | 86.1 | 49.9 | 0.756 |
| ff_1v71_hot_rchigh | 59.1 | 62.5 | 87.7 | 49.7 | 0.668 |
| ff_1v89_hot_rclow | 52.5 | 56.5 | 77.7 | 49.7 | 0.813 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 44.8 (ff_cold) to 70.2 (ss_hot) | 38.2 (ff_cold) to 70.4 (ss_hot) | 64.7 (ff_cold) to 103.7 (ss_hot) | 49.7 (ff_hot) to 49.9 (ff_cold) | 0.623 (ss_cold) to 0.749 (ff_cold) |

## SR latch (blk_srlatch)

| corner | q rise delay (ns) | q fall delay (ns) | q high, lowest (V) | q low, highest (V) | wrong samples |
|---|---|---|---|---|---|
| ss_1v89_cold_rchigh | 0.126 | 0.122 | 1.884 | 0.029 | 0 |
| ff_1v71_hot_rchigh | 0.102 | 0.107 | 1.704 | 0.028 | 0 |
| ff_1v89_hot_rclow | 0.089 | 0.096 | 1.884 | 0.029 | 0 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 0.097 (ff_cold) to 0.151 (ss_cold) | 0.098 (ff_cold) to 0.142 (ss_cold) | 1.704 (ss_hot) to 1.884 (ff_cold) | 0.025 (ff_cold) to 0.031 (ss_hot) | 0 |

## Fine-range capacitors (blk_finecap)

| corner | Cf on at 1.3 V (fF) | Cf on at 1.0 V (fF) | Cf off (fF) | plate dip on the ramp (mV) |
|---|---|---|---|---|
| ss_1v89_cold_rchigh | 15.80 | 15.49 | 2.95 | 15.7 |
| ff_1v71_hot_rchigh | 15.70 | 15.36 | 2.93 | 17.1 |
| ff_1v89_hot_rclow | 15.70 | 15.36 | 2.92 | 18.2 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 15.63 (ss_hot) to 15.86 (ff_cold) | 15.26 (ss_hot) to 15.58 (ff_cold) | 2.89 (ss_hot) to 2.99 (ff_cold) | 12.9 (ff_cold) to 21.3 (ss_hot) |

## Ladder (blk_ladder)

| corner | R ladder (ohm) | middle tap (ohm) | span loss (mV) | kick peak (mV) | kick settled (ns) |
|---|---|---|---|---|---|
| ff_1v71_hot_rchigh | 1643 | 411 | 0.213 | 5.16 | 1.43 |
| ss_1v89_cold_rclow | 1176 | 295 | 0.297 | 4.42 | 1.02 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 1180 (ff_cold) to 1637 (ss_hot) | 296 (ff_cold) to 410 (ss_hot) | 0.214 (ss_hot) to 0.296 (ff_cold) | 4.42 (ff_cold) to 5.16 (ss_hot) | 1.03 (ff_cold) to 1.42 (ss_hot) |

## Slices 1, 8 and 15 (trimrange, trimrange_fine, decision)

trimrange, normal range (fineb at vdd, 0.4 V full scale):

| corner | range (mV) | step, level 8 (mV) | step, level 1 (mV) | hysteresis (mV) |
|---|---|---|---|---|
| ss_1v89_cold_rchigh | 57.72 | 1.862 | 2.202 | 0.031 |
| ff_1v71_hot_rchigh | 67.44 | 2.175 | 2.461 | 0.000 |
| ff_1v89_hot_rclow | 73.89 | 2.383 | 2.673 | 0.000 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 50.92 (ss_cold) to 67.44 (ff_hot) | 1.644 (ss_cold) to 2.175 (ff_hot) | 1.971 (ss_cold) to 2.461 (ff_hot) | 0.000 |

trimrange_fine (fineb at 0 V, 0.2 V full scale):

| corner | range (mV) | step, level 8 (mV) | step, level 1 (mV) | plate dip (mV) |
|---|---|---|---|---|
| ss_1v89_cold_rchigh | 42.25 | 1.363 | 1.419 | 13.1 |
| ff_1v71_hot_rchigh | 49.40 | 1.593 | 1.643 | 16.6 |
| ff_1v89_hot_rclow | 53.73 | 1.735 | 1.782 | 17.8 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 37.56 (ss_cold) to 49.40 (ff_hot) | 1.213 (ss_cold) to 1.593 (ff_hot) | 1.270 (ss_cold) to 1.643 (ff_hot) | 11.5 (ss_cold) to 16.6 (ff_hot) |

decision, normal range, worst code and sign:

| corner | 5 mV decision (ns) | 0.5 mV decision (ns) | late decisions |
|---|---|---|---|
| ss_1v89_cold_rchigh | 0.823 | 0.939 | 0 |
| ff_1v71_hot_rchigh | 0.781 | 0.879 | 0 |
| ff_1v89_hot_rclow | 0.710 | 0.790 | 0 |
| locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) | 0.601 (ff_cold) to 1.079 (ss_hot) | 0.677 (ff_cold) to 1.229 (ss_hot) | 0 |

## The array (calibrate)

calibrate holds the ladder, so it feels the passives. Samples 1 and 2 at each passive crossing,
and for comparison at the locked corner next to it with the same seeds (ff_hot differs from
ff_1v71_hot_rchigh in the passives alone):

| corner | sample | threshold error (mV) | worst level | cal/normal (mV) | untrimmed worst (mV) | span loss (mV) |
|---|---|---|---|---|---|---|
| ff_1v71_hot_rchigh | 1 | 1.875 | 2 | 1.25 | 18.95 | 0.213 |
| ff_1v71_hot_rchigh | 2 | 3.625 | 11 | 1.25 | 12.99 | 0.213 |
| ss_1v89_cold_rclow | 1 | 1.875 | 14 | 1.00 | 17.75 | 0.297 |
| ss_1v89_cold_rclow | 2 | 2.125 | 1 | 1.00 | 12.46 | 0.297 |
| ff_hot | 1 | 2.125 | 15 | 0.75 | 18.49 | 0.282 |
| ff_hot | 2 | 3.125 | 11 | 0.75 | 13.70 | 0.282 |
| ss_cold | 1 | 2.125 | 14 | 0.75 | 18.45 | 0.224 |
| ss_cold | 2 | 1.625 | 15 | 0.50 | 12.23 | 0.224 |

- threshold_error holds at both crossings, 3.625 mV at worst against 5 mV. That is 0.5 mV more than
  ff_hot's sample 2, and equal to the worst of whole run 3 of the first circuit (ff_hot,
  sample 3, 2026-12-25, before Cf was added).
- cal_normal misses its 0.5 mV at both crossings, with 1.25 mV at ff_1v71_hot_rchigh and 1.0 mV
  at ss_1v89_cold_rclow. It already misses at the locked corners (0.5 to 1.25 mV over whole
  run 3 of the first circuit) and stands in signoff/pending. High passives under fast transistors
  add 0.5 mV to it against ff_hot at the same seeds. The likely cause is the taps' source
  resistance, 411 ohm there against 311 ohm at ff_hot, under the kick of the decided slices. No
  run separates that cause.
- enob and model_agreement printed nothing, since the model is not built.
