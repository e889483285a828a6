dac6 unit array: weight of each bit against the mean unit, every bit on OUT

* the reference unit takes 10 uA at G as the diode of the mirror; VCASC comes from the replica diode of the
* sizing; OUT and OUTB are held at 0.9 V; the sweep of sel sets code 111111 at 0 and steers bit k alone to
* OUTB at k + 1, so that the weight of bit k is the fall of I(OUT) from code 111111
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
Vsel sel 0 0
Bsw0 sw0 0 v = 'abs(v(sel) - 1) < 0.5 ? 0 : {vdd}'
Bsw1 sw1 0 v = 'abs(v(sel) - 2) < 0.5 ? 0 : {vdd}'
Bsw2 sw2 0 v = 'abs(v(sel) - 3) < 0.5 ? 0 : {vdd}'
Bsw3 sw3 0 v = 'abs(v(sel) - 4) < 0.5 ? 0 : {vdd}'
Bsw4 sw4 0 v = 'abs(v(sel) - 5) < 0.5 ? 0 : {vdd}'
Bsw5 sw5 0 v = 'abs(v(sel) - 6) < 0.5 ? 0 : {vdd}'
Bswb0 swb0 0 v = 'abs(v(sel) - 1) < 0.5 ? {vdd} : 0'
Bswb1 swb1 0 v = 'abs(v(sel) - 2) < 0.5 ? {vdd} : 0'
Bswb2 swb2 0 v = 'abs(v(sel) - 3) < 0.5 ? {vdd} : 0'
Bswb3 swb3 0 v = 'abs(v(sel) - 4) < 0.5 ? {vdd} : 0'
Bswb4 swb4 0 v = 'abs(v(sel) - 5) < 0.5 ? {vdd} : 0'
Bswb5 swb5 0 v = 'abs(v(sel) - 6) < 0.5 ? {vdd} : 0'
Vswref swref 0 {vdd}
Vswbref swbref 0 0
XA out outb sw0 sw1 sw2 sw3 sw4 sw5 swb0 swb1 swb2 swb3 swb4 swb5 swref swbref vcasc g 0 dac6_array
.nodeset v(g)=0.7 v(vcasc)=0.95

.control
dc Vsel 0 6 1
let i_out = -i(Vout)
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
let vg = v(g)[0]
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
