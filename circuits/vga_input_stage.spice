.subckt vga_input_stage atp atn s1p s1n vb1 vdd vss

* POSITIVE HALF
xcinp1 atp base_p cap_cmim w=66.7u l=66.7u ; 20 pF block in three
xcinp2 atp base_p cap_cmim w=66.7u l=66.7u
xcinp3 atp base_p cap_cmim w=66.7u l=66.7u
xrbp vb1 base_p vss rppd w=2u l=11.41u b=0 ; 1.5 kohm, short enough to settle the base in about 120 ns

xqp1 s1p base_p emit_p vss npn13G2 Nx=4 ; eleven instances for low base resistance
xqp2 s1p base_p emit_p vss npn13G2 Nx=4
xqp3 s1p base_p emit_p vss npn13G2 Nx=4
xqp4 s1p base_p emit_p vss npn13G2 Nx=4
xqp5 s1p base_p emit_p vss npn13G2 Nx=4
xqp6 s1p base_p emit_p vss npn13G2 Nx=4
xqp7 s1p base_p emit_p vss npn13G2 Nx=4
xqp8 s1p base_p emit_p vss npn13G2 Nx=4
xqp9 s1p base_p emit_p vss npn13G2 Nx=4
xqp10 s1p base_p emit_p vss npn13G2 Nx=4
xqp11 s1p base_p emit_p vss npn13G2 Nx=4
xrep emit_p vss vss rppd w=80u l=0.76u b=0 ; 3 ohm, low for noise
xrlp rail s1p vss rppd w=4u l=1.76u b=0 ; 125 ohm, set by fast-corner Vce

* Keep the feedback block small. It is multiplied by the common-mode gain of about 40 at low
* frequency, where the shared rail resistor adds to the load, and this sets the bias settling.
xrfp s1p fb_p vss rppd w=1.35u l=2.16u b=0 ; 445 ohm, sets 50 ohm with the block's reactance
xcfp fb_p base_p cap_cmim w=25.8u l=25.8u ; 1 pF DC block
xccp s1p vss cap_cmim w=14.1u l=14.1u ; 0.3 pF, balances input resistance over the corners

xwcp s1p vss cparasitic c=40f
xwbp base_p vss cparasitic c=30f
xwep emit_p vss cparasitic c=20f

* NEGATIVE HALF
xcinn1 atn base_n cap_cmim w=66.7u l=66.7u ; 20 pF block in three
xcinn2 atn base_n cap_cmim w=66.7u l=66.7u
xcinn3 atn base_n cap_cmim w=66.7u l=66.7u
xrbn vb1 base_n vss rppd w=2u l=11.41u b=0 ; 1.5 kohm, short enough to settle the base in about 120 ns

xqn1 s1n base_n emit_n vss npn13G2 Nx=4 ; eleven instances for low base resistance
xqn2 s1n base_n emit_n vss npn13G2 Nx=4
xqn3 s1n base_n emit_n vss npn13G2 Nx=4
xqn4 s1n base_n emit_n vss npn13G2 Nx=4
xqn5 s1n base_n emit_n vss npn13G2 Nx=4
xqn6 s1n base_n emit_n vss npn13G2 Nx=4
xqn7 s1n base_n emit_n vss npn13G2 Nx=4
xqn8 s1n base_n emit_n vss npn13G2 Nx=4
xqn9 s1n base_n emit_n vss npn13G2 Nx=4
xqn10 s1n base_n emit_n vss npn13G2 Nx=4
xqn11 s1n base_n emit_n vss npn13G2 Nx=4
xren emit_n vss vss rppd w=80u l=0.76u b=0 ; 3 ohm, low for noise
xrln rail s1n vss rppd w=4u l=1.76u b=0 ; 125 ohm, set by fast-corner Vce

xrfn s1n fb_n vss rppd w=1.35u l=2.16u b=0 ; 445 ohm, sets 50 ohm with the block's reactance
xcfn fb_n base_n cap_cmim w=25.8u l=25.8u ; 1 pF DC block
xccn s1n vss cap_cmim w=14.1u l=14.1u ; 0.3 pF, balances input resistance over the corners

xwcn s1n vss cparasitic c=40f
xwbn base_n vss cparasitic c=30f
xwen emit_n vss cparasitic c=20f

* COLLECTOR RAIL
xrr vdd rail vss rppd w=20u l=8.92u b=0 ; 118 ohm, takes the rest of the headroom
xcr1 rail vss cap_cmim w=75u l=75u ; largest device, two for 17 pF
xcr2 rail vss cap_cmim w=75u l=75u

.ends vga_input_stage
