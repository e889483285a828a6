dac6 unit output resistance with and without the cascode M2, OUT swept over the output range

* each unit's gate line G comes from its own reference unit at 10 uA, and VCASC from dac6's bias part, so that
* both units stand as they do in their blocks; OUTB is on AVDD, and the switch gate on DVDD
.param iunit = 10u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Ic avdd gc {iunit}
Is avdd gs {iunit}
XREFC gc gc dvdd 0 vcasc gc 0 dac6_unit
XB gc vcasc avdd 0 dac6_bias
XREFS gs gs dvdd 0 gs 0 dac6_unit_simple

* the units under test, switched to OUT, which one source sweeps through an ammeter each
Vout out 0 {vdd}
Vcasc out outc 0
Vsimple out outs 0
XC outc avdd dvdd 0 vcasc gc 0 dac6_unit
XS outs avdd dvdd 0 gs 0 dac6_unit_simple

.control
dc Vout 0.7 1.81 0.005
let gcasc = deriv(i(Vcasc))
let gsimple = deriv(i(Vsimple))
meas dc i_casc_top find i(Vcasc) at=1.8
meas dc i_casc_bottom find i(Vcasc) at=0.8
meas dc i_simple_top find i(Vsimple) at=1.8
meas dc i_simple_bottom find i(Vsimple) at=0.8
meas dc g_casc_1p3 find gcasc at=1.3
meas dc g_simple_1p3 find gsimple at=1.3
meas dc g_simple_1p7 find gsimple at=1.7
meas dc g_simple_0p9 find gsimple at=0.9
meas dc x_simple_1p7 find v(xs.x) at=1.7
meas dc x_simple_1p3 find v(xs.x) at=1.3
meas dc x_simple_0p9 find v(xs.x) at=0.9
let rout_casc_mohm = 1e-6 / (i_casc_top - i_casc_bottom)
let rout_simple_mohm = 1e-6 / (i_simple_top - i_simple_bottom)
let rout_casc_1p3_mohm = 1e-6 / g_casc_1p3
let rout_simple_1p7_mohm = 1e-6 / g_simple_1p7
let rout_simple_1p3_mohm = 1e-6 / g_simple_1p3
let rout_simple_0p9_mohm = 1e-6 / g_simple_0p9
print rout_casc_mohm rout_simple_mohm rout_casc_1p3_mohm rout_simple_1p7_mohm rout_simple_1p3_mohm
print rout_simple_0p9_mohm x_simple_1p7 x_simple_1p3 x_simple_0p9
wrdata unit_iv.txt i(Vcasc) i(Vsimple)
.endc
.end
