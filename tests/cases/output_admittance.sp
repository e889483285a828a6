dac6 output admittance: R and C of OUT at codes 000000 and 111111, 1 A of ac current into OUT at 10 MHz

.option klu
.param iunit = 10u
.param code = 0
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.func level(c, k) {vdd * bit(c, k)}
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Iprobe avdd out dc 0 ac 1
Vd0 d0 0 {level(code, 0)}
Vd1 d1 0 {level(code, 1)}
Vd2 d2 0 {level(code, 2)}
Vd3 d3 0 {level(code, 3)}
Vd4 d4 0 {level(code, 4)}
Vd5 d5 0 {level(code, 5)}
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)={vdd - code / 63} v(outb)={vdd - (63 - code) / 63} v(iref)=0.68 v(xdut.vcasc)=0.95
+ v(xdut.vf)={vdd}
+ v(xdut.sw0)={level(code, 0)} v(xdut.sw1)={level(code, 1)} v(xdut.sw2)={level(code, 2)}
+ v(xdut.sw3)={level(code, 3)} v(xdut.sw4)={level(code, 4)} v(xdut.sw5)={level(code, 5)}
+ v(xdut.swb0)={vdd - level(code, 0)} v(xdut.swb1)={vdd - level(code, 1)} v(xdut.swb2)={vdd - level(code, 2)}
+ v(xdut.swb3)={vdd - level(code, 3)} v(xdut.swb4)={vdd - level(code, 4)} v(xdut.swb5)={vdd - level(code, 5)}

.control
let found = vector(4)
let j = 0
while j < 2
  let value = 63 * j
  set value = "$&value"
  alterparam code = $value
  reset
  ac lin 1 10meg 10meg
  let y = 1 / v(out)
  let const.found[2 * j] = 1 / real(y)
  let const.found[2 * j + 1] = imag(y) / (2 * pi * 10e6)
  destroy $curplot
  let j = j + 1
end
setplot const
let r_out_000000 = found[0]
let c_out_000000_ff = 1e15 * found[1]
let r_out_111111 = found[2]
let c_out_111111_ff = 1e15 * found[3]
print r_out_000000
print c_out_000000_ff
print r_out_111111
print c_out_111111_ff
.endc
.end
