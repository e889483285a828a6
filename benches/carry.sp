dac6 carry: the output at 000000, 000111, 111110, 011111 and 100000

* one operating point a code, each started afresh from nodesets that set every switch line to its code's
* level. A .dc sweep continues each code from the last one, and at ff_cold_high that Newton solve fails
* wherever a driver's inverter flips, so every point fell into gmin stepping (about 350 iterations a code);
* a fresh start with the switch lines set converges in about 16. alterparam and reset keep the run's
* mismatch sample
.option klu
.param iunit = 10u
.param code = 0
.param b0 = {floor(code / 1) - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8) - 2 * floor(code / 16)}
.param b4 = {floor(code / 16) - 2 * floor(code / 32)}
.param b5 = {floor(code / 32) - 2 * floor(code / 64)}
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Vd0 d0 0 {vdd * b0}
Vd1 d1 0 {vdd * b1}
Vd2 d2 0 {vdd * b2}
Vd3 d3 0 {vdd * b3}
Vd4 d4 0 {vdd * b4}
Vd5 d5 0 {vdd * b5}
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)={vdd - code / 63} v(outb)={vdd - (63 - code) / 63} v(iref)=0.68 v(xdut.vcasc)=0.95
+ v(xdut.vf)={vdd}
+ v(xdut.sw0)={vdd * b0} v(xdut.sw1)={vdd * b1} v(xdut.sw2)={vdd * b2}
+ v(xdut.sw3)={vdd * b3} v(xdut.sw4)={vdd * b4} v(xdut.sw5)={vdd * b5}
+ v(xdut.swb0)={vdd * (1 - b0)} v(xdut.swb1)={vdd * (1 - b1)} v(xdut.swb2)={vdd * (1 - b2)}
+ v(xdut.swb3)={vdd * (1 - b3)} v(xdut.swb4)={vdd * (1 - b4)} v(xdut.swb5)={vdd * (1 - b5)}

.control
op
let y_000000 = v(avdd) - v(out)
print y_000000

alterparam code = 7
reset
op
let y_000111 = v(avdd) - v(out)
print y_000111

alterparam code = 62
reset
op
let y_111110 = v(avdd) - v(out)
print y_111110

alterparam code = 31
reset
op
let y_011111 = v(avdd) - v(out)
print y_011111

alterparam code = 32
reset
op
let y_100000 = v(avdd) - v(out)
print y_100000
rusage totiter
.endc
.end
