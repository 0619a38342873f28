* CODE PINS
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vcode0 drive0 vss dc {vdd*bit0} pwl(0 {powered*vdd*bit0} {ramp} {vdd*bit0})
vcode1 drive1 vss dc {vdd*bit1} pwl(0 {powered*vdd*bit1} {ramp} {vdd*bit1})
vcode2 drive2 vss dc {vdd*bit2} pwl(0 {powered*vdd*bit2} {ramp} {vdd*bit2})
rcode0 drive0 code0 100 noisy=0
rcode1 drive1 code1 100 noisy=0
rcode2 drive2 code2 100 noisy=0
