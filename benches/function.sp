VGA power-up, code 7, tone, code 0 and back to code 7
.include ../circuits/vga.spice
.include harness.spice
.include hbt_nodes.spice
.param ramp=1u powered=0 emf=6.32m

* CODE PINS, 7 AT POWER-UP, 0 AT 1.6 US, 7 AGAIN AT 2.5 US
.param edge=1.6u back=2.5u
vcode0 drive0 vss pwl(0 0 {ramp} {vdd} {edge} {vdd} {edge+1n} 0 {back} 0 {back+1n} {vdd})
vcode1 drive1 vss pwl(0 0 {ramp} {vdd} {edge} {vdd} {edge+1n} 0 {back} 0 {back+1n} {vdd})
vcode2 drive2 vss pwl(0 0 {ramp} {vdd} {edge} {vdd} {edge+1n} 0 {back} 0 {back+1n} {vdd})
rcode0 drive0 code0 100
rcode1 drive1 code1 100
rcode2 drive2 code2 100

* TONE FROM 1.4 US, -40 DBM AVAILABLE A HALF
vsp sp vss dc 0 sin(0 {emf} 1e9 1.4u)
vsn sn vss dc 0 sin(0 {-emf} 1e9 1.4u)
rsp sp inp 50
rsn sn inn 50

* LOADS BEHIND DC BLOCKS
cblockp outp lp 100p
cblockn outn ln 100p
rloadp lp vss 50
rloadn ln vss 50

.save v(sp) v(sn) v(lp) v(ln)

* KLU factors the extracted attenuator's matrix several times faster. The noise bench keeps the
* default solver, because KLU breaks .noise.
.option klu

.control
set wr_vecnames
set wr_singlescale
tran 50p 2.8u
wrdata function.txt all
.endc
.end
