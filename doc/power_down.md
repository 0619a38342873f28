# Power-down and wake-up

The IP has two states. Awake, the mirror is biased and both stages' collector rails are fed through their PMOS headers. Asleep, the headers are open, each rail is held at vss, the bias lines `vb1` and `vb2` are pulled to vss, and the reference that the receiver still forces into `iref` is sunk by the `vb2` switch. Every HBT then has its collector, base and emitter near vss. The IP is awake only while `enable` is high and the reference detector finds the reference good (see the note "Reference detector").

| Pin or net | Level | Meaning |
|---|---|---|
| `enable` | 0 V or vdd, 1.6 Mohm rhigh to vss | high to wake the IP, low or open for power-down |
| `awake` | bias block to both stages | high closes the headers |
| `boost` | bias block to the input stage | high shorts the input stage's base feeds while the bias comes up |
| `bias_off` | inside the bias block | high pulls `vb1` and `vb2` to vss and opens the supply-fed share of the reference |

## Sequence

Waking, the bias comes up first. `bias_off` falls as soon as `enable` is high and the reference is good, and `boost` rises with it, so the input stage's bases charge to `vb1` through a 10 um switch in tens of nanoseconds instead of through their 1.5 kohm feeds. About 150 ns later (a 375 kohm rhigh into 0.6 pF) `awake` rises, the headers close and `boost` falls. The collectors then rise to their operating level with the stage currents already near their final values.

Going down, `awake` falls first. The output stage's header gate is pulled up through 5 kohm, so the header opens and the 86 ohm hold pulls the rail down within about 10 ns. The input stage's header opens more slowly, because its inverter's pull-up is a 0.5 um PMOS. The bias lines fall about 80 ns later (200 kohm into 0.6 pF), once both rails are down. The 5 kohm draws 0.5 mA while the IP is awake.

Nothing resets the delays, so each capacitor keeps the charge that the last event left on it, and `enable` must stay in each state for at least 2 us, the time for which the `modes` bench holds power-down. Shorter pulses are not safe, and both of the following take an input-stage HBT past the specification's 1.5 V at fast_cold and code 0 with the inputs terminated:

- A low pulse of 200 ns on an awake IP. The wake delay is still charged when `enable` returns, so `awake` rises almost as soon as `bias_off` falls, and the input stage's header closes on bases that are still at vss. The collectors then follow the rail to the supply.
- A high pulse of 110 ns on a sleeping IP. The sleep delay is nearly empty when `enable` falls, so the bias lines fall while the input stage's header is still closed.

A dropout of the reference while awake runs the same sequence as a low pulse (see the note "Reference detector"). No bench of the project makes a short pulse or a dropout.

Each header is part of its rail resistance, 17 ohm for the input stage (40 fingers of 10 um) and 5.6 ohm for the output stage (1.2 mm). The rppd rail resistors were shortened by the same amount at typical. The headers' spread over the corners is inside the rows, because every Vce row simulates them.

## Figures

From the `modes` and `wake` benches of the clean-clone `.ci/run` of c4b678e (2026-12-21, started 12:45 UTC), the run of the datasheet:

| Corner | Supply current in power-down (uA) | Highest Vce through power-down (V) | Wake-up (ns) | Input reflection asleep (dB) |
|---|---|---|---|---|
| typical | 3.7 | 0.875 | 480 | -2.0 |
| slow_cold | 2.2 | 0.891 | 480 | -1.9 |
| slow_hot | 3.0 | 0.802 | 528 | -2.1 |
| fast_cold | 4.7 | 1.112 | 400 | -2.0 |
| fast_hot | 6.2 | 0.984 | 432 | -2.2 |

The `modes` bench is one transient of 18 us with no signal, the reference and `enable` from their own sources so that the supply current is the IP's own. The reference is absent until 3 us, ramps to 1.1 mA by 7 us, steps to 0.9 mA, and after power-down from 10 to 12 us ramps out from 13 to 17 us. The `wake` bench starts asleep from the operating point, reads the input reflection there, and raises `enable` at 50 ns with a -40 dBm tone at 250 MHz. The wake-up runs until the gain, over four periods at a time, stays within 0.1 dB of its value over the last 100 ns. The run ends 900 ns after `enable`, while an overshoot after the boost's release is still decaying, so the wake-up figures are read against the gain at the end of the run and fall short of the time to the settled gain. The tone is at 250 MHz, one of the receiver's own IFs, because a 1 GHz tone needs four times the steps. The bias settles the same way at both.

## Failure: power-down entry through the interstage blocks

The first sequence opened both headers at once, from small inverters, with the bias lines falling 20 ns later. The input stage's biased HBTs pulled their own rail down within a few nanoseconds. That fall reached the output stage's bases through the 4 pF interstage blocks and cut the output HBTs off while their rail, held up by its 17 pF decoupler, was still at 1.7 V. An output HBT reached 1.68 V at typical (`signoff sim` of a copy of the `modes` deck, schematic, run by hand and not kept). The output stage's header gate now has a stronger pull-up and its rail an 86 ohm hold, the input stage's header opens slowly, and the bias lines wait about 80 ns.

## Failure: wake-up on low bases

With a 200 ns delay and a 2 um rail hold in the input stage, the collectors rose to 1.56 V at fast_cold and 1.55 V at fast_hot on wake-up, over the 1.45 V row (same copy of the deck). While the bias came up with the rail held at vss, the input HBTs were saturated and drew base current through their 1.5 kohm feeds, so the bases sat 85 mV low when the header closed. They then took the feed's time constant, about 170 ns with the feedback block's Miller multiplication, to recover, and the stage ran at about 65% of its current meanwhile. The input stage's hold is now a 0.5 by 20 um NMOS of about 150 kohm, so the collectors' junctions lift the rail instead of drawing base current, and the `boost` switches bring the bases to `vb1` before the header closes. The highest Vce through wake-up is now at or under the settled level.

## Failure: an operating point that Newton could not find

With the sequencer and the headers in place, the operating points fell back to dynamic gmin stepping, and `make check`'s `ac` runs took about 20 s each against 5.6 s before (a first `make check` of this design, stopped after 100 `ac` runs). Newton's first iterations from zero drove a PSP model to NaN, first through the chain of gates and then through the input stage's header, whose first linearised step put the rail far from any solution. The benches that start awake now give `.nodeset` values of the awake state for the sequencer's and the detector's nets and for both stages' headers, rails and collectors, relative to the supply where they follow it (`benches/harness.spice` and the block decks). The `wake` bench gives those of power-down. With enable high and the reference good the awake state is the only one, so the nodesets choose nothing. At the nominal corners the operating points now converge directly. The mismatch samples at the corners other than typical still step gmin, so the `ac` and `stability` benches use KLU, which took one `ac` run of a fast_cold sample from 22 to 4.4 s with identical phasors to 1e-10 (copies of that run, by hand). The model's offset deck of 30 bias copies uses KLU too, which took its operating point from 87 to 4.5 s. That deck later failed outright at slow_cold (see the note "Run time", section "Joined fingers"), and each copy is now its own run.

The output stage's header gave two more numerical failures. With a PMOS pull-up of 20 um on its gate, Newton failed at every operating point of the whole IP, and the 5 kohm rppd pull-up converges. As one instance of 120 fingers, the output stage alone (the cascade model's fixture) failed the first time step of some compression levels, at random levels and corners. The header is now four instances of 30 fingers, and the model runs a level whose transient stops short once more at half the step, and fails if it stops short again.
