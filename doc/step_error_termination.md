# Step error with the real termination

The attenuator was first fitted between two 50-ohm ends, where its worst step error over the five corners was 0.03 to 0.08 dB. In the whole IP it is terminated by the input stage, whose input impedance at 1 GHz moves from 39.1-j16.1 ohm (fast_cold) to 58.8-j13.5 ohm (slow_hot), seen from atp. The whole IP's worst step error then reached 0.21 dB at slow_hot (`ac` bench, no mismatch), and the step_error row failed there with 0.338 dB at 3 sigma of 30 samples (`signoff run`, first full run).

The ladder's twelve element values (series arms, shunt arms, series-arm MIMs) were refitted at all five corners at once with the input stage's measured impedance as the load. Switch widths, holds, gate drive and compensation MIMs were kept. The whole IP's worst nominal step error came down to 0.03 to 0.08 dB over the corners, and 0.151 dB at 3 sigma of 30 samples at slow_hot.

When the switches were re-sized (see the note on the switch description), the fit took the switch widths as well as the element values, again at the five corners at once against the stage's measured input impedance, with the input reflection of every code in the objective. The whole IP's worst nominal step error is now 0.03 to 0.07 dB over the corners (`ac` bench, schematic, 2026-12-20).
