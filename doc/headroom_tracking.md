# Headroom over the supply and the rppd corner

About half of the mirror's reference now comes from the supply, through a 1.47 kohm rppd into the reference node `vb2`. At 2.5 V it adds 1 mA to the bench's 1 mA, and the reference legs were scaled by two (twice the emitter area, half the emitter and base-feed resistances, half the split resistor), so the stage currents at typical are those of the first landing. At the high supply, or with low rppd, the stages then draw more current, and their collector drops grow with it.

## Failure

Every collector drop is a stage current times an rppd resistance, and the current came from the fixed 1 mA reference alone. All of the supply range and all of the rppd spread therefore landed on Vce. The first landing had 1.49 V at fast_hot under signal, and the crossing of fast passives against slow transistors at 2.7 V and 85 C (`fast_passives_slow_hot_2v7`) reached 1.574 V at the compression point, over the specification's 1.5 V (`signoff run signoff/vga_crossed.toml`, first run of 2026-12-19). The output stage's collectors had 1.33 V without signal there and the swing at compression added 0.24 V. Lowering the rails alone could not fix it, because the low supply with slow passives already left the output stage 0.55 V.

## Fix

The supply-fed part of the reference makes the drops follow the supply and the rppd corner. The output stage's Vce without signal now spans 0.74 to 1.02 V over the five corners, where it spanned 0.55 to 1.2 V (`dc` bench, schematic, 2026-12-20). With the attenuator and the input stage extracted, peak Vce at the compression point is 1.359 V at fast_cold and 1.395 V at `fast_passives_slow_hot_2v7`, and the power at typical is 70.4 mW against the first landing's 66.8 mW (`make check` of 2026-12-20). The project rows `vce_signal` and `vce_switching` are held at 1.45 V, 50 mV under the specification's limit, at the locked corners and at the crossings.

The reference legs are two separate HBT instances each, so their mismatch draws average. With one instance per leg the highest Vce without signal moved by 0.07 V at one sigma over 30 samples, because the input stage's 12 mV of emitter degeneration makes its current follow the reference leg's Vbe closely. With two it moves by 0.05 V.

The stage currents now follow the supply by about 3% per 100 mV, so the gain moves a little with the supply. Power is judged at typical only. At fast_hot it is 87 mW.
