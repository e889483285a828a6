dac6 unit cell: output compliance and unit current

* the reference is sixteen unit cells in parallel, each diode-connected through its own cascode and
* switch, so that it adds a quarter of one unit's mismatch to the unit under test
.param iunit = 10u
.param out_min = 0.411
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd g {16 * iunit}
XR1 g avdd dvdd 0 vcasc g 0 dac6_unit
XR2 g avdd dvdd 0 vcasc g 0 dac6_unit
XR3 g avdd dvdd 0 vcasc g 0 dac6_unit
XR4 g avdd dvdd 0 vcasc g 0 dac6_unit
XR5 g avdd dvdd 0 vcasc g 0 dac6_unit
XR6 g avdd dvdd 0 vcasc g 0 dac6_unit
XR7 g avdd dvdd 0 vcasc g 0 dac6_unit
XR8 g avdd dvdd 0 vcasc g 0 dac6_unit
XR9 g avdd dvdd 0 vcasc g 0 dac6_unit
XR10 g avdd dvdd 0 vcasc g 0 dac6_unit
XR11 g avdd dvdd 0 vcasc g 0 dac6_unit
XR12 g avdd dvdd 0 vcasc g 0 dac6_unit
XR13 g avdd dvdd 0 vcasc g 0 dac6_unit
XR14 g avdd dvdd 0 vcasc g 0 dac6_unit
XR15 g avdd dvdd 0 vcasc g 0 dac6_unit
XR16 g avdd dvdd 0 vcasc g 0 dac6_unit

* cascode bias replica branch
Ib avdd vcasc {iunit}
XMB vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7

* unit under test, switched to OUT; OUT swept from the lowest OUT to AVDD
Vsweep sweep 0 0
Eout force 0 vol = 'out_min + v(sweep) * (vdd - out_min)'
Vmeas force out 0
XDUT out avdd dvdd 0 vcasc g 0 dac6_unit

.control
dc Vsweep 0 1 0.005
meas dc i_mid find i(Vmeas) when v(out) = 0.9
meas dc i_max max i(Vmeas)
meas dc i_min min i(Vmeas)
let dev_pct = 100 * max(abs(i_max - i_mid), abs(i_mid - i_min)) / abs(i_mid)
let i_ua = 1e6 * i_mid
print dev_pct
print i_ua
.endc
.end
