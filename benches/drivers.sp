dac6 switch drivers: delay of SW_k and SWB_k from a D_k edge, and their spread over the six bits

* every output carries the switch gates and gate-line wire of dac6_array as the driver sizing found them at tt;
* SWB_k's own true inverter is in the cell, so its capacitor holds the array's share alone (wakrim.sizing.drivers)
* VF stands for the filtered supply at the corner's vdd; every D_k steps at once, up at 1 ns and down at 5 ns
Vdvdd dvdd 0 {vdd}
Vvf vf 0 {vdd}
.csparam half = {vdd / 2}
Vd d 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
Vd0 d0 d 0
Vd1 d1 d 0
Vd2 d2 d 0
Vd3 d3 d 0
Vd4 d4 d 0
Vd5 d5 d 0
Csw0 sw0 0 6.01f
Cswb0 swb0 0 5.99f
Csw1 sw1 0 13.60f
Cswb1 swb1 0 10.68f
Csw2 sw2 0 28.72f
Cswb2 swb2 0 28.23f
Csw3 sw3 0 36.25f
Cswb3 swb3 0 40.45f
Csw4 sw4 0 50.18f
Cswb4 swb4 0 57.61f
Csw5 sw5 0 78.09f
Cswb5 swb5 0 86.09f
XDUT d0 d1 d2 d3 d4 d5 sw0 sw1 sw2 sw3 sw4 sw5 swb0 swb1 swb2 swb3 swb4 swb5 vf dvdd 0 0 dac6_drivers

.control
tran 2p 10n
meas tran t_sw0_rise trig v(d0) val=$&half rise=1 targ v(sw0) val=$&half rise=1
meas tran t_swb0_rise trig v(d0) val=$&half rise=1 targ v(swb0) val=$&half fall=1
meas tran t_sw0_fall trig v(d0) val=$&half fall=1 targ v(sw0) val=$&half fall=1
meas tran t_swb0_fall trig v(d0) val=$&half fall=1 targ v(swb0) val=$&half rise=1
meas tran t_sw1_rise trig v(d1) val=$&half rise=1 targ v(sw1) val=$&half rise=1
meas tran t_swb1_rise trig v(d1) val=$&half rise=1 targ v(swb1) val=$&half fall=1
meas tran t_sw1_fall trig v(d1) val=$&half fall=1 targ v(sw1) val=$&half fall=1
meas tran t_swb1_fall trig v(d1) val=$&half fall=1 targ v(swb1) val=$&half rise=1
meas tran t_sw2_rise trig v(d2) val=$&half rise=1 targ v(sw2) val=$&half rise=1
meas tran t_swb2_rise trig v(d2) val=$&half rise=1 targ v(swb2) val=$&half fall=1
meas tran t_sw2_fall trig v(d2) val=$&half fall=1 targ v(sw2) val=$&half fall=1
meas tran t_swb2_fall trig v(d2) val=$&half fall=1 targ v(swb2) val=$&half rise=1
meas tran t_sw3_rise trig v(d3) val=$&half rise=1 targ v(sw3) val=$&half rise=1
meas tran t_swb3_rise trig v(d3) val=$&half rise=1 targ v(swb3) val=$&half fall=1
meas tran t_sw3_fall trig v(d3) val=$&half fall=1 targ v(sw3) val=$&half fall=1
meas tran t_swb3_fall trig v(d3) val=$&half fall=1 targ v(swb3) val=$&half rise=1
meas tran t_sw4_rise trig v(d4) val=$&half rise=1 targ v(sw4) val=$&half rise=1
meas tran t_swb4_rise trig v(d4) val=$&half rise=1 targ v(swb4) val=$&half fall=1
meas tran t_sw4_fall trig v(d4) val=$&half fall=1 targ v(sw4) val=$&half fall=1
meas tran t_swb4_fall trig v(d4) val=$&half fall=1 targ v(swb4) val=$&half rise=1
meas tran t_sw5_rise trig v(d5) val=$&half rise=1 targ v(sw5) val=$&half rise=1
meas tran t_swb5_rise trig v(d5) val=$&half rise=1 targ v(swb5) val=$&half fall=1
meas tran t_sw5_fall trig v(d5) val=$&half fall=1 targ v(sw5) val=$&half fall=1
meas tran t_swb5_fall trig v(d5) val=$&half fall=1 targ v(swb5) val=$&half rise=1

let sw_rise = vector(6)
let sw_rise[0] = 1e12 * t_sw0_rise
let sw_rise[1] = 1e12 * t_sw1_rise
let sw_rise[2] = 1e12 * t_sw2_rise
let sw_rise[3] = 1e12 * t_sw3_rise
let sw_rise[4] = 1e12 * t_sw4_rise
let sw_rise[5] = 1e12 * t_sw5_rise
let sw_spread_rise_ps = vecmax(sw_rise) - vecmin(sw_rise)
let swb_rise = vector(6)
let swb_rise[0] = 1e12 * t_swb0_rise
let swb_rise[1] = 1e12 * t_swb1_rise
let swb_rise[2] = 1e12 * t_swb2_rise
let swb_rise[3] = 1e12 * t_swb3_rise
let swb_rise[4] = 1e12 * t_swb4_rise
let swb_rise[5] = 1e12 * t_swb5_rise
let swb_spread_rise_ps = vecmax(swb_rise) - vecmin(swb_rise)
let skew_rise_ps = max(sw_spread_rise_ps, swb_spread_rise_ps)
let sw_fall = vector(6)
let sw_fall[0] = 1e12 * t_sw0_fall
let sw_fall[1] = 1e12 * t_sw1_fall
let sw_fall[2] = 1e12 * t_sw2_fall
let sw_fall[3] = 1e12 * t_sw3_fall
let sw_fall[4] = 1e12 * t_sw4_fall
let sw_fall[5] = 1e12 * t_sw5_fall
let sw_spread_fall_ps = vecmax(sw_fall) - vecmin(sw_fall)
let swb_fall = vector(6)
let swb_fall[0] = 1e12 * t_swb0_fall
let swb_fall[1] = 1e12 * t_swb1_fall
let swb_fall[2] = 1e12 * t_swb2_fall
let swb_fall[3] = 1e12 * t_swb3_fall
let swb_fall[4] = 1e12 * t_swb4_fall
let swb_fall[5] = 1e12 * t_swb5_fall
let swb_spread_fall_ps = vecmax(swb_fall) - vecmin(swb_fall)
let skew_fall_ps = max(sw_spread_fall_ps, swb_spread_fall_ps)

print sw_rise sw_spread_rise_ps
print swb_rise swb_spread_rise_ps
print sw_fall sw_spread_fall_ps
print swb_fall swb_spread_fall_ps
print skew_rise_ps
print skew_fall_ps
.endc
.end
