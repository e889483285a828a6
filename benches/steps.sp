dac6 steps: the 64-code transfer, one operating point a code

* signoff runs ngspice in its HSPICE mode, which the kit's scale needs, and in that mode every .dc point is a
* fresh operating point from the nodesets, never a continuation of the one before. The points of one .dc fell
* into gmin stepping at some codes where an op of its own, after alter of the code, converges at every code and
* corner, so the codes are stepped by alter and op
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
let y = vector(64)
let k = 0
while k < 64
  alter vcode = k
  op
  let const.y[k] = v(avdd) - v(out)
  destroy $curplot
  let k = k + 1
end
rusage all
setplot const
let code_value = vector(64)
setscale code_value
let full_scale_v = y[63] - y[0]
print full_scale_v
wrdata transfer.txt y
.endc
.end
