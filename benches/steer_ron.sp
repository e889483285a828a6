Steering pair: on-resistance of M3 at the lowest OUT

* OUT is held at the lowest OUT of dac6 and X sinks one unit current; the gate of M3 sits at the least
* DVDD at every corner, and M4 is off with OUTB at AVDD
.param iunit = 10u
.param out_min = 0.411
.param dvdd_min = 1.62
Vout out 0 {out_min}
Voutb outb 0 {vdd}
Vgp gp 0 {dvdd_min}
Vgn gn 0 0
Ix x 0 {iunit}
XDUT out outb x gp gn 0 steer_w1p2_l0p15_f2

.control
op
let i_m3 = -i(Vout)
let drop_mv = 1e3 * (v(out) - v(x))
let ron_ohm = (v(out) - v(x)) / i_m3
let i_ua = 1e6 * i_m3
print ron_ohm
print drop_mv
print i_ua
.endc
.end
