# Crossed corners

The five locked corners move the MOS process, the rppd and MIM corners and the HBT corner together, and tie the supply to them: slow at 2.3 V, fast at 2.7 V. The specification lets each of these move on its own (supply 2.3 to 2.7 V, -40 to 85 C, MOS tt, ss, ff, sf or fs, and rppd, MIM and HBT each bcs or wcs). The IP's headroom does not follow the locked pairing. The collector rails drop a current times an rppd resistance, and all of the supply range lands on Vce, so Vce is set by the passives and the supply as much as by the transistors. The gain and noise figure move with the HBT corner and the temperature, and the attenuator's steps with the switches against rppd. We therefore run the crossings in a configuration of their own, `signoff/vga_crossed.toml`, with the specification's rows at every crossing and both Vce rows held 50 mV under the specification's 1.5 V as design margin. It does not include the locked limits, so its corners do not add to the locked ones. `make check` runs it with the other configurations in `signoff/`.

## Corners

Slow means MOS ss with rppd, MIM and HBT at wcs, and fast means MOS ff with all three at bcs, as in the locked corners. In the kit, sf is slow nMOS with fast pMOS, so sf slows the attenuator's switches and fs speeds them up.

| Corner | MOS | rppd, MIM | HBT | Supply | Temperature |
|---|---|---|---|---|---|
| slow_cold_2v7 | ss | wcs | wcs | 2.7 V | -40 C |
| fast_hot_2v3 | ff | bcs | bcs | 2.3 V | 85 C |
| fast_cold_2v3 | ff | bcs | bcs | 2.3 V | -40 C |
| slow_passives_fast_cold_2v7 | ff | wcs | bcs | 2.7 V | -40 C |
| slow_passives_fast_hot_2v7 | ff | wcs | bcs | 2.7 V | 85 C |
| slow_passives_fast_hot_2v3 | ff | wcs | bcs | 2.3 V | 85 C |
| fast_passives_slow_cold_2v3 | ss | bcs | wcs | 2.3 V | -40 C |
| fast_passives_slow_hot_2v7 | ss | bcs | wcs | 2.7 V | 85 C |
| mos_sf_typical | sf | typical | typical | 2.5 V | 27 C |
| mos_fs_typical | fs | typical | typical | 2.5 V | 27 C |
| mos_sf_hot_2v3 | sf | typical | typical | 2.3 V | 85 C |
| mos_fs_cold_2v7 | fs | typical | typical | 2.7 V | -40 C |

## Results

The figures come from `signoff run signoff/vga_crossed.toml` within `make check` of 2026-12-20 (started 02:38 UTC), with the attenuator and the input stage extracted and the output stage and the mirror as schematics. It ended in `SIGNOFF PASS`. The rows draw no mismatch samples, so the step error is the nominal one.

| Corner | Gain (dB) | Step error (dB) | Noise figure (dB) | P1dB (dBm) | Vce (V) | Vce under signal (V) | mu |
|---|---|---|---|---|---|---|---|
| Limit | 16.6 min | 0.3 max | 5.9 max | -10 min | 1.45 max | 1.45 max | 1.0 min |
| slow_cold_2v7 | 22.61 | 0.059 | 3.31 | -2.11 | 1.078 | 1.236 | 1.564 |
| fast_hot_2v3 | 18.82 | 0.055 | 5.10 | 0.49 | 0.891 | 1.081 | 1.602 |
| fast_cold_2v3 | 21.40 | 0.117 | 3.21 | -1.77 | 0.989 | 1.136 | 1.539 |
| slow_passives_fast_cold_2v7 | 23.65 | 0.076 | 2.93 | -3.04 | 1.074 | 1.223 | 1.552 |
| slow_passives_fast_hot_2v7 | 21.10 | 0.109 | 4.69 | -1.01 | 0.973 | 1.147 | 1.608 |
| slow_passives_fast_hot_2v3 | 20.23 | 0.117 | 4.93 | -1.27 | 0.762 | 0.924 | 1.610 |
| fast_passives_slow_cold_2v3 | 20.38 | 0.107 | 3.60 | -0.94 | 0.992 | 1.151 | 1.548 |
| fast_passives_slow_hot_2v7 | 18.49 | 0.044 | 5.36 | 1.53 | 1.121 | 1.395 | 1.606 |
| mos_sf_typical | 20.71 | 0.060 | 4.26 | -0.93 | 0.984 | 1.156 | 1.586 |
| mos_fs_typical | 20.78 | 0.086 | 4.19 | -1.11 | 0.984 | 1.156 | 1.586 |
| mos_sf_hot_2v3 | 19.01 | 0.044 | 5.30 | 0.15 | 0.833 | 1.036 | 1.616 |
| mos_fs_cold_2v7 | 22.52 | 0.061 | 3.14 | -1.81 | 1.136 | 1.295 | 1.547 |

Every row is met. The highest Vce under signal is 1.395 V at fast_passives_slow_hot_2v7, 55 mV inside the project's 1.45 V and 105 mV inside the specification's limit. The noise figure is highest at the same crossing (5.36 dB), below the slow_hot corner's 5.45 dB.

## The failure that the crossings found

The first run of this configuration, on 2026-12-19 at 23:51 UTC on the landed schematic with the input stage's own emitter resistors, failed one row. At fast_passives_slow_hot_2v7 an HBT reached 1.574 V at the compression point, over the specification's 1.5 V. The output stage's collectors sat at 1.33 V without signal there, and the drive at compression added 0.24 V. Every other figure met its row. The headroom was then reworked with a supply-fed reference (see the note on headroom over the supply and the rppd corner).
