6-bit binary mirror array: weight currents against the reference unit

* every drain is held at the unit's source-to-cascode voltage in dac6; the gate line is driven so that
* the reference unit sinks IREF exactly at that drain voltage
.param iref = 10u
.param vd = 0.2
Vdvd dset 0 {vd}
Iref 0 refi {iref}
Vmref refi ref 0
Egate g 0 ref dset 1e4
Vd0 d0 0 {vd}
Vd1 d1 0 {vd}
Vd2 d2 0 {vd}
Vd3 d3 0 {vd}
Vd4 d4 0 {vd}
Vd5 d5 0 {vd}
XA d0 d1 d2 d3 d4 d5 ref g 0 0 mirror_b6_w12_l3_f2
.nodeset v(g)=0.6 v(ref)=0.2

.control
op
let iref = i(Vmref)
let i0 = -i(Vd0)
let i1 = -i(Vd1)
let i2 = -i(Vd2)
let i3 = -i(Vd3)
let i4 = -i(Vd4)
let i5 = -i(Vd5)
let ratio_d0_pct = 100 * abs(i0 / (1 * iref) - 1)
let ratio_d1_pct = 100 * abs(i1 / (2 * iref) - 1)
let ratio_d2_pct = 100 * abs(i2 / (4 * iref) - 1)
let ratio_d3_pct = 100 * abs(i3 / (8 * iref) - 1)
let ratio_d4_pct = 100 * abs(i4 / (16 * iref) - 1)
let ratio_d5_pct = 100 * abs(i5 / (32 * iref) - 1)
let i_d0_ua = 1e6 * i0
let i_d1_ua = 1e6 * i1
let i_d2_ua = 1e6 * i2
let i_d3_ua = 1e6 * i3
let i_d4_ua = 1e6 * i4
let i_d5_ua = 1e6 * i5
let vg = v(g)
let vref_err_mv = 1e3 * (v(ref) - v(dset))
print ratio_d0_pct
print ratio_d1_pct
print ratio_d2_pct
print ratio_d3_pct
print ratio_d4_pct
print ratio_d5_pct
print i_d0_ua
print i_d1_ua
print i_d2_ua
print i_d3_ua
print i_d4_ua
print i_d5_ua
print vg
print vref_err_mv
.endc
.end
