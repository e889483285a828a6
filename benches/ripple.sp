dac6 ripple: 1 V on DVDD at 10 MHz and on AVDD at 1 MHz, at codes 000000 and 111111

.option klu
.param iunit = 10u
.param code = 0
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.func level(c, k) {vdd * bit(c, k)}
Vavdd avdd 0 dc {vdd} ac 0
Vdvdd dvdd 0 dc {vdd} ac 1
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Vd0 d0 0 {level(code, 0)}
Vd1 d1 0 {level(code, 1)}
Vd2 d2 0 {level(code, 2)}
Vd3 d3 0 {level(code, 3)}
Vd4 d4 0 {level(code, 4)}
Vd5 d5 0 {level(code, 5)}
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6

* every code's operating point starts from that code's own nodesets after a reset: an alter of the code fell
* into gmin stepping at ff_cold_high
.nodeset v(out)={vdd - code / 63} v(outb)={vdd - (63 - code) / 63} v(iref)=0.68 v(xdut.vcasc)=0.95
+ v(xdut.vf)={vdd}
+ v(xdut.sw0)={level(code, 0)} v(xdut.sw1)={level(code, 1)} v(xdut.sw2)={level(code, 2)}
+ v(xdut.sw3)={level(code, 3)} v(xdut.sw4)={level(code, 4)} v(xdut.sw5)={level(code, 5)}
+ v(xdut.swb0)={vdd - level(code, 0)} v(xdut.swb1)={vdd - level(code, 1)} v(xdut.swb2)={vdd - level(code, 2)}
+ v(xdut.swb3)={vdd - level(code, 3)} v(xdut.swb4)={vdd - level(code, 4)} v(xdut.swb5)={vdd - level(code, 5)}

.control
let rejection = vector(8)
let j = 0
while j < 2
  let value = 63 * j
  set value = "$&value"
  alterparam code = $value
  reset
  ac lin 1 10meg 10meg
  let const.rejection[4 * j] = -db(v(out))
  let const.rejection[4 * j + 1] = -db(v(out) - v(outb))
  destroy $curplot
  alter vdvdd acmag = 0
  alter vavdd acmag = 1
  ac lin 1 1meg 1meg
  let const.rejection[4 * j + 2] = -db(v(out))
  let const.rejection[4 * j + 3] = -db(v(out) - v(outb))
  destroy $curplot
  let j = j + 1
end
rusage all
setplot const
let dvdd_rejection_000000_db = rejection[0]
let dvdd_rejection_111111_db = rejection[4]
let dvdd_rejection_db = min(rejection[0], rejection[4])
let dvdd_rejection_diff_db = min(rejection[1], rejection[5])
let avdd_rejection_000000_db = rejection[2]
let avdd_rejection_111111_db = rejection[6]
let avdd_rejection_db = min(rejection[2], rejection[6])
let avdd_rejection_diff_db = min(rejection[3], rejection[7])
print dvdd_rejection_000000_db
print dvdd_rejection_111111_db
print dvdd_rejection_db
print dvdd_rejection_diff_db
print avdd_rejection_000000_db
print avdd_rejection_111111_db
print avdd_rejection_db
print avdd_rejection_diff_db
.endc
.end
