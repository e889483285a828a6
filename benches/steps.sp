dac6 steps: the 64-code transfer in one DC sweep

* one swept source sets the code; the bench-side decoder turns it into the six DVDD-level inputs, each bit
* read with a quarter-code offset so that a sweep value a little under an integer decodes as that integer
* Vdum is an inner sweep of a single point and drives nothing. ngspice starts every outer step of a nested
* sweep afresh from the nodesets, which converges in about 20 iterations, where a step that continues from
* the previous code fails its Newton solve at each falling D0 and costs about 123; the nodeset on the
* drivers' filtered supply keeps the fresh start out of gmin stepping on the extracted block
.option klu
.param iunit = 10u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Vcode code 0 0
Vdum dum 0 0
Bd0 d0 0 v = '{vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))'
Bd1 d1 0 v = '{vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))'
Bd2 d2 0 v = '{vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))'
Bd3 d3 0 v = '{vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))'
Bd4 d4 0 v = '{vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))'
Bd5 d5 0 v = '{vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))'
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)=1.3 v(outb)=1.3 v(iref)=0.68 v(xdut.vcasc)=0.95 v(xdut.vf)={vdd}

.control
dc Vdum 0 0 1 Vcode 0 63 1
rusage all
* the inner sweep leaves Vdum as the plot's scale; the code is put back as the scale for wrdata
let code_value = v(code)
setscale code_value
let y = v(avdd) - v(out)
let full_scale_v = y[63] - y[0]
print full_scale_v
wrdata transfer.txt y
.endc
.end
