# Run time

CI may run on a machine of 2 cores within two hours, so a whole `make check` is held to 100 core-minutes of simulation, counted as the user and system time of its child processes (`/usr/bin/time make check`). That leaves room for the rows still to come. Every bench's cost is set by counts, never by a clock, and no locked row, corner, crossing or mismatch sample was dropped to reach it.

## Where the time went

The plan estimated about 215 core-minutes for the landed design. Measured here as the CPU time of `make check`'s child processes, a clean clone of ffae49e took 94.8 core-minutes and 1027 s on 8 cores (started 09:38 UTC on 2026-12-20, with other simulations running beside it for part of the time). Its runs, from `benches/cost.py` on that run's folders:

| Bench | Runs | Core-minutes |
|---|---|---|
| `p1db` | 17 | 35.8 |
| `ac` | 172 | 21.3 |
| `function` | 5 | 19.7 |
| `model` | 5 | 13.2 |
| `dc` | 47 | 9.6 |
| every other bench | 54 | 3.4 |

The per-run times of that table include the waits for the other simulations, so it sums to 103 core-minutes, more than the measured total.

## What was changed

Each change was first run on one bench at one corner and compared with the landed bench. The whole `make check` was then run on a clean clone of 103ba76 (started 10:06 UTC), which took 46.2 core-minutes and 542 s and ended in `SIGNOFF PASS` on all four configurations. A clean-clone `.ci/run` of 5e9770c, with the same benches and circuits, took 49.8 core-minutes and 571 s (started 10:21 UTC), and its table is in the README.

- **`ac`.** The code pins are stepped with `alter` on their sources, so the netlist is parsed once for the eight codes instead of being reset for each. The eight output files at typical were identical to the bit. One run at typical went from 2.5 to 1.4 s of ngspice, and the bench from 21.3 to 14.7 core-minutes.
- **`p1db`.** Each code runs the small-signal level and the eight levels around its compression (levels 0 and 8 to 15 of the 2 dB grid) instead of all sixteen, and the step is 20 ps instead of 10 ps. The skipped levels lie at least 5 dB under the 1 dB point at every locked corner and crossing. The post script fails if the 1 dB crossing falls between two levels more than 2.5 dB apart, so a design whose compression moves into the skipped levels fails the run instead of being interpolated across the gap. At typical the P1dB moved from -1.0222 to -1.0312 dBm at code 7 and from -22.3031 to -22.3094 dBm at code 0, and the peak Vce from 1.1558 to 1.1554 V (`signoff sim signoff/vga.toml p1db --corner typical`). In `make check` the worst P1dB moved from -2.677 to -2.682 dBm (slow_cold), that of the crossings from -3.043 to -3.051 dBm, and the peak Vce under signal from 1.3594 to 1.3590 V. The bench fell from 35.8 to 10.3 core-minutes.
- **`function`.** The bench is two runs, a power-up without signal whose steps may grow to 10 ns, and a tone run of 1.1 us from the operating point (see the note "Function bench on a settled bias"). It fell from 19.7 to 7.9 core-minutes.
- **`model`.** Each stage's compression sweep runs the small-signal level and levels 4 to 12 of its 2 dB grid, with the same guard on the crossing, and every sweep steps at 20 ps. At typical the model's P1dB at code 7 moved from -1.149 to -1.167 dBm and its dynamic range from 98.623 to 98.605 dB. In `make check` the worst dynamic range moved from 97.573 to 97.559 dB. The bench fell from 13.2 to 6.1 core-minutes.
- **`dc`.** The steps may grow to 10 ns once the bias has settled, because the bench's figures are the settled levels of the last 50 ns. Power, offset and Vce at typical were the same to six digits. The bench fell from 9.6 to 1.6 core-minutes.

Every other row's worst figure was the same as before to its printed digits, except the gain at code 0 from the whole-IP transient, which moved by 0.0006 dB at slow_hot, and the peak Vce through power-up and switching, which moved from 1.2935 to 1.2949 V at fast_cold.

## Sweeps kept out of CI

`make rc-check` runs the drawn cells with their wire resistance (about 42 core-minutes, most of it the 60 mismatch runs of `ac`). The long design targets of the README (`attenuator-corners`, `compare-switch`, `compare-attenuator`) stay as they were.

## Power-down design

The power-down sequencer, the reference detector and the rail headers add about 45 PSP instances to the 60 of the merged attenuator. A transient step of the whole IP then costs about twice as much: one `p1db` run took 89 to 100 s against 38 s before, and a tone run of the `function` bench 215 s against 95 s (runs of `make check` on 2026-12-20, started 16:12 UTC, with other simulations beside it). The mismatch samples' operating points at the corners other than typical also fall back to gmin stepping, which KLU in the `ac` and `stability` benches brought from about 22 to 4.4 s an `ac` run.

The counts were then cut where the rows keep their figures. `p1db` runs levels 9 to 14 only, for 8 ns at 25 ps, since every 1 dB point of the locked corners, the crossings and the reference's range fell between levels 10 and 13, and the code-7 point moved by 0.008 dB at typical. The `function` tone run ends at 650 ns, the `overdrive` bursts last 15 ns and the `wake` run 850 ns. The clean-clone `.ci/run` of f07ad20 (started 18:30 UTC, nothing else running) still took 120.1 core-minutes in `make check`, over the cap of 100.
