# Output stage alone was potentially unstable

With 50-ohm ports on its inputs and outputs (block testbench of the design work, not kept in the repository), the first cut of the output stage had a differential Edwards-Sinsky mu of about 0.04 near 1 GHz. Its input is almost lossless there, so the reverse path through the collector-base capacitance of twenty HBTs closes a loop. A 100 ohm rppd base stopper in each half raised the stage-alone mu to 0.62 to 0.85. With the input stage's 250 ohm collector load in place of the 50-ohm port, both modes reach 1.43 or more, and the whole IP's `stability` bench gave a mu of 1.55 or more at every corner from 10 MHz to 30 GHz (`signoff run` of 2026-12-19).

The stoppers were later reduced to 50 ohm, because they added about an eighth of the excess noise at slow_hot (see the note on the noise figure with the core extracted). The whole IP's mu is then 1.53 or more at every corner, with the attenuator and the input stage extracted (`make check` of 2026-12-20). The stage-alone mu was not measured again.
