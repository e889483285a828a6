dac6 ramp: the 64 codes of a binary counter, each sampled at the end of its code time

* bit k toggles every 2^k code times, its edges a little after each code boundary, so that the samples on
* the grid tc, 2 tc, ... 64 tc each read the code held for the code time before it; linearize puts the
* output on that grid
* each code costs one climb of the time step, which ngspice cuts to a tenth at a source corner and at most
* doubles from point to point. Vmark drives nothing. Its corner tmark after each edge sets the first step to
* tmark / 10, small enough for the drivers to converge while they switch, and minbreak just under tmark drops
* that corner and the edges' own, so that the climb is not started again
* xmu damps the trapezoidal rule, which rings on OUT once the steps outgrow its time constant, and trtol lets
* the steps double through the recovery. An 800 ns code takes no more steps than a 500 ns one
.option klu xmu=0.3 trtol=50 minbreak=1.85n
.param iunit = 10u
.param tc = 800n
.param tedge = 1n
.param trise = 100p
.param tmark = 2n
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Vmark mark 0 pulse(0 1 {tc + tedge + tmark} 10p 10p 10p {tc})
Vd0 d0 0 pulse(0 {vdd} {1 * tc + tedge} {trise} {trise} {1 * tc - trise} {2 * tc})
Vd1 d1 0 pulse(0 {vdd} {2 * tc + tedge} {trise} {trise} {2 * tc - trise} {4 * tc})
Vd2 d2 0 pulse(0 {vdd} {4 * tc + tedge} {trise} {trise} {4 * tc - trise} {8 * tc})
Vd3 d3 0 pulse(0 {vdd} {8 * tc + tedge} {trise} {trise} {8 * tc - trise} {16 * tc})
Vd4 d4 0 pulse(0 {vdd} {16 * tc + tedge} {trise} {trise} {16 * tc - trise} {32 * tc})
Vd5 d5 0 pulse(0 {vdd} {32 * tc + tedge} {trise} {trise} {32 * tc - trise} {64 * tc})
.tran {tc} {64 * tc} 0 {tc / 2}
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)={vdd} v(outb)={vdd - 1} v(iref)=0.68 v(xdut.vcasc)=0.95 v(xdut.vf)={vdd}
+ v(xdut.sw0)=0 v(xdut.sw1)=0 v(xdut.sw2)=0 v(xdut.sw3)=0 v(xdut.sw4)=0 v(xdut.sw5)=0
+ v(xdut.swb0)={vdd} v(xdut.swb1)={vdd} v(xdut.swb2)={vdd} v(xdut.swb3)={vdd} v(xdut.swb4)={vdd}
+ v(xdut.swb5)={vdd}

.control
run
rusage all
linearize v(avdd) v(out)
let y = v(avdd) - v(out)
let code_value = vector(64)
let samples = y[1, 64]
setscale code_value
wrdata transfer.txt samples
.endc
.end
