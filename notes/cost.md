# Run cost (design review DR8)

Measured in the whole `signoff run signoff/humslice.toml` of 2026-12-25, 12:10 UTC ("run 3") on a
machine of 8 cores: signoff ran the benches' corners and samples side by side, so each run shared
the machine with up to seven others. Schematic of the circuit with the gate-charge dummies and the
bus decoupling. Minutes are the benches' own minutes_run figures.

| run | devices simulated | time points a cycle | decisions or cycles | minutes |
|---|---|---|---|---|
| calibrate, tt, sample 1 | 829 MOS (15 slices x 50, clock buffer 4, ladder 15 decoupling MOS, bus decoupling 30, q loads 30) and 48 poly resistors | about 145 a one-cycle decision (2.5 ns from the operating point; counted in the first circuit's whole run, not again) | 138 one-cycle decisions | 5.60 |
| calibrate, ss_cold, sample 1 | the same | the same | 138 | 5.40 |
| convert, tt | the same, through the top cell | about 230 a 4 ns cycle of the conversion (convert.data of run 3: 22324 points in 96 cycles) | 6 search steps, 96 cycles | 5.79 |
| convert, ss_cold | the same | not counted | 6, 96 | 5.26 |

All 15 calibrate runs took 5.0 to 6.6 minutes, the five convert runs 5.1 to 5.8. The whole run took
19.0 minutes of wall time (1139 s). convert has had one settling cycle more since (97 cycles, 96
judged): 5.5 minutes at tt and 5.6 at ff_cold, two runs side by side.

Benches set `minutes` (calibrate and convert 30, trimrange and decision 20), far above what they
took; a time-out fails the run. Nothing was cut: calibrate uses 138 decisions against the plan's 130
(the final-trip window is +-16 mV, 7 rounds of 15 levels, so that trips far off are measured rather
than clipped at the window's edge).

CI is expected to take about 25 minutes on 8 cores; on a machine of 2 cores the same CPU time would
take over an hour, past the 45 minutes of the plan, and cycles would have to be cut there.
