# Reference detector

The mirror takes about half of its current from the supply through a 1.44 kohm rppd and a PMOS switch, and the rest from the bench reference. With no reference that share alone biases the stages at about 60%, which at fast_cold puts the HBTs at 1.67 V. Every collector drop is a current times a resistance, so no bias scheme holds 1.5 V on a low reference. The detector therefore holds the IP in power-down (see the note "Power-down and wake-up") while the reference is low, whatever `enable` says. The reference is specified as 1 mA within 10%.

## Circuit

The reference enters through a 200 ohm rppd sense resistor into `vb2`, the mirror's node, so it drops 0.2 V at 1 mA. A threshold current of about 1 uA flows from the supply through a 1.95 Mohm rhigh into the middle of a divider of two 100 kohm rhigh from `vb2` to vss. The pin is halved by a matching divider to vss. A PMOS pair, 4 by 2 um, compares the two halves, and a common-source stage and an inverter turn its output into `ref_ok`.

- Both inputs are taken from `vb2`, so the pair compares the sense resistor's drop with the threshold's, awake at about 0.6 V and asleep, with `vb2` held at vss, near 0.1 V. Halving keeps a PMOS pair's sources under the low supply at slow_cold, where an hv PMOS needs about 1.1 V of gate drive.
- The threshold current comes from the supply less the threshold node. Awake that node is about 0.55 V higher than asleep, so the threshold falls by about a quarter once the IP is awake, which is the hysteresis.
- The threshold follows the supply and the rppd corner of the sense resistor, against the rhigh ratio. It is highest at the fast corners, at 2.7 V, where a low reference costs the most headroom.
- The detector draws about 3 uA from the supply at typical (2.5 uA of threshold and pair current and 0.65 uA of bias), so it stays on in power-down.

## Figures

From the `modes` bench of the clean-clone `.ci/run` of c4b678e (2026-12-21, started 12:45 UTC), the run of the datasheet, the reference at which the bias comes up on the rising ramp and at which the headers open on the falling one:

| Corner | Wakes at (mA) | Sleeps at (mA) | Highest Vce with the reference absent, ramped and falling (V) |
|---|---|---|---|
| typical | 0.666 | 0.449 | 1.213 |
| slow_cold | 0.578 | 0.347 | 1.201 |
| slow_hot | 0.571 | 0.357 | 1.187 |
| fast_cold | 0.780 | 0.558 | 1.283 |
| fast_hot | 0.772 | 0.569 | 1.213 |

Every row holds at 0.9 and 1.1 mA at every corner (`signoff/vga_reference.toml`, the locked corners with the reference as a parameter and no mismatch samples). Between the thresholds and 0.9 mA the IP is awake on a low reference, and the `vce_reference` row covers that range on the falling ramp.

The range holds only without mismatch. At 0.9 mA the pair's inputs lie only a few times its mismatch offset away from the nominal trip point, so with the kit's mismatch a part at the fast corners, where the threshold is highest, can stay in power-down near 0.9 mA and give no gain. The `modes` bench has no mismatch samples.

The detector keeps the IP safe with the reference absent, late or ramped out over 4 us, the cases of the `modes` bench. A dropout of 200 ns while awake is not safe and takes an input-stage HBT past 1.5 V at fast_cold. The detector puts the IP to sleep within the dropout, and when the reference returns the sequencer's delays, which keep their charge, close the input stage's header on bases that are still at vss (see the note "Power-down and wake-up").

## Failure: a pass switch without gate drive

The first detector kept the reference apart from `vb2` through an NMOS pass switch, with a 1.3 kohm sink to hold the sense node near its awake level in power-down. At slow_cold the switch's source sits at 1.1 V and its gate at 2.3 V, and with body effect it could not carry 1 mA. The ideal bench source pushed the pin to 4.8 V (a `dc` copy run by hand, schematic). No pass device in the reference path can work with a node at a Vbe and a 2.3 V supply, so the reference now always flows into `vb2`, whose hold switch sinks it in power-down, and the comparison is made from `vb2` in both states.

## Failure: thresholds read on a fast ramp

Read on ramps of 1 mA/us, the thresholds came out at 0.73 mA rising and 0.35 mA falling at typical, against 0.62 and 0.50 mA designed. The pair and its common-source stage run on fractions of a microamp and take about 100 ns to decide, during which the reference moved by 0.1 mA. The bench's ramps now take 4 us, so the delay moves a threshold by under 0.03 mA.
