# Floating ladder at power-up

The first cut of the attenuator had one 2 kohm hold a half, at the ladder's input. While the supply ramps, every switch is off, so the rest of the ladder had no DC path to ground. The output node followed the input stage's base up through the 20 pF coupling block to about 0.74 V. When the switches came on near 1.6 V of supply, the output fell by about 0.5 V in 50 ns. That step cut off the input stage, whose collector then rose with the rail to 1.86 V above its emitter (`function` bench at typical, before the fix).

We added a 2 kohm hold at each output (atp, atn) and a 10 kohm hold at each junction between sections. The highest Vce during the same ramp is now 1.08 V at typical (the same testbench with the holds added). The output holds cost about 0.14 dB of loss at code 0 (`attenuator` bench at the five corners, 1.30 to 1.41 dB), and the steps are unchanged within 0.02 dB.
