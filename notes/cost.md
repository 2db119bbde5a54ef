# Run cost (design review DR8)

Measured in the whole `signoff run signoff/humslice.toml -j 8` of 2026-12-25 (8 cores, every bench at
its corners at once, so each run shares the machine with seven others), first circuit, schematic.

| run | devices simulated | time points a cycle | decisions or cycles | minutes |
|---|---|---|---|---|
| calibrate, tt, sample 1 | 724 MOS (15 slices x 45, clock buffer 4, ladder 15 decoupling MOS, 30 in the q loads) and 48 poly resistors | 145 a one-cycle decision (2.5 ns run from the operating point) | 138 one-cycle decisions | 7.6 |
| calibrate, ss_cold, sample 1 | the same | 145 | 138 | 6.1 |
| convert, tt | the same, through the top cell | 146 a one-cycle search step; 225 a 4 ns cycle in the 96-cycle conversion | 6 search steps, 96 cycles | 8.3 |
| convert, ss_cold | the same | 146; 224 | 6, 96 | 7.8 |

The whole run took 20.7 minutes of wall time (141 minutes of CPU). Alone on the machine, one
calibrate run at tt took 3.5 to 3.8 minutes (signoff sim, three samples at once).

Benches set `minutes` (calibrate and convert 30, trimrange and decision 20), far above what they
took; a time-out fails the run. Nothing was cut: calibrate uses 138 decisions against the plan's 130
(the final-trip window was widened to +-16 mV, 7 rounds of 15 levels, so that the trips of this first
circuit, up to 16 mV off, are measured rather than clipped at the window's edge).

On a machine of 2 cores the same CPU time would take about 70 minutes; CI is planned on 8 cores.
