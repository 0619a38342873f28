# kerbel IF VGA, IHP SG13G2

This is the IF variable-gain amplifier of a 245 GHz gas-sensing receiver in IHP SG13G2. It follows a passive subharmonic mixer and drives 50-ohm loads. Each half of the pseudo-differential path is a switched 50-ohm pi attenuator of 3, 6 and 12 dB, an AC-coupled common-emitter input stage whose shunt feedback makes its input resistance 50 ohm, and a common-emitter output stage with a 50-ohm back-termination. A plain current mirror, fed with 1 mA from the bench, biases both stages. The gain code is three static pins, so the IP has no logic.

```
 inp ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outp
 inn ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outn
            code0     code1     code2          │ vb1            │ vb2
                 vga_attenuator         vga_input_stage   vga_output_stage
 iref ──────────────────────────────── vga_bias ──────────────────┘
```

The attenuator is terminated at both ends in about 50 ohm, because the input stage's shunt feedback sets its input resistance as a ratio of rppd resistors, and its element values are fitted against that real termination at all five corners at once. Each section puts one switch resistance in the path in both of its states, so the spread of the switches' on-resistance over the corners cancels to first order.

## Results

Every figure below is from the schematic: the four blocks as hand-written transistor netlists with estimated wire loads, nothing drawn or extracted yet. The full run is `signoff run signoff/vga.toml` (the second full run of 2026-12-19, which ended in `SIGNOFF OPEN`). It covers five corners: typical (tt, 2.5 V, 27 C), slow_cold and slow_hot (ss, 2.3 V, -40 and 85 C) and fast_cold and fast_hot (ff, 2.7 V, -40 and 85 C). Rows with samples draw 30 fixed mismatch seeds. The worst figure of each row is given with the corner where it occurs.

| Quantity | Specification | Worst, schematic | Where | Run |
|---|---|---|---|---|
| Gain at code 0 | 16.6 dB min | 19.94 dB (typical 21.42 dB) | fast_hot | full run, `ac` |
| Step error against 3 dB a code | 0.3 dB max, 3 sigma | 0.151 dB | slow_hot, 30 samples | full run, `ac` |
| Output offset | 15 mV max, 3 sigma | 8.9 mV | typical, 30 samples | full run, `dc` |
| Noise figure at code 0 | 5.9 dB max | 4.66 dB (typical 3.81 dB) | slow_hot | full run, `noise` |
| Noise figure, stretch | 4.5 dB max | 4.66 dB, missed (printed only) | slow_hot | full run, `noise` |
| Input P1dB at code 7 | -10 dBm min | -3.01 dBm | slow_cold | full run, `p1db` |
| Gain imbalance at code 0 | 0.5 dB max, 3 sigma | 0.084 dB | typical, 30 samples | full run, `ac` |
| Power | 80 mW max, typical | 66.8 mW | typical | full run, `dc` |
| Highest HBT Vce, no signal | 1.5 V max | 1.33 V | fast_cold | full run, `dc` |
| Highest HBT Vce at the compression point, codes 7 and 0 | 1.5 V max (project row) | 1.493 V | fast_hot | full run, `p1db` |
| Highest HBT Vce through power-up and both code changes | 1.5 V max (project row) | 1.41 V | fast_cold | full run, `function` |
| Gain at code 0 from the whole-IP transient | 16.6 dB min | 19.91 dB (typical 21.36 dB) | fast_hot | full run, `function` |
| Stability, Edwards-Sinsky mu, 10 MHz to 30 GHz | 1.0 min | 1.556 | fast_cold | full run, `stability` |
| Model against transistors | 0.3 dB max | not built yet (pending) | | |

Other figures of the same full run, which no row judges:

| Quantity | Figure, schematic | Run |
|---|---|---|
| Input P1dB at code 0 | -23.96 to -22.09 dBm | full run, `p1db` |
| Settling of the gain after code 7 to 0, to 0.1 dB | 728 to 948 ns | full run, `function` |
| Gain at code 7 | -1.07 to 1.85 dB | full run, `function` |

The input reflection of the whole IP, the worst over the eight codes, is -9.2 dB at fast_cold and -12.6 dB at slow_hot (`signoff sim signoff/vga.toml ac` at the five corners, after the full run, with the reflection added to that bench). The IP's input is matched less well than the plan aimed for. The attenuator's 20 pF input block and switch capacitance set its floor (see the note "Input reflection of the attenuator" in `doc/`), and the input stage's input is capacitive by 10 to 19 ohm.

The attenuator alone, between two 50-ohm ends (`make attenuator-corners`, after the full run):

| Corner | Loss at code 0 | Worst step error | Input reflection |
|---|---|---|---|
| typical | 1.36 dB | 0.12 dB | -13.9 dB |
| slow_cold | 1.30 dB | 0.11 dB | -13.9 dB |
| slow_hot | 1.41 dB | 0.21 dB | -13.6 dB |
| fast_cold | 1.33 dB | 0.16 dB | -13.7 dB |
| fast_hot | 1.41 dB | 0.16 dB | -13.7 dB |

The ladder is fitted against the input stage's own input impedance, not against 50 ohm, so its steps are closer to 3 dB in the IP than between 50-ohm ends (see the note "Step error with the real termination" in `doc/`).

Not built yet, and listed in `signoff/pending`: the Python cascade model with its agreement row and the receiver's sensitivity and dynamic range, the layouts of the attenuator and the input stage with their extracted netlists, and the planted faults.

## Running it

The main job, the whole IP at the typical corner with its results table:

```
make typical
```

The tests and the whole sign-off, as CI runs them:

```
make check
```

`make check` runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. The project needs the `signoff` command, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` installs the Python packages (numpy, pytest) and checks that the rest is present. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and `vga.spice`, the top |
| `benches/` | plain ngspice decks, one a bench, with `post.py` and `measure.py` for the figures that need arithmetic |
| `signoff/` | `vga.toml` (benches, cells and the project's own rows), the locked `vga.limits.toml`, and `pending` |
| `tests/` | tests of the measurement code and of the kit's rppd noise |
| `doc/` | design notes, the design review table and the notes on design failures |
