# Run time

CI runs on a machine of 8 cores, and the specification aims it at 30 minutes, so a clean-clone `.ci/run` must finish within 30 minutes of wall time, with `make check` running one sign-off worker a core. The core-minutes of `make check`, the user and system time of its child processes (`/usr/bin/time make check`), are counted to steer where the time goes. Until the section "Workers and wall time" below they were held to 100, for CI machines of 2 cores. Every bench's cost is set by counts, never by a clock, and no locked row, corner, crossing or mismatch sample was dropped to reduce it.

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

`make rc-check` runs the drawn cells with their wire resistance (about 42 core-minutes before power-down, 22.5 on 217419f with the joined fingers, most of it the 60 mismatch runs of `ac`). The long design targets of the README (`attenuator-corners`, `compare-switch`, `compare-attenuator`) stay as they were.

## Power-down design

The power-down sequencer, the reference detector and the rail headers add about 45 PSP instances to the 60 of the merged attenuator. A transient step of the whole IP then costs about twice as much: one `p1db` run took 89 to 100 s against 38 s before, and a tone run of the `function` bench 215 s against 95 s (runs of `make check` on 2026-12-20, started 16:12 UTC, with other simulations beside it). The mismatch samples' operating points at the corners other than typical also fall back to gmin stepping, which KLU in the `ac` and `stability` benches brought from about 22 to 4.4 s an `ac` run.

The counts were then cut where the rows keep their figures. `p1db` runs levels 9 to 14 only, for 8 ns at 25 ps, since every 1 dB point of the locked corners, the crossings and the reference's range fell between levels 9 and 13 (levels 10 to 13 at code 7, 9 to 13 at code 0), and the code-7 point moved by 0.008 dB at typical. The `function` tone run ends at 650 ns, the `overdrive` bursts last 15 ns and the `wake` run 850 ns. The clean-clone `.ci/run` of f07ad20 (started 18:30 UTC, nothing else running) still took 120.1 core-minutes in `make check`, over the cap of 100.

## Joined fingers

The merge of the extracted cells had kept a switch's end fingers apart from its inner fingers, because their drain and source areas differ, so each attenuator switch was two or three PSP instances on the same nets: 60 in the attenuator and two in the input stage's header. A PSP instance costs about 1.4 times a HBT and 7 times an rppd in a transient (100 of each in a 20 ns transient at 25 ps, by hand, 2026-12-20), and the instances also made the operating points harder. `layout/merge_fingers.py` now joins every finger on the same nets with the same gate into one instance of `m` copies whose areas and perimeters are the fingers' mean. The junctions are linear in area and perimeter and the bulk resistance depends on the finger's own width, so the sum is the same. The attenuator has 36 instances and the input stage's header one. `make compare-switch` on the new merge: the merged netlist is within 0.00004 dB and 0.0001 degrees of Magic's (2026-12-20, ended 20:32 UTC). The nominal gains at fast_hot moved by at most 0.0002 dB, and the mismatch samples draw differently because the instances are fewer.

One bench at one corner, before and after, user time of `signoff sim` (2026-12-20, 20:15 to 20:30 UTC, nothing else running):

| Run | Before | After |
|---|---|---|
| `p1db` at fast_hot | 59.3 s | 40.7 s |
| `ac` at fast_hot with 3 samples | 47.2 s | 37.6 s |
| `model` at fast_hot | 291 s | 145 s |
| `overdrive` at fast_cold | 38.4 s | 34.6 s |

The `p1db` figures at fast_hot moved from 0.737973 to 0.73809 dBm and the peak Vce stayed at 1.2136 V.

The first clean-clone run with the joined fingers (17d6247, started 20:34 UTC) failed twice:

- **The model's offset deck.** Its one operating point of 30 copies at slow_cold ran through dynamic and true gmin stepping and source stepping, and then ngspice's transient fallback stopped with 'timestep too small'. One and three copies of the same deck converged by dynamic gmin stepping in 0.8 and 1.4 s. Each copy is now its own run with its own seed (`model/blocks.py`), which took 25 s for the 30 copies at slow_cold.
- **gmin steps of 1000 in `ac`.** The factor had taken the `ac` run at fast_hot with 3 samples from 37.6 to 31.5 s, but at fast_cold the nominal run's dynamic and true gmin stepping failed, ngspice's transient fallback left the IP asleep, and the gain read -94.8 dB. The `ac` bench is back to ngspice's default factor. The same factor in `p1db` had taken the fast_hot run from 40.7 to 71.1 s, so it was never kept there.

With the joined fingers, the faulted run of the planted fault `threshold_return` at fast_cold, which had stopped at 0.42 us with 'timestep too small', ran to its end, and the fault was caught at all five corners (12 to 21 mA in power-down, clean-clone runs of 17d6247 and 217419f). Its listed miss was taken out of `signoff/pending`.

Every deck now runs ngspice on one thread (`num_threads=1` in each configuration's options), as the tool notes ask; `p1db` at fast_hot went from 63.1 to 59.3 s with it.

The `p1db` levels are set per code: code 7 runs levels 10 to 14 and code 0 levels 9 to 13, each beside the small-signal level, because over the locked corners, the crossings and the reference's range the 1 dB points lay at -3.04 to +1.52 dBm at code 7 and -24.36 to -19.98 dBm at code 0 (the clean-clone run of 17d6247). At slow_cold the 12 levels gave the same three figures to every printed digit as the 14 of that run. The datasheet's largest input at code 0 is now read up to -18 dBm, the top of that code's levels, where it was read up to -16 dBm; the `overdrive` rows take both codes to -10 dBm.

The clean-clone `.ci/run` of 217419f, with all of these (2026-12-20, started 20:52 UTC, 8 cores, nothing else running), exited 0 with SIGNOFF PASS on all five configurations, and its `make check` took 83.4 core-minutes (4893 s user and 109 s system) and 894 s. The README's table gives each bench's share. A second clean-clone run, of 66754bb (text and the Makefile's `datasheet` target only, started 21:47 UTC), took 88.3 core-minutes (5186 s user and 112 s system) and 928 s, with the same verdicts. The last, of 239047c (the datasheet's generator and text only, started 22:05 UTC), took 78.2 core-minutes (4585 s user and 105 s system) and 829 s, again with SIGNOFF PASS on all five.

## The IF band

The band made every run dearer. The `ac` and `noise` benches sweep 171 points a code instead of one, three switches and a delay gate joined the IP, and the output stage's peaking made the transients take smaller steps: the `function` tone run at fast_hot took 19,253 accepted and 7,515 rejected steps against 16,678 and 3,892 before, and 149 s against 99 s, each alone on this machine (2026-12-21, about 00:55 UTC). The clean-clone `.ci/run` of 2b914e7 (2026-12-21, started 00:28 UTC) took 118.1 core-minutes in `make check`, over the cap.

The same tone run took 205 s of CPU in that `.ci/run`, where eight sign-off workers shared the machine, so about a third of the rise was the workers slowing each other. The changes, each with the rows' figures unchanged unless said:

- **Workers.** `make check` runs `signoff run` with two workers at most, the size of the smallest CI machine. With four workers and the cuts below but the last two, the clean-clone `.ci/run` of c8816cb took 104.6 core-minutes.
- **`ac` and `attenuator_loaded`.** Away from 27 C every operating point's first Newton attempt fails on the HBTs' self-heating, so the decks go straight to gmin stepping (`.option noopiter`). A mismatch run at fast_cold took 5.7 s against 8.0 s and one at typical 5.9 s against 2.9 s, about 10% less over the five corners, with the same output files to the last digit. `attenuator_loaded` now steps the codes with `alter`, as `ac` does, which gave the same figures in a third of the time.
- **`p1db`.** Code 7 runs levels 8 to 12 and code 0 levels 7 to 11, one level fewer than after the peaking raised the gain.
- **`model`.** The stage sweeps run levels 6 to 12 at 25 ps, since every stage's 1 dB point lay between levels 6 and 9.
- **`function`, `wake` and `dc`.** The code edge of the tone run moved from 200 to 150 ns and the run ends at 600 ns. The `wake` run is 950 ns, which the longer boost needs, and the `dc` run 3.5 us.
- **Kept.** The `modes` bench keeps its 5 ns steps, because at 10 ns its run at typical stopped at the wake-up (clean-clone `.ci/run` of c8816cb). A 400 ps step in the `wake` bench moved the wake-up figures by up to 64 ns, so it stays at 200 ps.

With all of these the clean-clone `.ci/run` of 5e8ba54 (2026-12-21, started 02:00 UTC, two workers) exited 0 and took 108.9 core-minutes in `make check` (6403 s user, 131 s system, 3409 s), still over the cap, so the run time stands in `signoff/pending`. Its `p1db` bench alone took 22.9 core-minutes against 17.8 in the run of c8816cb with one level fewer at code 0, so the cost of one run on this machine moves by more than the work does. What would still bring the check under the cap without dropping a row, a corner or a sample is a cheaper transient: the peaking's extra rejected steps, or operating points that need no gmin stepping away from 27 C.

`.option noopiter` has a cost that the clean-clone run did not show: in `make rc-check` on 5e8ba54 (2026-12-21, started 02:58 UTC), with both cells extracted with their wire resistance, 3 of the 30 mismatch runs of `ac` at slow_hot failed their operating point after gmin stepping, source stepping and the transient fallback. Whether they would pass with the first Newton attempt kept was not run. The option should be checked against that, or set only where the attempt is known to fail. In `make rc-check` on c4b678e, the same design with the same options (2026-12-21, started 13:09 UTC), all 30 of those runs converged by dynamic gmin stepping, so the failure did not recur there, and its cause was not found.

## Workers and wall time

Two workers held the core-minutes down but took 57 minutes of wall time on 8 cores in the clean-clone run of 5e8ba54. `make check` now runs one worker a core. The clean-clone `.ci/run` of c4b678e (2026-12-21, started 12:45 UTC, eight workers, nothing else running) exited 0 after 1304 s. Its `make check` took 1268 s and 123.6 core-minutes (7289 s user, 127 s system), with the same verdicts and the same worst figure of every row as the run of 5e8ba54. The benches and their counts were the same in both runs, so the 14.7 core-minutes more come from the eight workers slowing each other and from this machine's spread from run to run, which the section above found large.
