# kerbel IF VGA, IHP SG13G2

This is the IF variable-gain amplifier of a 245 GHz gas-sensing receiver in IHP SG13G2. It follows a passive subharmonic mixer and drives 50-ohm loads. Each half of the pseudo-differential path is a switched 50-ohm pi attenuator of 3, 6 and 12 dB, an AC-coupled common-emitter input stage whose shunt feedback makes its input resistance 50 ohm, and a common-emitter output stage with a 50-ohm back-termination. A plain current mirror biases both stages from the bench's 1 mA reference and a second 1 mA that it draws from the supply through an rppd. The gain code is three static pins, so the IP has no logic.

```
 inp ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outp
 inn ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outn
            code0     code1     code2          │ vb1            │ vb2
                 vga_attenuator         vga_input_stage   vga_output_stage
 iref ──────────────────────────────── vga_bias ──────────────────┘
```

The receiver uses the IP from 163 MHz to 2 GHz. Every shunt arm of the ladder carries a small MIM, so that the attenuating codes roll off toward 2 GHz as the bypass state does under the switches' capacitance, and a 6 pF capacitor between the output stage's emitters peaks the gain toward 2 GHz. The kit recommends at most 174,800 um2 of MIM on a chip, and the IP holds 171,000 um2, so the coupling and bypass blocks that would carry the band's low end cannot grow further. The band's rows at the low end, its noise figure at 2 GHz and its input match stand in `signoff/pending` (see the note "The IF band" in `doc/`).

The attenuator is terminated at both ends in about 50 ohm, because the input stage's shunt feedback sets its input resistance as a ratio of rppd resistors, and its element values are fitted against that real termination at all five corners at once. Each section puts one switch resistance in the path in both of its states, so the spread of the switches' on-resistance over the corners cancels to first order. Every switch is written as `m` copies of its drawn 20 um finger, which is what the extraction gives.

A Python cascade model in `model/` composes the three blocks of the signal path from their own simulations at each corner. It gives the gain at each code, the step errors, the noise figure, the compression and the offset, and from these the receiver's sensitivity and dynamic range. Its gain agrees with the whole IP's to 3.4e-5 dB at every code and corner (the clean-clone run of c4b678e named under "Results"), and its noise figure and compression points are compared with the transistors' in the datasheet (see the note "Cascade model" in `doc/`).

The attenuator and the input stage are drawn by one klayout.db script, `layout/vga_core.py`, and every row of the specification simulates them extracted. The output stage and the mirror stay schematics with estimated wire loads. The supply-fed half of the mirror's reference makes the collector drops follow the supply and the rppd corner, which keeps every HBT at least 50 mV under the 1.5 V limit at the locked corners and at twelve crossings of the specification's ranges.

The IP is biased only while its `enable` pin is high and a reference detector finds the bench reference good. Otherwise it is in power-down: PMOS headers cut both stages' collector rails, which are then held at vss, the bias lines are pulled to vss and the forced reference is sunk, so that no HBT sees the supply. Waking, the bias comes up first and the headers close about 150 ns later. The detector keeps the IP safe with the reference absent, late or ramped out over 4 us, but a dropout of 200 ns while awake takes an input-stage HBT past 1.5 V. Both rails sit lower than the no-signal headroom needs, so that a -10 dBm input, which cuts a half off and swings its collector to its rail, keeps every HBT under 1.5 V at the corners without mismatch. With the kit's mismatch at fast_cold a -10 dBm burst at code 0 takes an input-stage HBT past 1.5 V in some samples. The notes "Power-down and wake-up", "Reference detector" and "Headroom under overdrive" in `doc/` give the design and its failures.

## Results

The figures are from the clean-clone `.ci/run` of c4b678e (2026-12-21, started 12:45 UTC), which ran `signoff run` on the five configurations in `signoff/` and gave every figure of the earlier run of 5e8ba54 that `signoff/pending` cites to its printed digits. The datasheet, `doc/datasheet.md`, gives every row with its source and run, the band's figures at every code and frequency, and the receiver's sensitivity and dynamic range at each corner. The locked corners are typical (tt, 2.5 V, 27 C), slow_cold and slow_hot (ss, 2.3 V, -40 and 85 C) and fast_cold and fast_hot (ff, 2.7 V, -40 and 85 C). Rows with samples draw 30 fixed mismatch seeds. Each figure is the worst over its corners, with the attenuator and the input stage extracted and the output stage and the mirror as schematics. signoff labels such a mix "schematic", because two blocks are not drawn. The three cell and reference configurations ended in SIGNOFF PASS. `vga` and `vga_crossed` ended in SIGNOFF OPEN, because the band rows that they miss stand in `signoff/pending`; every other row of theirs is met and four of the five planted faults of `vga` are caught.

| Quantity | Specification | Worst | Where |
|---|---|---|---|
| Gain at code 0 | 16.6 dB min | 21.97 dB (typical 24.00 dB) | slow_hot |
| Step error against 3 dB a code | 0.3 dB max, 3 sigma | 0.205 dB | fast_cold, 30 samples |
| Output offset | 15 mV max, 3 sigma | 9.97 mV | typical, 30 samples |
| Noise figure at code 0 | 5.9 dB max | 5.45 dB (typical 4.24 dB) | slow_hot |
| Noise figure, stretch | 4.5 dB max | 5.45 dB, missed (printed only) | slow_hot |
| Input P1dB at code 7 | -10 dBm min | -6.57 dBm | slow_cold |
| Gain imbalance at code 0 | 0.5 dB max, 3 sigma | 0.108 dB | typical, 30 samples |
| Power | 80 mW max, typical | 71.2 mW | typical |
| Highest HBT Vce, no signal | 1.5 V max | 1.051 V | fast_cold |
| Highest HBT Vce at the compression point, codes 7 and 0 | 1.45 V max (project row) | 1.205 V | fast_cold |
| Highest HBT Vce through power-up and both code changes | 1.45 V max (project row) | 1.127 V | fast_cold |
| Gain at code 0 from the whole-IP transient | 16.6 dB min | 21.83 dB (typical 23.90 dB) | slow_hot |
| Stability, Edwards-Sinsky mu, 10 MHz to 30 GHz | 1.0 min | 1.357 | fast_cold |
| Model against transistors, largest gain difference at any code | 0.3 dB max | 3.4e-5 dB (model) | slow_hot |
| Receiver sensitivity at the amplifier's input (project row) | -98.1 dBm max | -98.55 dBm (model) | slow_hot |
| Receiver dynamic range, P1dB at code 7 less the sensitivity (project row) | 88.1 dB min | 93.9 dB (model), against 76.6 dB for the fixed amplifier | slow_cold |
| Highest HBT Vce with the reference absent, ramped in late to 1.1 mA, at 0.9 mA and ramped out (project row) | 1.45 V max | 1.283 V | fast_cold |
| Highest HBT Vce under a -10 dBm burst, codes 0 and 7, 250 MHz and 1 GHz (project row) | 1.5 V max | 1.415 V | fast_cold |
| Supply current in power-down, besides the reference and the pins' pull-downs (project row) | 10 uA max | 6.2 uA | fast_hot |
| Highest HBT Vce through power-down entry, power-down and wake-up (project row) | 1.45 V max | 1.112 V | fast_cold |
| Wake-up from enable high to the gain within 0.1 dB, 250 MHz (project row) | 1 us max | 528 ns | slow_hot |

The IF band's rows (project rows), over 163 MHz, 250 MHz, 1 GHz and 2 GHz:

| Quantity | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lowest gain at code 0 | 16.6 dB min | 17.75 dB | fast_hot, 163 MHz | met |
| Largest step error | 0.3 dB max, 3 sigma | 0.995 dB | fast_cold, 163 MHz, 30 samples | pending |
| Highest noise figure at code 0 | 5.9 dB max | 7.57 dB | slow_hot, 2 GHz | pending |
| Lower 3-dB edge, codes 0 and 7 | 100 MHz max | 308 MHz | fast_cold | pending |
| Upper 3-dB edge, codes 0 and 7 | 2200 MHz min | 2057 MHz | slow_hot | pending |
| Worst input reflection, every code | -10 dB max | -3.45 dB | fast_cold, 163 MHz | pending |

At 1 GHz the steps keep their margin, and at 2 GHz they are within 0.54 dB nominal. At the low end the 34 pF coupling blocks at both ends of the ladder move the steps by up to 0.9 dB, and blocks large enough to stop that would take more MIM than the kit recommends for a whole chip. At 2 GHz the switches' capacitance sets the noise figure and the match. The note "The IF band" in `doc/` gives the analysis and the three recorded attempts.

Other figures of the same run, which no row judges:

| Quantity | Figure | Bench |
|---|---|---|
| Input P1dB at code 0 | -27.81 to -24.15 dBm | `p1db` |
| Bias settling after power-up, the input stage's collectors to within 1 mV | 735 to 1667 ns after the ramp | `function` |
| Gain at code 7, on the settled bias | 0.79 to 4.79 dB | `function` |
| Settling of the gain after code 7 to 0, to 0.1 dB | 188 to 236 ns | `function` |
| Reference at which the IP wakes, rising, and sleeps, falling | 0.57 to 0.78 mA, and 0.35 to 0.57 mA | `modes` |
| Input reflection in power-down | -2.2 to -1.9 dB | `wake` |

The signed rows extract capacitance only. `make rc-check`, which adds the wire resistance of both drawn cells, was run on c4b678e after its clean-clone run (2026-12-21, started 13:09 UTC), and each of its 63 runs printed its figures. Its `noise` run gives 5.60 dB at slow_hot against the signed 5.45 dB, inside the 5.9 dB limit. Its 3-sigma step error is 0.158 dB at fast_cold and 0.295 dB at slow_hot, against the signed 0.205 and 0.175 dB, so at slow_hot the wire resistance leaves 0.005 dB of the 0.3 dB limit. The datasheet's section "Wire resistance" gives every figure of that run.

### Drawn cells

| Cell | Size | DRC | LVS | Own row | Figure, extracted |
|---|---|---|---|---|---|
| `vga_attenuator` | 632 x 448 um | 0 errors | match | step error into the input stage, 0.3 dB max | 0.203 dB (slow_cold) |
| `vga_input_stage` | 434 x 192 um | 0 errors | match | stage gain, 16 dB min | 17.26 dB (fast_hot) |

![vga_attenuator](doc/img/vga_attenuator.png)

![vga_input_stage](doc/img/vga_input_stage.png)

The pictures are made by `layout/plot.py` from the GDS that `make layout` builds. The halves are mirrored about the horizontal axis, with the positive half above. In the input stage the two halves' 22 HBTs are interdigitated in one row with a dummy at each end, each with its own 33 ohm emitter resistor, and the loads and feedback resistors are interleaved with dummies.

### Crossed corners

`signoff/vga_crossed.toml` runs the short benches at twelve crossings of the specification's ranges (slow parts at the high supply, fast parts at the low supply, passives against transistors and the switches skewed), with both Vce rows at 1.45 V. Every row is met there except the band rows that stand in `signoff/pending`. The highest Vce under signal is 1.214 V, with fast passives against slow transistors at 2.7 V and 85 C. The figures of every crossing are in the note "Crossed corners" in `doc/`.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| A back-termination written 6 um wide for 60 um | `tests/faults/termination_width.patch` | row gain |
| The output stage's base stoppers written 16.55 um long for 1.655 um, which moves the model's noise figure and sensitivity | `tests/faults/base_stopper_length.patch` | row noise_figure |
| The 12 dB series arm drawn as two rppd of half length in series, which LVS merges back | `tests/faults/split_series_arm.patch` | row attenuator_step_error |
| The delay between the headers opening and the bias lines falling drawn a tenth of its resistor, so the bias falls while the input stage's header is still open | `tests/faults/sleep_delay_length.patch` | not caught since the band's changes to the wake-up: the faulted copy reaches 1.33 V against the row's 1.45 V, a listed miss in `signoff/pending` |
| The detector's threshold divider returned to vss instead of `vb2`, so the IP wakes with no reference and never sleeps again | `tests/faults/threshold_return.patch` | row powerdown_current, 12 to 21 mA at the five corners |
| The output stage's peaking capacitor written 6.3 um wide for 63 um | `tests/faults/peaking_width.patch` | row band_gain |

## Running it

The main job, the whole IP and the cascade model at the typical corner with signoff's table of the rows:

```
make typical
```

The tests and the whole sign-off, as CI runs them:

```
make check
```

`make check` runs the measurement tests (`pytest`), builds the layouts (`make layout`: the script, `signoff extract` of the attenuator and the merge of its fingers), then `signoff run` with one worker a core on every configuration in `signoff/`, then prints each bench's runs and core-minutes (`benches/cost.py`) and `signoff/pending`. The project needs the `signoff` command, ngspice 45, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages (numpy, pytest, matplotlib) and GNU time, checks that the rest is present, and runs `make check` under `/usr/bin/time`, so that CI prints the CPU time of every simulation. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`.

### Run time

CI runs on a machine of 8 cores, and the specification aims it at 30 minutes, so a clean-clone `.ci/run` must finish within 30 minutes of wall time. `make check` runs `signoff run` with one worker a core, each worker holding one single-threaded ngspice run. Each bench's cost is set by counts (codes, levels, samples, simulated time and time step), never by a clock. The core-minutes, counted as the user and system time of `make check`'s child processes, are kept to steer where the time goes. The project held them to 100 before, for CI machines of 2 cores, and ran two workers, which took 57 minutes of wall time in the clean-clone run of 5e8ba54 (3409 s for 108.9 core-minutes).

The last clean-clone `.ci/run`, of c4b678e (2026-12-21, started 12:45 UTC, eight sign-off workers), exited 0 after 1304 s, and its `make check` took 1268 s and 123.6 core-minutes (7289 s user, 127 s system). Eight workers slow each other, so the same work costs more core-minutes than with two. The note "Run time" gives the measurements and the cuts that were made. The table gives each bench's share of the run of c4b678e, from the time that each run's folder was being written:

| Bench | Runs | Core-minutes | What sets the count |
|---|---|---|---|
| `ac` | 187 | 27.0 | 5 corners, 150 mismatch samples, 10 runs of two planted faults, 12 crossings and 10 corners of the reference's range; 8 codes a run, 171 points each from 163 MHz to 2 GHz |
| `p1db` | 27 | 25.2 | 5 corners, 12 crossings and 10 corners of the reference's range; codes 7 and 0, the small-signal level and 5 levels each (8 to 12 at code 7, 7 to 11 at code 0), 8 ns at 25 ps |
| `function` | 5 | 18.4 | 5 corners; a power-up run of 6 us, then a tone run of 600 ns at 50 ps |
| `model` | 5 | 16.3 | 5 corners; compression sweeps of 8 levels a stage at 25 ps; 30 offset copies, one operating point each; two-ports and noise at four frequencies |
| `modes` | 15 | 14.2 | 5 corners and 10 runs of two planted faults; 18 us with no signal, steps up to 5 ns |
| `dc` | 57 | 8.4 | 5 corners, 30 mismatch samples, 12 crossings and 10 reference corners; 3.5 us |
| `wake` | 5 | 6.6 | 5 corners; 950 ns at 200 ps with a 250 MHz tone |
| `noise` | 32 | 2.7 | 5 corners, 5 runs of a planted fault, 12 crossings and 10 reference corners |
| `overdrive` | 5 | 2.3 | 5 corners; codes 0 and 7 at 250 MHz and 1 GHz, 15 ns each at a twentieth of the period |
| `attenuator_loaded` | 10 | 2.1 | 5 corners and 5 runs of the layout fault |
| `stability` | 17 | 1.3 | 5 corners and 12 crossings |
| `input_stage` | 5 | 0.2 | 5 corners |
| all benches | 370 | 124.8 | |

Longer design targets, not run by CI:

| Target | What it runs |
|---|---|
| `make attenuator-corners` | the attenuator alone between 50-ohm ends at the five corners |
| `make compare-switch` | one drawn bypass switch between 50-ohm ends: schematic, Magic's netlist and the merged netlist, both states, five corners |
| `make compare-attenuator` | the attenuator into the input stage, schematic against extracted, five corners |
| `make overdrive-grid` | a -10 dBm burst at every code at 163 MHz, 250 MHz, 1 GHz and 2 GHz, five corners, with the gain's recovery after it; over an hour on five cores (see the note "Overdrive grid") |
| `make rc-check` | both drawn cells extracted with their wire resistance: `noise` at slow_hot and `ac` with its mismatch samples at fast_cold and slow_hot (`signoff/rc/vga_rc.toml`), 51.0 core-minutes and 561 s on eight cores on c4b678e, the layout included |
| `make datasheet RUN="..." RC_RUN="..."` | `doc/datasheet.md` and its plots in `doc/img/` from the runs that the last `make check` left in `build/signoff` and the last `make rc-check` left in `build/rc`, with RUN and RC_RUN naming those runs; its plots need matplotlib, which `.ci/run` installs for the datasheet's tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, `vga.spice`, the top, and `vga_bypass_switch.spice`, the switch of the comparison |
| `layout/` | `vga_core.py`, the layout script, `merge_fingers.py`, which merges the extracted fingers, and `plot.py` |
| `model/` | the cascade model: `cascade.py`, the two-port and cascade formulas, `vga.py`, the amplifier's cascade, `blocks.py`, the block simulations, `bench.py`, the command bench, and `fixtures/`, each block's surroundings |
| `benches/` | plain ngspice decks, one a bench, `vga.benches.toml` with the benches and `vga.common.toml` with the cells that the configurations share, `post.py` and `measure.py` for the figures that need arithmetic, and `cost.py`, which sums each bench's runs and core-minutes |
| `signoff/` | `vga.toml` (every locked row), `vga_reference.toml` (the rows of the short benches at 0.9 and 1.1 mA of reference), `vga_crossed.toml`, `vga_attenuator.toml`, `vga_input_stage.toml`, the locked `vga.limits.toml`, `compare/` for the switch comparison, `rc/` for the wire-resistance cross-check, and `pending` |
| `tests/` | tests of the measurement code, the model, the datasheet's arithmetic, the finger merge and the kit's rppd noise, and the planted faults in `faults/` |
| `doc/` | the datasheet and its generator and template (`datasheet.md`, `datasheet.py`, `datasheet.in.md`), design notes, the design review table and the notes on design failures |
