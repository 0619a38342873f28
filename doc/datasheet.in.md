# kerbel IF VGA, IHP SG13G2

The IP is the IF variable-gain amplifier of a 245 GHz gas-sensing receiver. It follows a passive subharmonic mixer, whose IF runs from 163 MHz to 2 GHz, and drives a 50-ohm load on each half. The signal path is pseudo-differential: a switched 50-ohm pi attenuator of 3, 6 and 12 dB sections, an AC-coupled common-emitter input stage with shunt feedback, and a common-emitter output stage with a 50-ohm back-termination. A current mirror biases both stages from a 1 mA reference. The gain steps by 3 dB a code over eight codes, set by three static pins, so the IP has no logic. @SUMMARY@. It adds 21 dB of input range to the fixed amplifier that it replaces.

Every figure below comes from one run, @RUN@, unless a table says otherwise. The attenuator and the input stage are drawn and simulated extracted (Magic, capacitance only). The output stage and the mirror are schematics with estimated wire loads. The source column says which:

| Source | Meaning |
|---|---|
| extracted | the drawn cell alone, extracted |
| core extracted | the whole IP with the attenuator and the input stage extracted and the output stage and the mirror as schematics (signoff labels this mix "schematic") |
| model | the Python cascade model, whose blocks are simulated the same way at the same corner |

## Pins

| Pin | Direction | Description |
|---|---|---|
| `inp`, `inn` | input | signal input, one half each, 50 ohm, AC-coupled inside, DC at 0 V |
| `outp`, `outn` | output | signal output, one half each, 50-ohm back-terminated collectors at about 1.1 V (typical), to be AC-coupled into the load |
| `code0`, `code1`, `code2` | input | gain code, 3, 6 and 12 dB of attenuation when high, at 0 V or the supply, 1.6 Mohm to `vss` inside so that an open pin reads 0 |
| `enable` | input | high at the supply to bias the IP, low or open for power-down, 1.6 Mohm to `vss` inside; must stay in each state for at least 2 us (see "Power-down and the reference") |
| `iref` | input | bias reference, 1 mA within 10% sunk from a current source at the supply, at about 1.2 V; sunk to `vss` in power-down |
| `vdd` | supply | 2.3 to 2.7 V |
| `vss` | ground | |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 2.3 to 2.7 V, 2.5 V typical |
| Temperature | -40 to 85 C, 27 C typical |
| Signal frequency of the specification's rows | 1 GHz |
| Signal frequencies of the band rows | 163 MHz, 250 MHz, 1 GHz and 2 GHz |
| Source and load | 50 ohm on each half, the load behind a DC block |
| Reference | 1 mA into `iref`, 0.9 to 1.1 mA without mismatch; with the kit's mismatch a part at the fast corners can stay in power-down near 0.9 mA |
| Largest input | -10 dBm a half, every code, at the corners without mismatch; with the kit's mismatch at fast_cold a -10 dBm burst at code 0 takes an input-stage HBT past 1.5 V in some samples |
| Corners | typical (tt, 2.5 V, 27 C), slow_cold and slow_hot (ss with rppd, MIM and HBT wcs, 2.3 V, -40 and 85 C), fast_cold and fast_hot (ff with bcs, 2.7 V, -40 and 85 C) |

Gain against code, with the attenuation of the code pins adding up:

| Code | `code2` `code1` `code0` | Nominal gain relative to code 0 |
|---|---|---|
| 0 | 0 0 0 | 0 dB |
| 1 | 0 0 1 | -3 dB |
| 2 | 0 1 0 | -6 dB |
| 3 | 0 1 1 | -9 dB |
| 4 | 1 0 0 | -12 dB |
| 5 | 1 0 1 | -15 dB |
| 6 | 1 1 0 | -18 dB |
| 7 | 1 1 1 | -21 dB |

## Performance

Every row of the specification and the project's own rows, at the worst of the five corners. Rows with samples draw 30 fixed mismatch seeds, and their figure is the mean less or plus three standard deviations, whichever is nearer its limit. The band rows (`band_gain`, `band_step_error`, `band_noise_figure` and `input_match`) take the worst of the band's four frequencies, and "IF band" below gives each of them.

@ROWS@

![Gain against code](img/gain_vs_code.png)

![Step error against code](img/step_error.png)

The step-error plot has no mismatch. The row above adds it.

![Noise figure against corner](img/noise_figure.png)

![Compression at codes 0 and 7](img/compression.png)

## Receiver sensitivity and dynamic range

The receiver's budget uses a 1 MHz noise bandwidth and 10 dB of required SNR, so the sensitivity at the amplifier's input is -174 dBm + 60 dB + NF + 10 dB. The dynamic range is the input P1dB at code 7 less that sensitivity. The fixed amplifier that the IP replaces gives 76.6 dB. Both figures are the cascade model's, and the transistors' own NF and P1dB are shown beside them.

@RECEIVER@

The model composes the attenuator at each code, the input stage and the output stage as differential two-ports at 1 GHz, each simulated with its bias at the run's corner. Gain is the chain-matrix cascade between 50-ohm ends. The noise figure is the Friis cascade of each block's noise factor, simulated behind the output impedance of what precedes it. Compression is the cascaded input P1dB of the two stages, each swept between its real source and load. The attenuator is swept too, from -20 dBm to 10 dB above the stages' point. Where its gain falls by 1 dB within that sweep, its point joins the cascade. Otherwise the cascade takes it as linear, and the table below gives its gain change at the top of the sweep. The offset is three standard deviations of 30 separate copies of the output stage, each with its own mirror, under the kit's mismatch models. The input stage's offset does not reach the output, because the output stage is AC-coupled.

Model against transistors, beyond the gain that the agreement row holds:

@AGREEMENT@

The whole IP's output offset from the transistors is the `offset` row above (typical, 30 samples).

## IF band

The specification's rows are taken at 1 GHz. The receiver uses the IP from 163 MHz to 2 GHz, and the band rows hold the same limits at 163 MHz, 250 MHz, 1 GHz and 2 GHz. Two more rows bound the 3-dB band at codes 0 and 7. Their worst figures stand against their limits in "Performance" above. The tables below give each code at each frequency. Every cell is the worst of the five corners, named beside it, from the nominal runs. These carry no mismatch, which only the `band_step_error` row adds.

Transducer gain in dB, the lowest corner:

@GAIN_BAND@

Step error against 3 dB a code from code 0, in dB, the corner of largest magnitude with its sign:

@STEP_BAND@

Differential input reflection in dB, the highest corner:

@REFLECTION_BAND@

Noise figure at code 0 in dB from the `noise` bench, the highest corner:

@NOISE_BAND@

![Gain against frequency at every code, typical](img/gain_vs_frequency.png)

### 3-dB band

The edges where the differential gain falls 3 dB under its value at 1 GHz, as the `stability` bench prints them from its S-parameters (10 MHz to 30 GHz). The table gives the highest lower edge and the lowest upper edge of the five corners. An edge that lies beyond the sweep is printed as the sweep's end, so the band is then at least that wide.

@BAND@

![Gain against frequency at codes 0 and 7](img/frequency.png)

## Power-down and the reference

The IP is biased while `enable` is high and a detector finds the reference good. Otherwise it is in power-down: the stages' collector rails are cut by PMOS headers and held at `vss`, the bias lines are pulled to `vss`, and the reference that the receiver forces into `iref` is sunk there. Waking, the bias comes up first and the headers close about 150 ns later. The detector wakes the IP on a rising reference and puts it back to sleep on a falling one at the currents below, from the `modes` bench, which ramps the reference over 4 us. The supply current in power-down leaves out the reference and the pins' pull-downs. The wake-up runs from `enable` high until the gain at code 0 stays within 0.1 dB of its gain over the last 100 ns of the `wake` bench's run, which ends 900 ns after `enable`, read at 250 MHz. An overshoot after the boost's release is still decaying then, so these figures read short of the time to the settled gain.

The sequencer's delays keep their charge from one change of `enable` to the next, so `enable` must stay in each state for at least 2 us, the time for which the `modes` bench holds power-down. Shorter pulses are not safe. At fast_cold and code 0, with the inputs terminated, a low pulse of 200 ns on an awake IP or a high pulse of 110 ns on a sleeping one takes an input-stage HBT past the specification's 1.5 V. The detector keeps the IP safe with the reference absent, late or ramped out over 4 us, but a dropout of 200 ns while awake takes an input-stage HBT past 1.5 V in the same way. No bench of the project makes a short pulse or a dropout, so the table below does not cover these cases.

@POWERDOWN@

Every row of the `ac`, `noise`, `p1db` and `dc` benches also holds at both ends of the reference's range at the five corners, without mismatch samples (`signoff/vga_reference.toml`):

@REFERENCE_ROWS@

## Overdrive

The highest Vce of any HBT under a -10 dBm burst a half that starts on a zero crossing, from the `overdrive` bench. The specification's limit is 1.5 V. Every code at the four frequencies of the band is in the note "Overdrive grid" (`make overdrive-grid`).

@OVERDRIVE@

## Gain settling

From the `function` bench. The whole IP first powers up at code 7 with no signal, its supply and reference ramped over 1 us, and the bias settling time runs from the end of the ramp until both of the input stage's collectors stay within 1 mV of their settled level. A second run starts from that settled bias with a -40 dBm tone, reads the gain at code 7, and steps the code to 0 and back. The settling time runs from the code edge until the gain, measured over four periods at a time, stays within 0.1 dB of its final value.

@SETTLING@

## Headroom

The largest input, as the available power of one half's source, at which every HBT stays at or under 1.5 V collector-emitter, from the `p1db` bench's level sweep. Where no HBT reaches 1.5 V within the sweep, the table gives the sweep's top. The smallest of these is the largest input that the IP takes, because beyond it an HBT passes the specification's 1.5 V.

@HEADROOM@

## Wire resistance

The rows above extract capacitance only. `make rc-check` extracts both drawn cells with their wire resistance as well (`parasitics = "rc"`) and runs the `noise` bench at slow_hot and the `ac` bench with its mismatch samples at fast_cold and slow_hot. Each figure stands beside the signed figure of the same corner. Run: @RC_RUN@.

@RC@

## Crossed corners

`signoff/vga_crossed.toml` runs the short benches at twelve crossings of the specification's ranges: slow parts at the high supply, fast parts at the low supply, passives against transistors and the MOS switches skewed. Worst of the twelve:

@CROSSED_ROWS@

## Drawn cells

Each drawn cell passes DRC with no errors and matches its schematic in LVS, and has its own row, simulated extracted:

@CELL_ROWS@

![vga_attenuator](img/vga_attenuator.png)

![vga_input_stage](img/vga_input_stage.png)

## Against other IF amplifiers

Against the fixed amplifier that it replaces, the IP keeps at least its gain and noise figure, adds 21 dB of gain range and takes larger inputs at code 7, but it draws more power and at code 0 compresses at about the same input. Against the commercial DVGAs it draws far less current, but its steps are coarser, its noise figure and input match are worse than those of the HMC681LP5E, and its output compresses far lower. Its gain also settles more slowly after a code change than the HMC681LP5E and F1240 quote, although the HMC681LP5E's time runs only to 90% of the RF output, not to within 0.1 dB.

@COMPARISON@

## Limits of this datasheet

- Figures are from simulation only. The signed rows extract no wire resistance (see "Wire resistance" for its effect), and the output stage and the mirror are not drawn.
- The HBTs' self-heating is on in every bench.
- The mismatch rows draw 30 samples each, so a 3-sigma figure has a spread of its own of about 13%.
