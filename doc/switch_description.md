# Switch description and re-sizing

The attenuator's switches are now written as `m` copies of their drawn finger: 20 um fingers for the bypass and arm switches and single fingers of 4 to 11 um, or 10 um fingers, for the midpoint switches. Each copy carries `ng=1`, the finger's share of the kit's diffusion areas and perimeters, and `pre_layout=0`, as Magic's extraction writes them. The bypass switches are 580, 540 and 560 um for the 3, 6 and 12 dB sections.

## Failure

The first schematic wrote each switch as one instance with ng up to 1400. The kit sets the sg13_hv_nmos bulk-network resistance per instance (0.002·ng/w ohm), so one instance of 1400 fingers hides its channel-to-bulk and junction capacitance behind about 1 kohm. The same fingers drawn and extracted, one device per finger, put that resistance in parallel, and so does the tapped substrate of a real switch. Written as `m` copies of one finger, the landed 2.8 mm bypass switches lost 4.1 to 4.7 dB at code 0 and moved the steps by 0.6 to 1.5 dB, and the figures of the first landing did not describe a circuit that could be drawn.

## Fix

- Every switch is `m` copies of its drawn finger, which is what the extraction gives and which simulates as fast as one instance.
- One drawn bypass switch of 50 fingers of 20 um was extracted and compared with its schematic between 50-ohm ends at 1 GHz at the five corners (`make compare-switch`). Magic's netlist and the merged netlist agreed to every printed digit while the merge kept the end fingers apart; with the end fingers joined to the inner ones at their mean areas they agree within 0.00004 dB and 0.0001 degrees (`make compare-switch` on the circuits and merge of 17d6247, 2026-12-20, ended 20:32 UTC). The schematic is within 0.016 dB and 0.85 degrees of Magic's netlist in the on state. In the off state it is 0.08 to 0.51 dB and up to 0.66 degrees away at about 22 dB of isolation, because the drawn drain-source coupling (64 fF) is a fixed capacitor in the extraction and no schematic wire load follows it across the corners. With 10 um fingers the on state missed the 1 degree aim (1.26 degrees), so the fingers are 20 um.
- The switch widths and the ladder were fitted again, at the five corners at once, against the input stage's measured input impedance, with the drawn drain-source coupling (0.064 fF per um of switch width) in the switch description. The fit script was a design tool and is not kept in the repository.
- Once the attenuator was drawn, the fit was repeated with the extracted node capacitances (344, 228, 175 and 86 fF a half at the four section ends) and the extracted input stage's impedance as the load. The first fit had chosen bypass switches of 380, 340 and 300 um, because it weighed the input reflection as well as the loss. Extracted, that design missed the noise figure (see the note on the noise figure with the core extracted), so the second fit weighed the loss more heavily.
- The compensation MIMs that cancel the switches' gate charge were scaled with the net gate width of each section, from the ratio of the first landing.

The bypass switches are still narrower than the plan's Ron·C rule (900 to 1400 um), because the loss was flat above about 550 um once the drawn wiring was counted, and each further finger costs input reflection.
