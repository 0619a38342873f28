.subckt leaf c b e vss
xq1 c b e vss npn13G2 Nx=4 ; shares the collector with xq2
xq2 c b tail vss npn13G2 Nx=4 $ emitter resistor to 0 V
xr tail vss vss rppd w=2u l=2u
.ends

.subckt middle out in vss
xleaf out in emit vss leaf
xq3 in in vss vss npn13G2
+ Nx=1
.ends

.subckt vga outp inp vss
xmid outp inp vss middle
.ends
