# Input reflection of the IP

The mixer sees the attenuator's input at every code, so the plan aimed for an input reflection of -10 dB or better at every code and corner. No row judges it. With both drawn cells extracted, the worst over the eight codes is -6.6 dB at slow_hot and -7.2 dB at typical, and -7.0 to -7.4 dB at the other corners (`signoff sim signoff/vga.toml ac --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --samples 0`, 2026-12-20). The aim is missed, and the figure stands in `signoff/pending`.

## What sets it

An RC ladder can only add capacitive reactance, so nothing inside the attenuator can cancel the capacitance on its nodes. Three terms add up:

- the switches' junctions and channels, about 1 pF a half with bypass switches of 540 to 580 um;
- the drawn wiring, 344, 228, 175 and 86 fF a half at the four section ends, of which about half at the input is the input block's bottom plates;
- the input stage, which presents 37 to 60 ohm with -j7.5 to -j11.7 ohm of reactance once drawn, its resistance following its transconductance and the rppd corner.

## What was done

The first landing had -9.2 dB at fast_cold and -11.2 dB at typical on the schematic, with 20 pF input blocks and 1 pF in the input stage's feedback.

- Both input blocks (the attenuator's and the input stage's) are 34 pF, four MIMs of 75 um, which is -j4.7 ohm.
- The input stage's feedback block is 2 pF. Its reactance, divided by the loop gain, was most of the stage's input reactance. The larger block has not slowed the bias recovery (see the note on the input stage's settling).
- The first refit weighed the reflection of every code and corner and chose bypass switches of 300 to 380 um. On the schematic that gave -10.6 dB worst. Extracted, it gave -7.6 dB, and the noise figure missed its row, so the switches were widened again for loss (see the note on the noise figure with the core extracted). The reflection was traded for the noise figure, which the specification judges.

A further step would need an inductance in the input path, such as the bond wire and pad of the receiver, which is outside this IP, or smaller switches with a lower noise figure from the input stage.
