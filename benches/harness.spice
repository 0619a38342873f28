* SUPPLY AND REFERENCE
* The sources stand at their DC value in .ac, .noise and .sp. A transient ramps them from zero, or holds
* them from the start where powered=1.
vground vss 0 0
vsupply vdd 0 dc {vdd} pwl(0 {powered*vdd} {ramp} {vdd})
iref vdd iref dc 1m pwl(0 {powered*1m} {ramp} 1m)

* DEVICE UNDER TEST
xdut inp inn outp outn code0 code1 code2 iref vdd vss vga
