charge pump loop filter R1: resistance from A to B

* A at AVDD and B at AVSS; the bulk is on AVSS
Va a 0 {vdd}
Vb b 0 0
XR a b 0 res_w1p41_l20p505_s10_d1

.control
op
let r_ohm = (v(a) - v(b)) / i(Vb)
print r_ohm
.endc
.end
