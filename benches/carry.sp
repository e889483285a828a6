dac6 carry: the output at 000000, 000111, 111110, 011111 and 100000

* one operating point a code, each after alter of the code; in ngspice's HSPICE mode, which signoff sets,
* every op starts afresh from the nodesets, and these converge at every code and corner
.option klu
.param iunit = 10u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2

* bench-side decoder of the code
Vcode code 0 0
Bd0 d0 0 v = '{vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))'
Bd1 d1 0 v = '{vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))'
Bd2 d2 0 v = '{vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))'
Bd3 d3 0 v = '{vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))'
Bd4 d4 0 v = '{vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))'
Bd5 d5 0 v = '{vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))'
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)=1.3 v(outb)=1.3 v(iref)=0.68 v(xdut.vcasc)=0.95 v(xdut.vf)={vdd}

.control
alter vcode = 0
op
let y_000000 = v(avdd) - v(out)
print y_000000

alter vcode = 7
op
let y_000111 = v(avdd) - v(out)
print y_000111

alter vcode = 62
op
let y_111110 = v(avdd) - v(out)
print y_111110

alter vcode = 31
op
let y_011111 = v(avdd) - v(out)
print y_011111

alter vcode = 32
op
let y_100000 = v(avdd) - v(out)
print y_100000
rusage all
.endc
.end
