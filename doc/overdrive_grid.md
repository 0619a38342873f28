# Overdrive grid

`make overdrive-grid` drives a -10 dBm burst a half into every code at 163 MHz, 250 MHz, 1 GHz and 2 GHz at the five corners. The burst starts on a zero crossing at 30 ns and lasts a whole number of periods, about 30 ns, and a -40 dBm tone at the same frequency runs under it from the start. The bench prints the highest Vce of any HBT over the run and the recovery, the time from the burst's end until the gain, read from the small tone over four periods at a time, stays within 0.1 dB of its value before the burst. Steps are a twentieth of the period. The 160 runs took over an hour on five cores, with other simulations beside them, so CI runs only the `overdrive` bench's four worst cases.

The run below started 16:31 UTC on 2026-12-20 on the design of 211f010, before the output stage's header gate got its 5 kohm pull-up and was split in four (see the note "Power-down and wake-up"). It was not run again on the later design. Per corner, the worst of the 32 cases:

| Corner | Highest Vce (V) | Case | Slowest recovery (ns) | Case |
|---|---|---|---|---|
| typical | 1.257 | code 0, 163 MHz | 98 | code 1, 163 MHz |
| slow_cold | 1.087 | code 0, 163 MHz | 92 | code 1, 163 MHz |
| slow_hot | 1.073 | code 0, 163 MHz | 80 | code 0, 163 MHz |
| fast_cold | 1.451 | code 0, 163 MHz | 166 | code 0, 163 MHz |
| fast_hot | 1.418 | code 0, 163 MHz | 110 | code 0, 163 MHz |

The grid has no mismatch samples. Without mismatch, every HBT stays under the specification's 1.5 V at every code, frequency and corner. With the kit's mismatch at fast_cold a -10 dBm burst at code 0 takes an input-stage HBT past 1.5 V in some samples (see the note "Headroom under overdrive"). The band's low end is the worst case, because its longer half-period lets a cut-off collector reach its rail, and code 0 because it drives the stages hardest. The 163 MHz margin at fast_cold is 49 mV, less than the 50 mV that the project's other Vce rows keep, and 163 MHz is outside the CI row, which takes 250 MHz and 1 GHz as the plan sets.
