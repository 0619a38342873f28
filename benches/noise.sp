VGA noise figure at code 0, 1 GHz
.include ../circuits/vga.spice
.include harness.spice
.include codes.spice
.param code=0 ramp=1u powered=0

* SOURCES, 50 OHM A HALF IN ANTIPHASE
vsp sp vss dc 0 ac 1
vsn sn vss dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50

* NOISELESS LOADS BEHIND DC BLOCKS
cblockp outp lp 1u
cblockn outn ln 1u
rloadp lp vss 50 noisy=0
rloadn ln vss 50 noisy=0

.control
set wr_vecnames
noise v(lp,ln) vsp lin 1 1e9 1e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rsp onoise_rsn
.endc
.end
