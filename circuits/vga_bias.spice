.subckt vga_bias iref vb1 vb2 vdd vss

* REFERENCE INPUT
xrpin iref vb2 vss rppd w=4u l=1.27u b=0             ; 100 ohm, isolates the pad from the decoupled line
xcvb2 vb2 vss cap_cmim w=60u l=60u                   ; 5.4 pF bias line decoupler

* OUTPUT STAGE REFERENCE
* About 0.61 mA, 1/14.85 of one output half. Its resistors are the stage's scaled by that ratio.
xqref2 vb2 base2 emit2 vss npn13G2 Nx=3               ; near the density of one output instance
xrrep2 vb2 base2 vss rppd w=2u l=182.5u b=0          ; 23.8 kohm, repeats the feed and stopper drop
xremit2a emit2 tap2 vss rppd w=10.1u l=3.6u b=0       ; emitter resistor in the stage's two pieces
xremit2b tap2 vss vss rppd w=10.1u l=8.56u b=0

* INPUT STAGE REFERENCE
* The split resistor passes the input leg's share of the reference, set by the difference of the two legs'
* emitter and base-feed drops, so the share is a ratio of rppd resistors.
xrsplit vb2 vb1 vss rppd w=2u l=4.35u b=0            ; 600 ohm, about 0.34 mA into the input leg
xqref1 vb1 base1 emit1 vss npn13G2 Nx=4               ; one input instance at its own current
xrrep1 vb1 base1 vss rppd w=2u l=127.14u b=0         ; 16.5 kohm, eleven times the input base feed
xremit1 emit1 vss vss rppd w=7.27u l=0.76u b=0        ; 33 ohm, one eleventh of the input emitter width
xcvb1 vb1 vss cap_cmim w=60u l=60u

* WIRE LOADS
xwvb2 vb2 vss cparasitic c=20f
xwvb1 vb1 vss cparasitic c=20f

.ends vga_bias
