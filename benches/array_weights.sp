dac6 unit array: weight of each bit against the mean unit, every bit on OUT

* the reference unit takes 10 uA at G as the diode of the mirror; VCASC comes from the replica diode of the
* sizing; OUT and OUTB are held at 0.9 V; code 111111 comes first, then bit k alone is steered to OUTB, so
* that the weight of bit k is the fall of I(OUT) from code 111111
* each code is an operating point from the last after an alter of the switch lines' sources; a .dc over a
* selector driving them through behavioural sources fell into gmin stepping at every point at ff_hot_low
* (about 20 minutes a run), the altered sources take about 90 iterations in all
* KLU solves the extracted array, some 50,000 resistors, several times faster than the default solver
.option klu
.param iunit = 10u
.param vout = 0.9
Vdd vdd 0 {vdd}
Iref vdd g {iunit}
Ib vdd vcasc {iunit}
XMB vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7
Vout out 0 {vout}
Voutb outb 0 {vout}
Vsw0 sw0 0 {vdd}
Vswb0 swb0 0 0
Vsw1 sw1 0 {vdd}
Vswb1 swb1 0 0
Vsw2 sw2 0 {vdd}
Vswb2 swb2 0 0
Vsw3 sw3 0 {vdd}
Vswb3 swb3 0 0
Vsw4 sw4 0 {vdd}
Vswb4 swb4 0 0
Vsw5 sw5 0 {vdd}
Vswb5 swb5 0 0
Vswref swref 0 {vdd}
Vswbref swbref 0 0
XA out outb sw0 sw1 sw2 sw3 sw4 sw5 swb0 swb1 swb2 swb3 swb4 swb5 swref swbref vcasc g 0 dac6_array
.nodeset v(g)=0.7 v(vcasc)=0.95

.control
let i_out = vector(7)
let vg = 0
op
let const.i_out[0] = -i(vout)
let const.vg[0] = v(g)
let level = v(vdd)
set level = "$&level"
destroy $curplot

alter vsw0 dc = 0
alter vswb0 dc = $level
op
let const.i_out[1] = -i(vout)
destroy $curplot

alter vsw0 dc = $level
alter vswb0 dc = 0
alter vsw1 dc = 0
alter vswb1 dc = $level
op
let const.i_out[2] = -i(vout)
destroy $curplot

alter vsw1 dc = $level
alter vswb1 dc = 0
alter vsw2 dc = 0
alter vswb2 dc = $level
op
let const.i_out[3] = -i(vout)
destroy $curplot

alter vsw2 dc = $level
alter vswb2 dc = 0
alter vsw3 dc = 0
alter vswb3 dc = $level
op
let const.i_out[4] = -i(vout)
destroy $curplot

alter vsw3 dc = $level
alter vswb3 dc = 0
alter vsw4 dc = 0
alter vswb4 dc = $level
op
let const.i_out[5] = -i(vout)
destroy $curplot

alter vsw4 dc = $level
alter vswb4 dc = 0
alter vsw5 dc = 0
alter vswb5 dc = $level
op
let const.i_out[6] = -i(vout)
destroy $curplot

setplot const
let unit = i_out[0] / 63
let err_d0_lsb = (i_out[0] - i_out[1]) / unit - 1
let err_d1_lsb = (i_out[0] - i_out[2]) / unit - 2
let err_d2_lsb = (i_out[0] - i_out[3]) / unit - 4
let err_d3_lsb = (i_out[0] - i_out[4]) / unit - 8
let err_d4_lsb = (i_out[0] - i_out[5]) / unit - 16
let err_d5_lsb = (i_out[0] - i_out[6]) / unit - 32
let weight_err_lsb = abs(err_d0_lsb)
if abs(err_d1_lsb) > weight_err_lsb
  let weight_err_lsb = abs(err_d1_lsb)
end
if abs(err_d2_lsb) > weight_err_lsb
  let weight_err_lsb = abs(err_d2_lsb)
end
if abs(err_d3_lsb) > weight_err_lsb
  let weight_err_lsb = abs(err_d3_lsb)
end
if abs(err_d4_lsb) > weight_err_lsb
  let weight_err_lsb = abs(err_d4_lsb)
end
if abs(err_d5_lsb) > weight_err_lsb
  let weight_err_lsb = abs(err_d5_lsb)
end
let i_out_ua = 1e6 * i_out[0]
print err_d0_lsb
print err_d1_lsb
print err_d2_lsb
print err_d3_lsb
print err_d4_lsb
print err_d5_lsb
print weight_err_lsb
print i_out_ua
print vg
.endc
.end
