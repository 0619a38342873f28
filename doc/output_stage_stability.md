# Output stage alone was potentially unstable

With 50-ohm ports on its inputs and outputs (block testbench of the design work, not kept in the repository), the first cut of the output stage had a differential Edwards-Sinsky mu of about 0.04 near 1 GHz. Its input is almost lossless there, so the reverse path through the collector-base capacitance of twenty HBTs closes a loop. A 100 ohm rppd base stopper in each half raised the stage-alone mu to 0.62 to 0.85. With the input stage's 250 ohm collector load in place of the 50-ohm port, both modes reach 1.43 or more, and the whole IP's `stability` bench gives a mu of 1.55 or more at every corner from 10 MHz to 30 GHz (`signoff run`).
