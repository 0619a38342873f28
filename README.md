# kerbel IF VGA, IHP SG13G2

This is the IF variable-gain amplifier of a 245 GHz gas-sensing receiver in IHP SG13G2. It follows a passive subharmonic mixer and drives 50-ohm loads. Each half of the pseudo-differential path is a switched 50-ohm pi attenuator of 3, 6 and 12 dB, an AC-coupled common-emitter input stage whose shunt feedback makes its input resistance 50 ohm, and a common-emitter output stage with a 50-ohm back-termination. A plain current mirror, fed with 1 mA from the bench, biases both stages. The gain code is three static pins, so the IP has no logic.

```
 inp ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outp
 inn ─┤C├─[ 3 dB ]─[ 6 dB ]─[ 12 dB ]─┤C├─ input stage ─┤C├─ output stage ── outn
            code0     code1     code2          │ vb1            │ vb2
                 vga_attenuator         vga_input_stage   vga_output_stage
 iref ──────────────────────────────── vga_bias ──────────────────┘
```

The attenuator is terminated at both ends in its own design impedance, because the input stage's shunt feedback sets its input resistance as a ratio of rppd resistors. Each section puts one switch resistance in the path in both of its states, so the spread of the switches' on-resistance over the corners cancels to first order.

RESULTS_TABLE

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
