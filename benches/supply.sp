dac6 supply: AVDD current at code 111111

* IREF is fed through a pfet mirror from an ideal 10 uA on a supply of its own, so that the reference
* current is not counted in the AVDD current and IREF cannot rise above AVDD
.option klu
.param iunit = 10u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)=0.8 v(outb)=1.8 v(iref)=0.68 v(xdut.vcasc)=0.95 v(xdut.vf)={vdd}
+ v(xdut.sw0)={vdd} v(xdut.sw1)={vdd} v(xdut.sw2)={vdd} v(xdut.sw3)={vdd} v(xdut.sw4)={vdd} v(xdut.sw5)={vdd}
+ v(xdut.swb0)=0 v(xdut.swb1)=0 v(xdut.swb2)=0 v(xdut.swb3)=0 v(xdut.swb4)=0 v(xdut.swb5)=0

.control
op
rusage all
let iavdd_ma = -1e3 * i(Vavdd)
let idvdd_ua = -1e6 * i(Vdvdd)
let iref_ua = -1e6 * i(Vref)
let vout = v(out)
let vref_gate = v(iref)
print iavdd_ma
print idvdd_ua
print iref_ua
print vout
print vref_gate
.endc
.end
