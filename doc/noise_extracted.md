# Noise figure with the core extracted

The noise figure at code 0 is set at slow_hot, where the switches' on-resistance is highest and every resistor is at 85 C. The attenuator's bypass switches are 580, 540 and 560 um, and the output stage's base stoppers are 50 ohm.

## Failure

With the attenuator and the input stage extracted, the first re-sized design (bypass switches of 380, 340 and 300 um, 100 ohm base stoppers) had a noise figure of 5.99 dB at slow_hot, over the specification's 5.9 dB (`signoff sim signoff/vga.toml noise --corner slow_hot --samples 0`, 2026-12-20). The schematic had given 5.40 dB. The drawn wiring adds 0.8 pF a half to the ladder's nodes, which raised the code-0 loss, and the input stage's base bus adds 235 fF a half.

The .noise contributions at slow_hot, each as a share of the source resistors' own noise, showed where the rest came from:

| Source | Share, both halves |
|---|---|
| bypass switches' channels | 0.51 |
| input stage's feedback resistors (445 ohm) | 0.34 |
| output stage's base stoppers (100 ohm) | 0.32 |
| input stage's collector loads and base feeds | 0.14 |

The base stoppers were larger than the output stage's stability needs in the whole IP, and their noise reaches the output with the output stage's full gain while the signal at its base is divided by them.

## Fix

- The base stoppers are 50 ohm, and the reference leg's replica of their drop was scaled with them (11.5 kohm). The noise figure at slow_hot fell by 0.25 dB, and the smallest mu of the `stability` bench moved from 1.544 to 1.530 (fast_cold) (`signoff sim signoff/vga.toml noise stability` at the five corners, 2026-12-20, before the switches were widened).
- The bypass switches were refitted with the loss weighted more heavily and the extracted node capacitances in the fit, which took them to 580, 540 and 560 um. The fit's code-0 loss at slow_hot fell by 0.27 dB, and the input reflection got worse (see the note on the input reflection).

With both changes the noise figure at slow_hot is 5.45 dB, 0.45 dB under the limit (`make check` of 2026-12-20).
