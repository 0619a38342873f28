.include vga_attenuator.spice
.include vga_input_stage.spice
.include vga_output_stage.spice
.include vga_bias.spice

.subckt vga inp inn outp outn code0 code1 code2 iref enable vdd vss

* SIGNAL PATH
xattenuator inp inn atp atn code0 code1 code2 vdd vss vga_attenuator
xinput atp atn s1p s1n vb1 awake boost vdd vss vga_input_stage
xoutput s1p s1n outp outn vb2 awake vdd vss vga_output_stage
xbias iref enable vb1 vb2 awake boost vdd vss vga_bias

* WIRE LOADS BETWEEN BLOCKS
xwatp atp vss cparasitic c=25f   ; 50 um of wide metal to the input stage
xwatn atn vss cparasitic c=25f
xws1p s1p vss cparasitic c=20f   ; interstage run
xws1n s1n vss cparasitic c=20f
xwvb1 vb1 vss cparasitic c=40f   ; bias lines across the core
xwvb2 vb2 vss cparasitic c=40f

.ends vga
