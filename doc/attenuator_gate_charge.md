# Gate charge of the attenuator on a code change

The bypass switches of the first landing were 2.6 to 2.8 mm wide, so their channel charge was large. Without any cancellation, a change from code 0 to 7 put a common-mode step of 178 mV on the ladder's output (block testbench of the design work, the output loaded with 20 pF into 50 ohm in place of the input stage). That step reaches the input stage's bases through its 20 pF coupling block and is enough to cut off a stage.

The fix drives the arm and midpoint switches, and a MIM of 4.3 to 4.65 pF into each section's input node, from a separate compensation line of opposite polarity. The bypass line and the compensation line each have their own rise and fall resistors, so the charge that the bypass switch moves is cancelled in both directions of a code change. The peak common-mode step came down to 9 to 36 mV over the five corners, and to 6.6 to 16.9 mV once the section ends got their holds (see the note on the floating ladder), against the 5 mV that was aimed for. These figures come from a block testbench of the design work, with 1 ns code edges, which is not kept in the repository. In the whole IP the `function` bench shows the effect that matters, the peak Vce through both code changes. The remainder comes from the nonlinear gate charge, which a MIM cannot follow, and from the MIM and gate-oxide corners, which move apart.

A first version shared one compensation line between the two halves. Its MIMs then coupled the positive half to the negative one and cost 8 dB of loss. Each half now has its own line.

When the switches were re-sized to 540 to 580 um (see the note on the switch description), each section's compensation MIM was scaled with its net gate width, from the ratio of the first landing, to 22.6 to 23.5 um squares. The block testbench was not run again. The `function` bench of the whole IP with both drawn cells extracted is the check that stands, through the project row `vce_switching`.
