MIM capacitor arrays: plate-to-plate capacitance from the charge that a current step moves

* 1 uA into each top plate from 10 ns; the bottom plate's source takes the plate-to-plate charge, and
* C = Q / dV between 20 ns and 520 ns; 1 Tohm keeps the top plates' operating point defined
Itop1 0 top1 pulse(0 1u 10n 1n 1n 1 2)
Rtop1 top1 0 1e12
Vbot1 bot1 0 0
X1 top1 bot1 mim_2x2_w11p03_l11p03
Itop4 0 top4 pulse(0 1u 10n 1n 1n 1 2)
Rtop4 top4 0 1e12
Vbot4 bot4 0 0
X4 top4 bot4 mim_4x4_w11p03_l11p03

.control
tran 1n 520n
meas tran q1 integ i(Vbot1) from=20n to=520n
meas tran q4 integ i(Vbot4) from=20n to=520n
meas tran va1 find v(top1) at=20n
meas tran vb1 find v(top1) at=520n
meas tran va4 find v(top4) at=20n
meas tran vb4 find v(top4) at=520n
let c_1p_ff = 1e15 * q1 / (vb1 - va1)
let c_4p_ff = 1e15 * q4 / (vb4 - va4)
print c_1p_ff
print c_4p_ff
.endc
.end
