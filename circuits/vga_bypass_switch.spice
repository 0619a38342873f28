.subckt vga_bypass_switch d g s vss
* 50 fingers of 20 um, each with its share of the kit's diffusion for ng = 50
xm1 d g s vss sg13_hv_nmos w=20u l=0.45u ng=1 m=50 as=3.92p ad=3.8p ps=21.19u pd=20.38u
.ends vga_bypass_switch
