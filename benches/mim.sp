MIM capacitor arrays: plate-to-plate capacitance from the admittance at 1 MHz

* each top plate is driven with 1 V of AC and its bottom plate held at 0 V, so the current into the bottom
* plate's source is the plate-to-plate current alone; the plates' capacitance to the substrate is left out
Vtop1 top1 0 dc 0 ac 1
Vbot1 bot1 0 0
X1 top1 bot1 mim_2x2_w11p03_l11p03
Vtop4 top4 0 dc 0 ac 1
Vbot4 bot4 0 0
X4 top4 bot4 mim_4x4_w11p03_l11p03

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let c_1p_ff = 1e15 * imag(i(Vbot1)) / omega
let c_4p_ff = 1e15 * imag(i(Vbot4)) / omega
print c_1p_ff
print c_4p_ff
.endc
.end
