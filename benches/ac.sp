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

* KLU factors the matrix several times faster, most of all in the mismatch runs' operating points.
.option klu

.control
set wr_vecnames

* The code pins are stepped with alter, not alterparam and reset, so the netlist is parsed once.
let supply = @vsupply[dc]
set high = "$&supply"
set code = 0
foreach level2 0 $high
  alter vcode2 dc = $level2
  foreach level1 0 $high
    alter vcode1 dc = $level1
    foreach level0 0 $high
      alter vcode0 dc = $level0
      ac lin 1 1e9 1e9
      wrdata ac{$code}.txt v(sp) v(sn) v(inp) v(inn) v(lp) v(ln)
      let next = $code + 1
      set code = "$&next"
    end
  end
end
.endc
.end
