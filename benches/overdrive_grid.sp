VGA overdrive at every code and band frequency, with the recovery of the gain after the burst
.include ../circuits/vga.spice
.include harness.spice
.include codes.spice
.include hbt_nodes.spice
.param code=0 ramp=1n powered=1 frequency=1e9 onset=30n stop=60n

* SMALL TONE, -40 DBM A HALF, FOR THE GAIN BEFORE AND AFTER THE BURST
vtp tp vss dc 0 sin(0 6.32m {frequency})
vtn tn vss dc 0 sin(0 -6.32m {frequency})

* BURST, -10 DBM A HALF FROM A ZERO CROSSING AT ONSET, CANCELLED FROM STOP BY ITS OWN NEGATIVE
vbp bp tp dc 0 sin(0 0.2 {frequency} {onset})
vbn bn tn dc 0 sin(0 -0.2 {frequency} {onset})
vcp sp bp dc 0 sin(0 -0.2 {frequency} {stop})
vcn sn bn dc 0 sin(0 0.2 {frequency} {stop})
rsp sp inp 50
rsn sn inn 50

* LOADS BEHIND DC BLOCKS
cblockp outp lp 100p
cblockn outn ln 100p
rloadp lp vss 50
rloadn ln vss 50

.save v(tp) v(tn) v(lp) v(ln)

* KLU factors the extracted attenuator's matrix several times faster.
.option klu

* The burst lasts a whole number of periods, about 30 ns, so that the cancelling source starts on a zero crossing.
* Steps are a twentieth of the period while a tone is on.
.control
set wr_vecnames
set wr_singlescale
foreach frequency 163e6 250e6 1e9 2e9
  alterparam frequency=$frequency
  let periods = ceil(30e-9 * $frequency)
  let stop = 30e-9 + periods / $frequency
  alterparam stop=$&stop
  foreach code 0 1 2 3 4 5 6 7
    alterparam code=$code
    reset
    let step = 0.05 / $frequency
    tran $&step 560n 0 $&step
    wrdata grid{$code}-{$frequency}.txt all
  end
end
.endc
.end
