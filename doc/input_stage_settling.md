# Input stage settled in microseconds

The first cut of the input stage coupled its shunt feedback through an 11 pF MIM and fed the base from the bias line through 4 kohm. At start-up the base bias drifted with a time constant of about 1 to 2 us (block testbench of the design work, and the `dc` bench of the whole IP, where the input stage's emitter still moved by 20% between 1 and 4 us). The stage's low-frequency gain of about 40 (its collector load plus the shared rail) multiplied the feedback MIM, so the base saw several hundred picofarads through the 4 kohm feed. A code change puts a common-mode step of a few millivolts on the attenuator's output, and that step would have taken as long to recover.

We reduced the feedback MIM to 1 pF (one 25.8 um square) and the base feed to 1.5 kohm, and retuned the feedback resistor to 445 ohm. The reference leg's replica of the base-feed drop in `vga_bias` was scaled to match (16.5 kohm, eleven times the feed, and 8.25 kohm since the reference legs were doubled for the supply tracking).

The feedback MIM was later raised to 2 pF (one 36.5 um square), because its reactance was most of the stage's input reactance (see the note on the input reflection). The gain still settles within 0.1 dB in 192 to 288 ns after the code change from 7 to 0 (`function` bench, five corners, `make check` of 2026-12-20 with the attenuator and the input stage extracted). The 1 pF MIM lifted the feedback below about 360 MHz, so the stage's gain rises to 21.6 to 23.4 dB between 24 and 40 MHz, and its input is capacitive by 7 to 15 ohm at 1 GHz (block testbench). The whole IP's `stability` bench gives a mu of 1.53 or more from 10 MHz to 30 GHz at every corner (`make check` of 2026-12-20).

## Settling after power-up, from a kept run

An earlier version of this note gave a recovery time constant of 69 to 120 ns over the corners, from a block testbench with a 10 mV common-mode step that was not kept. That figure is withdrawn. The `function` bench now has a power-up run of its own (see the note "Function bench on a settled bias"). In `make check` of 2026-12-20 (started 10:06 UTC) both of the input stage's collectors came within 1 mV of their settled level 678 ns (fast_hot) to 1203 ns (slow_cold) after the end of the supply ramp. At the end of the ramp the collector still sat 13 mV (fast_cold) to 140 mV (slow_cold) above its settled level. Its last 20 mV fell with a time constant of 134 ns (fast_hot) to 211 ns (slow_cold), from a straight-line fit of the logarithm of the distance between 20 and 0.2 mV in that run's `powerup.txt`, made by hand.
