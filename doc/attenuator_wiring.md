# Series resistance of the attenuator's signal wiring

The extraction gives capacitance only, so the resistance of the wiring in series with each switch is estimated by hand. The plan allows 0.2 ohm a switch. We use the values of the kit's extraction rules: Metal1 110 mohm per square, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11, and 17 ohm a contact, 9 ohm a via from Via1 to Via4, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. A bus drawn as a via stack from Metal1 to TopMetal1 is taken as all six layers in parallel, 9.1 mohm per square.

## Bypass switch as drawn

The switch cell `vga_bypass_switch` is one row of 50 fingers of 20 um (1000 um, l = 0.45 um). Each diffusion strip is strapped by Metal1 alone, 0.30 um wide, and runs 1 um past the active area to its bus. The drain strips end on a bus above the row and the source strips on one below, both 41.8 um long and 6 um high. Each bus is led out at one end on TopMetal1.

| Part | Squares | Resistance |
|---|---|---|
| One strip, 20 um on Metal1, current taken off uniformly (a third of its end-to-end value) | 67 | 2.44 ohm |
| Strip past the active area | 3.3 | 0.37 ohm |
| 25 drain strips in parallel | | 0.11 ohm |
| 25 source strips in parallel (the two end strips carry half) | | 0.11 ohm |
| Drain bus, fed at one end, current taken off uniformly | 7.0 | 0.02 ohm |
| Source bus, the same | 7.0 | 0.02 ohm |
| Total | | 0.27 ohm |

The strips set the figure, so the switch misses the 0.2 ohm budget by about 0.07 ohm, which costs about 0.006 dB between 50-ohm ends. Metal2 drawn over every strip would bring the total to about 0.13 ohm, but it raised the extracted source-drain capacitance from 64 fF to 147 fF and moved the off-state loss by 4.7 dB, so it was not kept. Fingers of 10 um give about 0.15 ohm with Metal1 alone, at twice the device count and with a larger difference between the schematic and the extraction (see the switch comparison below).

## Switch comparison

The switch was simulated between 50-ohm ends at 1 GHz at the five corners in three descriptions: the schematic (`m` copies of one finger with the kit's areas for ng = 50), Magic's netlist of 50 fingers, and the merged netlist (one instance of 50 copies of a finger, whose areas and perimeters are the mean of the drawn fingers'; before 17d6247, two instances, the 48 inner fingers and the two end fingers). The gate was fed from the supply or from 0 V through a 20 kohm rppd.

| Finger | Description pair | On-state loss | On-state phase | Off-state loss | Off-state phase |
|---|---|---|---|---|---|
| 20 um | merged against Magic | 0.000 dB | 0.00 deg | 0.000 dB | 0.00 deg |
| 20 um | schematic against Magic | 0.014 to 0.016 dB | 0.84 to 0.85 deg | 0.08 to 0.51 dB | 0.59 to 0.66 deg |
| 10 um | schematic against Magic | 0.022 to 0.025 dB | 1.26 deg | 0.29 to 0.74 dB | 1.50 to 1.56 deg |

The on state agrees within 0.05 dB and 1 degree with 20 um fingers, and 20 um is the finger width kept. The off state does not agree, because Magic's netlist carries its device with `pre_layout=0` (no estimated fringe, shorter overlap) plus 64 fF of drawn source-drain coupling, while the schematic's device keeps the kit's estimate. The difference moves from 0.08 dB at fast_cold to 0.51 dB at slow_hot, so no single wire load in the schematic brings every corner within 0.05 dB. A `cparasitic` of 4 fF from drain to source matches the typical corner.

## Attenuator as drawn

Each section of `vga_attenuator` has its arm row and its bypass row side by side between two node bars, each row in its own ptap ring. The bars are TopMetal2, with TopMetal1 and TopVia2 under the stretch that carries the signal. Every bar is kept under 30 um wide, so neither top metal needs a slit (Slt.c). The drain buses of both rows form one lead from bar A, and the bypass's source bus leads on to bar B. Both leads are TopMetal1 and TopMetal2 in parallel, 10 um wide. The arm's source bus drops on TopMetal1 to a pad on the near end of the series arm, and a pad on its far end leads on to bar B.

The vias, not the sheets, limited the first drawing. A 6 um bus over the 12.8 um row of the 12 dB bypass put 0.16 ohm of Via1 to TopVia1 in series, and a TopVia2 array of six at each bar added 0.18 ohm. The rows therefore have 10 um buses that run 4 um past the last finger, and the leads merge with the bars in both top metals. The taller buses raised the worst step error of the loaded row from 0.182 to 0.215 dB (extracted, capacitance only).

Each strip counts 2.8 ohm as in the switch above, plus 0.29 ohm for its 58 contacts in parallel. The two end strips of a row carry half a finger's current.

| Section | Bypass fingers | Strips | Bus vias | Leads and bars | Bypass path | Arm path, without strips | Arm strips |
|---|---|---|---|---|---|---|---|
| 3 dB | 29 | 0.42 ohm | 0.09 ohm | 0.06 ohm | 0.56 ohm | 0.43 ohm | 2.2 ohm |
| 6 dB | 27 | 0.45 ohm | 0.09 ohm | 0.05 ohm | 0.59 ohm | 0.68 ohm | 3.4 ohm |
| 12 dB | 28 | 0.44 ohm | 0.09 ohm | 0.04 ohm | 0.56 ohm | 0.76 ohm | 3.4 ohm |

The bus vias count each via level in series over the whole bus, with the via counts of the drawn rows (1,160 a level under a 3 dB bypass bus, for example). The leads are counted in squares from the bar to the first finger and from the last finger to the next bar, plus about 0.01 ohm for each bar crossed. The wiring outside the strips meets the 0.2 ohm budget in every section, at 0.12 to 0.14 ohm in each bypass path. It was 0.18 ohm with 19, 17 and 15 bypass fingers, and the wider rows now hold more vias under the same 10 um buses. The strips do not, and they set the total. The arm path's wiring is larger, but in the 6 dB and 12 dB sections it is in series with 25 to 88 ohm of series arm and the arm's own strips, where 0.7 ohm moves a step by about 0.03 dB. The 3 dB arm is now 6.6 ohm, so its 0.43 ohm of wiring is about 6.5% of it, and the capacitance-only extraction does not see it. The 12 dB arm path rose from 0.70 to 0.76 ohm because its switch went from 4 to 3 fingers, with fewer bus vias. The estimate of the 50-finger switch above leaves out its contacts and bus vias, which add about 0.1 ohm with this method.

The strips cannot be drawn wider than 0.65 um at the kit's 0.83 um pitch, and Metal2 over them doubles the source-drain coupling, so they are kept as they are.

As a check we extracted the attenuator once with wire resistance (`parasitics = "rc"` in a scratch copy of its configuration, 2,598 resistors) and ran its loaded row. The code-0 loss rose by 0.19 to 0.21 dB at the five corners, against 0.23 dB expected from the 2.7 ohm of the three bypass paths in series in each half between about 50-ohm ends. The worst step error moved from 0.215 to 0.220 dB, while single steps moved by -0.12 to +0.05 dB. That check was made with 19, 17 and 15 bypass fingers and has not been repeated. The three bypass paths now add up to about 1.7 ohm in each half, so by the same scaling we expect the code-0 loss to rise by about 0.15 dB. The sign-off netlist keeps capacitance only, and with the present sizes its worst step error is 0.160 dB.
