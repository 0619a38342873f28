# Headroom under overdrive

The mixer can deliver more than the IP's compression point, so the largest input is set at -10 dBm a half, the specification's own compression level, at every code and frequency of the band. A half that a large input cuts off swings its collector up to its rail, so under overdrive the highest Vce is set by the rail voltage, not by the no-signal Vce. The abrupt onset of a burst on a zero crossing is the worst case, because the first cycles come before the rails have taken up the larger mean current that a large signal draws.

Both rails now sit lower at every corner than the no-signal headroom needs. From a copy of the `dc` deck that saves the rails, run by hand at the five corners after the `make check` named below and not kept:

| Rail | Resistance at typical | Rail at typical | Rail at fast_cold | Collector at slow_hot | Base above collector at slow_hot |
|---|---|---|---|---|---|
| input stage | 17 ohm header and 125 ohm rppd, 24 ohm more than before | 1.346 V | 1.597 V, was 1.745 V | 0.571 V | 0.178 V |
| output stage | 5.6 ohm header and 53.5 ohm rppd, 5 ohm more than before | 1.435 V | 1.615 V, was 1.688 V | 0.845 V | 0.108 V |

The junctions forward-bias by 0.23 V at most, at slow_cold in the output stage, inside the 0.4 V that Nx = 4 allows. Gain, noise figure and compression keep their rows, because the loads and the currents are unchanged.

## Figures

The `overdrive` bench drives a -10 dBm burst a half, from a zero crossing at 5 ns, for 10 ns at codes 0 and 7, 250 MHz and 1 GHz, at steps of a twentieth of the period. In a first `make check` of this design with 30 ns bursts (started 16:12 UTC), every peak came within 6.1 ns of the onset, so 10 ns holds it. The row `vce_overdrive` holds the specification's 1.5 V at the corners without mismatch, because the bench has no mismatch samples. With the kit's mismatch at fast_cold a -10 dBm burst at code 0 takes an input-stage HBT past 1.5 V in some samples. The input stage's rail is the supply less the stage current through 125 ohm and the header, and that current is mirrored from a reference leg of two HBTs (`xqref1a` and `xqref1b`), so their mismatch moves the rail. From the clean-clone `.ci/run` of c4b678e (2026-12-21, started 12:45 UTC), the run of the datasheet:

| Corner | code 0, 250 MHz (V) | code 0, 1 GHz (V) | code 7, 250 MHz (V) | code 7, 1 GHz (V) |
|---|---|---|---|---|
| typical | 1.166 | 1.130 | 0.931 | 0.944 |
| slow_cold | 1.022 | 0.997 | 0.892 | 0.892 |
| slow_hot | 0.997 | 0.913 | 0.805 | 0.805 |
| fast_cold | 1.415 | 1.402 | 1.122 | 1.137 |
| fast_hot | 1.322 | 1.254 | 1.038 | 1.056 |

`make overdrive-grid` runs every code at 163 MHz, 250 MHz, 1 GHz and 2 GHz at the five corners, with a -40 dBm tone on top, and prints the highest Vce and the time after the burst until the gain is back within 0.1 dB. Its figures are in the note "Overdrive grid".

## Failure: the input stage's collectors at the rail

With the landed rails, a -10 dBm burst at code 0 took an input-stage HBT to 1.563 V at 1 GHz at fast_cold (a 200 ns copy of the burst, run by hand with `signoff sim`, the attenuator extracted). The peak came within 10 ns of the onset, and over 200 ns the rail fell by 0.3 V as the mean current grew, so the first cycles set it. Raising the input stage's rail resistance by 17 ohm at fast_cold lowered its rail by 0.15 V there and the peak to 1.42 V.

## Failure: the output stage at 250 MHz

With the input stage fixed, the output stage became the limit: 1.529 V at 250 MHz and code 0 at fast_cold (the same copy, schematic). Its rail was 1.71 V there, and at cut-off its collector rises toward the rail against the AC-coupled load, which holds the collector's DC level. A 5.5 ohm longer rail resistor took the peak to 1.434 V, and at 163 MHz, outside the row, to 1.455 V (the same copy).
