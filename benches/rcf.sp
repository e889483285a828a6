driver-supply filter: loss from DVDD to the filtered supply VF

* DVDD carries the supply with 1 V of AC on it; VF is loaded by nothing but its own extraction and sits at
* DVDD, so the MOS capacitor is in inversion; DVSS and AVSS at 0
Vd dvdd 0 dc {vdd} ac 1
XF dvdd vf 0 0 rcf_r10x0p35x4p015_m6x6x6x2

.control
ac dec 100 1k 100meg
meas ac vf_10meg_db find vdb(vf) at=10meg
meas ac pole_hz when vdb(vf)=-3.0103
let attenuation_db = -vf_10meg_db
let pole_khz = pole_hz / 1e3
print attenuation_db
print pole_khz
.endc
.end
