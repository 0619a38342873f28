# Function bench on a settled bias

The `function` bench is the whole IP in one transient deck with two runs. The first powers the IP up at code 7 with no signal: the supply, the reference and the code pins ramp over 1 us, and the run goes on to 6 us with steps that may grow to 10 ns. The second starts from the operating point at code 7 with a -40 dBm tone a half, reads the gain at code 7 between 100 and 200 ns, steps the code to 0 at 200 ns and back to 7 at 600 ns, and reads the code-0 gain between 500 and 600 ns at 50 ps steps. The run ends at 800 ns. The post script prints:

| Figure | Meaning |
|---|---|
| `bias_settling_ns` | time from the end of the ramp until both of the input stage's collectors stay within 1 mV of their level at the end of the power-up run |
| `gain7_db`, `gain_db` | gain at code 7 and at code 0 from the tone run |
| `settling_ns` | time from the code edge until the gain, over four periods at a time, stays within 0.1 dB of its code-0 value |
| `vce_peak_v` | highest Vce of any HBT over both runs |

The script fails if the bias has not settled at least 1 us before the end of the power-up run, or if either collector starts the tone run more than 1 mV from where the power-up left it. The operating point is therefore the state that the power-up reaches, and both gains are read on it.

## Failure: gains read on a drifting bias

The landed bench ran one transient of 2.8 us: a 1 us ramp, the tone from 1.4 us, code 7 read between 1.5 and 1.6 us and code 0 at 2.4 us. At slow_cold the input stage's collector was still falling by tens of millivolts when the code-7 gain was read. In `make check` of 2026-12-20 (started 10:06 UTC) the new bench gives:

| Corner | Bias settled after the ramp (ns) | Gain at code 7 (dB) | Landed bench, code 7 (dB) | `ac` bench, code 7 (dB) |
|---|---|---|---|---|
| typical | 889 | -0.259 | -0.275 | -0.184 |
| slow_cold | 1203 | 0.876 | 0.832 | 0.975 |
| slow_hot | 942 | -2.123 | -2.148 | -1.988 |
| fast_cold | 759 | 1.135 | 1.128 | 1.152 |
| fast_hot | 678 | -1.255 | -1.261 | -1.212 |

The landed figures are from `make check` of the same day started 09:38 UTC. The bias settled 0.68 to 1.2 us after the ramp, so the landed bench read its code-7 gain 0.5 us after the ramp, on a bias that still moved. The code-0 gain, read 1.4 us after the ramp, moved by 0.006 dB or less.

The remaining difference from the `ac` bench is the transient's time step. At slow_cold a copy of that run's deck at 20 ps, run by hand and not kept, gave 0.951 dB at code 7 and 21.900 dB at code 0, against 0.876 and 21.830 dB at 50 ps and 0.975 and 21.934 dB from `ac`. At 20 steps a period the gear integration reads a 1 GHz tone about 0.07 dB low, so the `function` row is conservative. The 20 ps run costs about 2.5 times as much and was not made the bench.

## Failure: a tone that the solver did not see

The first cut kept one transient and let its steps grow to 1 ns while there was no signal, with the tone switched on at 3 us. The solver kept its 1 ns steps after the tone started, because every step landed on a zero crossing of the 1 GHz sine, so the tone was invisible until the code edge forced small steps. The code-7 gain read -7.56 dB at typical (a copy of the deck, run by hand). A transient whose steps may grow must not carry a tone, so the tone now has its own run at 50 ps.

## Shorter tone run

The power-down sequencer's PSP devices made every transient of the whole IP about 40% dearer per step, so the tone run was cut from 1.1 to 0.8 us, with the code-0 gain read between 500 and 600 ns instead of between 700 and 800 ns. The gain settles to 0.1 dB within about 300 ns of the code edge, so the window is still on the settled gain.
