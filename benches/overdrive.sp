VGA overdrive, a -10 dBm burst at codes 0 and 7, 250 MHz and 1 GHz
.include ../circuits/vga.spice
.include harness.spice
.include codes.spice
.include hbt_nodes.spice
.param code=0 ramp=1n powered=1 frequency=1e9

* BURST, -10 DBM AVAILABLE A HALF FROM A ZERO CROSSING AT 5 NS
vsp sp vss dc 0 sin(0 0.2 {frequency} 5n)
vsn sn vss dc 0 sin(0 -0.2 {frequency} 5n)
rsp sp inp 50
rsn sn inn 50

* LOADS BEHIND DC BLOCKS
cblockp outp lp 100p
cblockn outn ln 100p
rloadp lp vss 50
rloadn ln vss 50

.save v(sp) v(sn)

* KLU factors the extracted attenuator's matrix several times faster.
.option klu

* The collectors peak in the first cycles of the burst, before the rails have taken up the larger mean current,
* so 10 ns of burst holds the peak. Steps are a twentieth of the period.
.control
set wr_vecnames
set wr_singlescale
foreach code 0 7
  alterparam code=$code
  foreach frequency 250e6 1e9
    alterparam frequency=$frequency
    reset
    let step = 0.05 / $frequency
    tran $&step 15n 0 $&step
    wrdata overdrive{$code}-{$frequency}.txt all
  end
end
.endc
.end
