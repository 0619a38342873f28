Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added the two cases before the last, and runs of the landed sequencer through short pulses the last. The table keeps each case with its severity, what was done and the test or run of this project that covers it. Figures in the last column name the run that made them. All of them are schematic figures.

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

Second round
------------

The landed schematic was run at its corners and at crossings of the specification's ranges, and the plan's section on layout and extraction was read against the kit and the tools. The cases below came out of that round. Figures name their runs; those marked schematic come from ``signoff sim`` on the schematic of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Each switch was one instance with ng up to 1400, whose per-instance bulk resistance of about 1 kohm hid its junction capacitance. Written as ``m`` copies of one finger, the landed attenuator lost 4.1 to 4.7 dB at code 0 and its steps were off by 0.6 to 1.5 dB.
     - serious
     - Every switch is ``m`` copies of its drawn 20 um finger with ``pre_layout=0``. Switch widths and ladder refitted at five corners against the input stage's impedance, and again with the extracted node capacitances (bypass switches of 540 to 580 um). One drawn switch compared in three descriptions (see the note on the switch description).
     - ``make compare-switch``; rows gain, step_error and noise_figure on the extracted attenuator.
   * - Magic's netlist of the landed attenuator with 2 um fingers had 8,728 devices and took 7 minutes for one .ac point.
     - serious
     - 20 um fingers, which give 257 extracted devices. ``make layout`` merges the identical fingers of each switch into ``m`` copies of one finger, and the transient benches use KLU. One ``p1db`` run went from 13 to about 3 minutes.
     - Timed runs on the extracted cells; ``make check`` took 26 minutes on 8 cores.
   * - Vce under signal was 1.493 V at fast_hot and 1.574 V at the crossing of fast passives against slow transistors at 2.7 V and 85 C.
     - serious
     - About half of the mirror's reference is fed from the supply through an rppd, so the collector drops follow the supply and the rppd corner (see the note on headroom). Peak Vce at compression is now 1.359 V at the locked corners and 1.395 V at the worst crossing, with the core extracted (``make check`` of 2026-12-20).
     - Project rows vce_signal and vce_switching at 1.45 V; ``signoff/vga_crossed.toml`` with both Vce rows at 1.45 V at twelve crossings.
   * - The IP's input reflection was -9.2 dB at fast_cold and -11.2 dB at typical.
     - moderate
     - 34 pF input blocks, a 2 pF feedback block in the input stage, and the reflection of every code in the attenuator's first refit, which reached -10.6 dB on the schematic. Extracted, the drawn wiring and the wider switches that the noise figure needed leave -6.6 dB at slow_hot. The aim is missed and listed as open.
     - ``ac`` bench (s11_db) at every corner; the note on the input reflection; ``signoff/pending``.
   * - The compression bench measures 4 to 10 ns after the tone starts, before the coupling capacitors settle, which gives a P1dB 0.2 to 0.4 dB low.
     - minor
     - None: the short run is conservative.
     - ``p1db`` bench.
   * - Timing only the function bench hid the cost of the ``ac`` bench, which runs 155 times in a whole ``signoff run``.
     - serious
     - One ``ac`` run of the whole IP was timed with the attenuator extracted (5.6 s against 2.6 s for the schematic), then the ``dc`` and ``p1db`` runs, whose matrix factoring was the cost.
     - Timed runs; CI time.
   * - A merged netlist is one more description of the switch, and one instance with a large ng would bring back the 1 kohm bulk resistance.
     - serious
     - ``layout/merge_fingers.py`` merges identical fingers into ``m`` copies of one finger and refuses a finger without areas. It agreed with Magic's netlist to every printed digit. Since 17d6247 it joins the end fingers to the inner ones with their mean areas, one instance a switch, and agrees within 0.00004 dB and 0.0001 degrees (``make compare-switch``, 2026-12-20, ended 20:32 UTC). Every row simulates the merged netlist of the attenuator through signoff's ``extracted`` key, which checks it against the schematic and Magic's capacitance.
     - ``tests/test_merge_fingers.py``; ``make compare-switch``.
   * - The drawn source-drain coupling (0.16 to 1.1 pF) is shorted in the on state and moves codes 4 to 7 in the off state.
     - serious
     - Strips strapped on Metal1 only (64 fF per 1000 um of switch), that coupling carried in the attenuator's fit, and the off state compared.
     - ``make compare-switch`` in both states; row step_error on the extracted attenuator.
   * - A shared emitter rail along the input stage's 295 um row would add 0.4 to 1.7 ohm to its 3.35 ohm degeneration.
     - moderate
     - Each input-stage HBT has its own 33 ohm emitter resistor.
     - Rows gain, noise_figure and power with the extracted input stage.
   * - A 3 dB arm drawn 10% narrow moves the steps by only 0.10 dB, so the planned layout fault would not be caught.
     - moderate
     - LVS compares rppd widths and lengths, so a narrowed arm is not an LVS-invisible fault. The layout fault draws the 12 dB series arm as two rppd of half length in series, which LVS merges back while the extraction keeps the extra heads (about 15 ohm). It is aimed at the attenuator's own row.
     - The ``[[fault]]`` entry of ``signoff/vga_attenuator.toml``.

Third round
-----------

The signed IP was run as its receiver will use it: with the reference absent and late, under overdrive, at the receiver's own IFs, with wire resistance, and with the whole of CI timed. The plan's sections on the IF band, the conditions that the receiver makes, the modes, the drawn blocks and the run time were then read by hand. The figures of the first column are the review's own runs. Where a case is marked as later work, the plan's fix is not built yet and no row of this project covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With no reference the mirror's supply-fed share alone biases the stages at about 60%, and at fast_cold the HBTs sit at 1.67 V. No bench removes the reference.
     - serious
     - The reference is specified as 1 mA within 10%. A reference detector with hysteresis holds the IP in power-down on a low reference. Built as a PMOS pair that compares the drop of a 200 ohm sense resistor with a supply-fed threshold, both from ``vb2``; it wakes the IP at 0.57 to 0.78 mA and puts it back to sleep at 0.35 to 0.57 mA over the five corners (the clean-clone `.ci/run` of 5217efe (2026-12-20, started 17:58 UTC)).
     - Row vce_reference (``modes`` bench: reference absent, ramped in late to 1.1 mA, at 0.9 mA and ramped out), 1.296 V at worst (fast_cold); the rows of the ``ac``, ``noise``, ``p1db`` and ``dc`` benches at 0.9 and 1.1 mA in ``signoff/vga_reference.toml``; the planted fault ``threshold_return``; the note "Reference detector".
   * - A -10 dBm burst at code 0 takes an input-stage HBT to 1.563 V at 1 GHz and 1.577 V at 250 MHz at fast_cold. The compression row only looks at the 1 dB point.
     - serious
     - The largest input is -10 dBm a half at every code and frequency of the band, with every HBT at 1.5 V or less up to it. Both rails now sit lower at the fast corners, by 0.15 V for the input stage and 0.1 V for the output stage, which became the limit at 250 MHz once the input stage was fixed.
     - Row vce_overdrive (``overdrive`` bench: codes 0 and 7, 250 MHz and 1 GHz, onset on a zero crossing), 1.432 V at worst (fast_cold); ``make overdrive-grid`` for every code and band frequency with the gain's recovery; the note "Headroom under overdrive".
   * - At slow_cold the input stage's collector still falls with a time constant of about 280 ns a microsecond after the ramp, so the ``function`` bench read its code-7 gain on a drifting bias (0.832 dB against 0.948 dB settled). The note on the input stage's settling quoted a testbench that was not kept.
     - moderate
     - The ``function`` bench powers up in a run of its own, prints the bias settling time, and reads both gains in a second run from the settled operating point; its post script fails if the bias has not settled or the second run starts away from it. In ``make check`` of 2026-12-20 (started 10:06 UTC) the bias settles 678 to 1203 ns after the ramp and the code-7 gain at slow_cold is 0.876 dB. The remaining 0.1 dB against the ``ac`` bench is the 50 ps time step. The settling note now quotes that run.
     - ``function`` bench (``bias_settling_ns``); rows function and vce_switching; the notes "Function bench on a settled bias" and "Input stage settled in microseconds".
   * - With ``parasitics = "rc"`` on both drawn cells the noise figure at slow_hot is 5.596 dB against 5.453 dB, and a step at fast_cold moves by 0.16 dB. The signed netlist has no wire resistance.
     - moderate
     - Capacitance-only sign-off kept, with an RC cross-check as a make target whose figures stand in the datasheet beside the signed ones. In the run of 2026-12-20 (started 09:58 UTC) the noise figure at slow_hot is 5.595 dB, the step error 0.203 dB at 3 sigma at fast_cold, the gain 19.04 dB at slow_hot and the imbalance 0.133 dB at fast_cold. Every row keeps its margin, so none is listed as open.
     - ``make rc-check`` (``signoff/rc/vga_rc.toml``); the datasheet's section on wire resistance.
   * - At 163 MHz the gain at slow_hot is 16.00 dB, the step errors 0.56 to 0.93 dB and the input reflection -2.9 to -4.3 dB; at 2 GHz the gain is 14.77 dB and the step errors 0.74 to 1.33 dB. Every row is taken at 1 GHz only.
     - serious
     - The rows are carried across 163 MHz to 2 GHz and the ladder and the coupling blocks are fitted over the band.
     - Later work: band rows on the ``ac`` and ``noise`` runs.
   * - A clean-clone ``.ci/run`` was timed at about 215 core-minutes, near two hours on a 2-core machine.
     - serious
     - ``make check`` is measured as the CPU time of its child processes and held to 100 core-minutes by counts. Measured here, the landed design took 94.8 core-minutes (started 09:38 UTC, with other simulations beside it). The ``ac`` codes are stepped with ``alter``, the ``p1db`` and model sweeps run the levels around their compression at 20 ps, the ``dc`` steps grow once settled and the ``function`` bench's power-up has large steps. A clean clone of 103ba76 then took 46.2 core-minutes (started 10:06 UTC) with every row met.
     - ``/usr/bin/time`` in ``.ci/run``; ``benches/cost.py`` after every ``make check``; the README's table; the note "Run time".
   * - Power-down by cutting the bias alone puts the supply across every HBT, and the code pins' 50 kohm pull-downs draw 60 uA each at 2.7 V.
     - serious
     - PMOS headers in the collector rails, opened in power-down with the rails then held at vss, closed only after the bias is up; pull-downs of 1.6 Mohm rhigh on ``enable`` and the code pins. Built with the output stage's header opening first, because the input stage's falling collectors otherwise cut the output HBTs off through the interstage blocks while their rail is still charged.
     - Rows powerdown_current, 6.251 uA at worst (fast_hot), and vce_powerdown, 1.248 V at worst (fast_hot) (``modes`` bench); the note "Power-down and wake-up".
   * - A supply-fed share that follows the reference leaves no bias and the collectors at the supply when the reference is absent, and half the reference gives 1.57 to 1.95 V at fast_cold.
     - serious
     - Supply-fed share kept, with a PMOS switch that cuts it in power-down; the reference detector of the first case drives the power-down state.
     - As the first case.
   * - The band's larger coupling and feedback blocks raise the input stage's base settling to about 1.2 us at slow_cold, against a wake-up budget of 1 us.
     - serious
     - The settling time constant is a constraint of the band's fit; a speed-up of the base feeds after wake-up is allowed. Built for the landed blocks: switches across the input stage's base feeds while the bias comes up, and a weak rail hold so that the saturated HBTs draw no base current meanwhile. The band's larger blocks are later work.
     - Row wake_up (``wake`` bench, 250 MHz), 512 ns at worst (slow_hot).
   * - The new rows as first planned would take about 60 core-minutes for the loop's residual at every corner and about 350 for the overdrive grid.
     - serious
     - A cost table per bench, new figures on runs that exist, samples at typical only except the locked step error, and long grids as make targets.
     - The README's table, which each new bench joins with its runs and cost.
   * - The offset loop's transconductor, cut off while the outputs sit at the supply, holds a second stable state with no gain, and its noise injected at the base limits its gm.
     - serious
     - The pair's currents mirrored into a difference with no common-mode current, injection behind the base feed at a node held by a MIM, inputs working up to the supply or clamped, and a start-up row with the loop on.
     - Later work: the loop's rows.
   * - A 200 ns low pulse on ``enable``, a 110 ns high pulse or a 200 ns reference dropout leaves the sequencer's delays charged, and an input-stage HBT passes 1.5 V.
     - serious
     - None yet. The datasheet asks for 2 us in each state.
     - No bench.
