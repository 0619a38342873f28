VGA gain, steps and imbalance at 1 GHz
.include ../circuits/vga.spice
.include harness.spice
.include codes.spice
.param code=0 ramp=1u powered=0

* SOURCES, 50 OHM A HALF IN ANTIPHASE
vsp sp vss dc 0 ac 1
vsn sn vss dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50

* LOADS BEHIND DC BLOCKS
cblockp outp lp 1u
cblockn outn ln 1u
rloadp lp vss 50
rloadn ln vss 50

.control
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  ac lin 1 1e9 1e9
  wrdata ac{$k}.txt v(sp) v(sn) v(inp) v(inn) v(lp) v(ln)
end
.endc
.end
