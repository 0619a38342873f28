One bypass switch between 50-ohm ends at 1 GHz, on and off
.param gate=1 drain_source=0
.option num_threads=1

* SUPPLY AND GATE FEED
vground vss 0 0
vgate drive vss dc {gate*vdd}
xrgate drive g vss rppd w=0.5u l=38.2u b=0 ; 20k gate feed

* 50 OHM ENDS
vsource src vss dc 0 ac 1
rsource src d 50
rload s vss 50

xswitch d g s vss vga_bypass_switch

* The schematic's source-drain wire load is set from the command line (--at drain_source=...), and is
* left at zero for the extracted netlists, which carry their own.
xwiresd d s cparasitic c={drain_source}

.control
set num_threads=1

* ON
ac lin 1 1e9 1e9
let gain = 2 * v(s) / v(src)
let loss_on_db = -db(gain)
let phase_on_deg = 180 / pi * ph(gain)
print loss_on_db phase_on_deg

* OFF
alterparam gate=0
reset
ac lin 1 1e9 1e9
let gain = 2 * v(s) / v(src)
let loss_off_db = -db(gain)
let phase_off_deg = 180 / pi * ph(gain)
print loss_off_db phase_off_deg
.endc
.end
