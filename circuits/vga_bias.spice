.subckt vga_bias iref vb1 vb2 vdd vss

* REFERENCE INPUT
xrpin iref vb2 vss rppd w=4u l=1.27u b=0             ; 100 ohm, isolates the pad from the decoupled line
xcvb2 vb2 vss cap_cmim w=60u l=60u                   ; 5.4 pF bias line decoupler

* SUPPLY TRACKING
* About half of the reference comes from the supply through an rppd, so the stage currents rise with the supply
* and fall with the rppd corner. The collector drops then follow both, which holds the HBTs' Vce in a narrower range.
xrtrack vdd vb2 vss rppd w=2u l=11.07u b=0           ; 1.47 kohm, 1 mA at 2.5 V

* OUTPUT STAGE REFERENCE
* About 1.2 mA, 1/7.4 of one output half. Its resistors are the stage's scaled by that ratio.
xqref2a vb2 base2 emit2 vss npn13G2 Nx=3              ; two instances, each near the density of one output instance
xqref2b vb2 base2 emit2 vss npn13G2 Nx=3
xrrep2 vb2 base2 vss rppd w=2u l=88.61u b=0          ; 11.5 kohm, repeats the feed and stopper drop
xremit2a emit2 tap2 vss rppd w=20.2u l=3.6u b=0       ; emitter resistor in the stage's two pieces
xremit2b tap2 vss vss rppd w=20.2u l=8.56u b=0

* INPUT STAGE REFERENCE
* The split resistor passes the input leg's share of the reference, set by the difference of the two legs'
* emitter and base-feed drops, so the share is a ratio of rppd resistors.
xrsplit vb2 vb1 vss rppd w=2u l=2.04u b=0            ; 300 ohm, about 0.68 mA into the input leg
xqref1a vb1 base1 emit1 vss npn13G2 Nx=4              ; two input instances at their own current
xqref1b vb1 base1 emit1 vss npn13G2 Nx=4
xrrep1 vb1 base1 vss rppd w=2u l=63.38u b=0         ; 8.25 kohm, 5.5 times the input base feed
xremit1 emit1 vss vss rppd w=14.54u l=0.76u b=0       ; 16.5 ohm, two of the input stage's 33 ohm emitter resistors
xcvb1 vb1 vss cap_cmim w=60u l=60u

* WIRE LOADS
xwvb2 vb2 vss cparasitic c=20f
xwvb1 vb1 vss cparasitic c=20f

.ends vga_bias
