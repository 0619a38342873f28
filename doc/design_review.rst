Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added the last two cases. The table keeps each case with its severity, what was done and the test or run of this project that covers it. Figures in the last column name the run that made them. All of them are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Bypass switches of 1 ohm and shunt switches of 2% of their arm put 4.5 to 5 pF on each half's 50-ohm line. Code-0 loss 2.5 to 3.7 dB, input reflection 0.5 to 0.67, gain and noise out of budget at slow_hot.
     - serious
     - Switches sized on Ron·C at 1 GHz with their Ron and capacitance absorbed into the arms. The fitted ladder has bypass switches of 2.6 to 2.8 mm in 2 um fingers, arm switches of 100 to 202 um and midpoint switches of 10 to 68 um. Loss at code 0 is 1.30 to 1.41 dB, against 1.2 dB budgeted, and the input reflection is about 0.2 (see the note on the attenuator's reflection).
     - ``attenuator`` bench at the five corners (``make attenuator-corners``); rows gain and noise_figure.
   * - Step error of code 7 between slow_hot and fast_cold once the switches load the ladder: 0.24 to 0.29 dB of spread against 0.20 dB.
     - serious
     - Topology change: an arm switch in every series arm, midpoint shunt switches between the halves, MIMs across the series arms. The ladder was fitted at all five corners at once against the input stage's own input impedance (see the note on the step error with the real termination). The whole IP's worst nominal step error is 0.03 to 0.08 dB over the corners.
     - ``attenuator`` bench at the five corners; row step_error (30 samples at every corner).
   * - Output offset with four instances a half and 100 mV of degeneration into the 50-ohm DC load: 17 to 20 mV at 3 sigma.
     - serious
     - Ten separate npn13G2 instances a half, about 0.2 V of DC emitter drop (22 ohm at 9 mA), two 8.4 pF MIMs between the halves' emitter taps, back-terminations 60 um wide.
     - Row offset (30 samples, 3 sigma).
   * - A beta-helper follower puts 1.6 to 1.9 V across an HBT, and base currents take 13 to 33% of a 200 uA reference.
     - serious
     - A plain mirror with a 1 mA reference and no helper. Each reference leg repeats its stage's base-feed drop through a scaled rppd, because the feeds cannot drop 5 mV or less without loading the stages at 1 GHz. The bias HBTs sit at about 0.9 V.
     - Row vce (every HBT, the bias block's included); row power.
   * - Code 7 to code 0 puts about 18 pC into the AC-coupled ladder, a 0.4 V step that decays through a 10 kohm hold over microseconds.
     - moderate
     - 2 kohm holds. The gate charge is cancelled by a compensation line of opposite polarity, with MIMs into each section, which takes the common-mode step from 178 mV to 6.6 to 16.9 mV (block testbench of the design work, not kept).
     - ``function`` bench: power-up, code 7, tone, code 0 and back, with the settling time printed.
   * - Noise figure at 85 C with the attenuator's loss at its full value.
     - minor
     - Input stage with eleven instances, a 3 ohm emitter resistor and a 445 ohm feedback resistor.
     - Rows noise_figure and noise_figure_stretch.
   * - Collector junction at slow_cold forward-biased by 0.57 V with Nx = 1.
     - minor
     - Nx = 4 for every stage instance.
     - Rows p1db and vce at slow_cold.
   * - Signal swing at the output compression point adds 0.2 V or more to a static Vce of 1.40 V at fast_hot, so the output HBTs pass 1.5 V although the no-signal check reads 1.40 V.
     - serious
     - The output rail was lowered so that the static Vce is about 1.2 V at 2.7 V, and peak Vce under signal is checked.
     - Project row vce_signal (``p1db`` bench, peak Vce of every HBT at the 1 dB compression point, codes 7 and 0, every corner).
   * - A code change moves the ladder nodes in common mode, the input stage's base follows through its coupling block, and a stage can be cut off with its collector at the rail, far over 1.5 V. The ``dc`` and ``function`` figures would not show it.
     - serious
     - Gate charge cancelled as above. Holds at every section end, so the ladder never floats while the supply ramps (see the note on the floating ladder). The input stage's bias recovers within about 100 ns.
     - Project row vce_switching (``function`` bench, peak Vce of every HBT through the supply ramp and both code changes, every corner).
