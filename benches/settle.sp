dac6 settle: the major carry, 011111 to 100000 and back, into 1 pF on OUT

.option klu
.param iunit = 10u
.param code_a = 31
.param code_b = 32
.param cload = 1p
.param t1 = 10n
.param hold = 200n
.param trise = 100p
.param tstep = 1n
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Cload out 0 {cload}

* each bit steps from its level in code_a to its level in code_b at t1 and back after the hold, with edges of
* the DVDD domain; their dc values follow code, which the operating points set
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.func level(code, k) {vdd * bit(code, k)}
.csparam first_code = {code_a}
.csparam second_code = {code_b}
.csparam edge_one = {t1 + trise / 2}
.csparam edge_two = {t1 + hold + trise / 2}
.csparam hold_time = {hold}
.csparam step_time = {tstep}
* code sets the dc values and the nodesets of an operating point; the transient starts from code_a's
.param code = 31
Vd0 d0 0 dc {level(code, 0)} pwl(0 {level(code_a, 0)} {t1} {level(code_a, 0)} {t1 + trise} {level(code_b, 0)}
+ {t1 + hold} {level(code_b, 0)} {t1 + hold + trise} {level(code_a, 0)})
Vd1 d1 0 dc {level(code, 1)} pwl(0 {level(code_a, 1)} {t1} {level(code_a, 1)} {t1 + trise} {level(code_b, 1)}
+ {t1 + hold} {level(code_b, 1)} {t1 + hold + trise} {level(code_a, 1)})
Vd2 d2 0 dc {level(code, 2)} pwl(0 {level(code_a, 2)} {t1} {level(code_a, 2)} {t1 + trise} {level(code_b, 2)}
+ {t1 + hold} {level(code_b, 2)} {t1 + hold + trise} {level(code_a, 2)})
Vd3 d3 0 dc {level(code, 3)} pwl(0 {level(code_a, 3)} {t1} {level(code_a, 3)} {t1 + trise} {level(code_b, 3)}
+ {t1 + hold} {level(code_b, 3)} {t1 + hold + trise} {level(code_a, 3)})
Vd4 d4 0 dc {level(code, 4)} pwl(0 {level(code_a, 4)} {t1} {level(code_a, 4)} {t1 + trise} {level(code_b, 4)}
+ {t1 + hold} {level(code_b, 4)} {t1 + hold + trise} {level(code_a, 4)})
Vd5 d5 0 dc {level(code, 5)} pwl(0 {level(code_a, 5)} {t1} {level(code_a, 5)} {t1 + trise} {level(code_b, 5)}
+ {t1 + hold} {level(code_b, 5)} {t1 + hold + trise} {level(code_a, 5)})
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6

* every operating point starts from its own code's nodesets after a reset: an alter of the code from one
* operating point to the next fell into gmin stepping (the carry bench at ff_cold_high, and this bench at
* codes 62 and 31 at tt)
.nodeset v(out)={vdd - code / 63} v(outb)={vdd - (63 - code) / 63} v(iref)=0.68 v(xdut.vcasc)=0.95
+ v(xdut.vf)={vdd}
+ v(xdut.sw0)={level(code, 0)} v(xdut.sw1)={level(code, 1)} v(xdut.sw2)={level(code, 2)}
+ v(xdut.sw3)={level(code, 3)} v(xdut.sw4)={level(code, 4)} v(xdut.sw5)={level(code, 5)}
+ v(xdut.swb0)={vdd - level(code, 0)} v(xdut.swb1)={vdd - level(code, 1)} v(xdut.swb2)={vdd - level(code, 2)}
+ v(xdut.swb3)={vdd - level(code, 3)} v(xdut.swb4)={vdd - level(code, 4)} v(xdut.swb5)={vdd - level(code, 5)}

.control
* the settled levels are the bench's own operating points: code_b's from an operating point, code_a's from
* the transient's initial one. The gate line recovers from a code change with a time constant near 100 ns, so
* a level read at the end of a hold would carry what is left of that tail and hide it from the band; the
* operating point is where the output ends. Codes 000000 and 111111 give the endpoint LSB of the band.
let codes = vector(3)
let codes[1] = 63
let codes[2] = second_code
let levels = vector(3)
let gate = vector(3)
let j = 0
while j < 3
  let value = codes[j]
  set value = "$&value"
  alterparam code = $value
  reset
  op
  let const.levels[j] = v(out)
  let const.gate[j] = v(iref)
  destroy $curplot
  let j = j + 1
end

* the code steps at edge_one and back at edge_two, the end of the run
set value = "$&first_code"
alterparam code = $value
reset
let stop = edge_two + hold_time
set stop = "$&stop"
set step = "$&step_time"
tran $step $stop 0 $step
rusage all
let vlsb = (const.levels[0] - const.levels[1]) / 63
let band = vlsb / 2
let level_a = v(out)[0]
let gate_a = v(iref)[0]
let level_b = const.levels[2]
let to_second = abs(v(out) - level_b)
let to_first = abs(v(out) - level_a)
meas tran leave_second when to_second = band cross = last from = edge_one to = edge_two
meas tran leave_first when to_first = band cross = last from = edge_two to = stop
let settle_rise_ns = 1e9 * (leave_second - edge_one)
let settle_fall_ns = 1e9 * (leave_first - edge_two)
let settle_ns = max(settle_rise_ns, settle_fall_ns)
let high = max(level_a, level_b)
let low = min(level_a, level_b)
let glitch_lsb = max(max(vecmax(v(out) - high), vecmax(low - v(out))), 0) / vlsb
* the gate line's excursion from the dc level of the code in force: code_b's between the edges
let held = (time ge edge_one) * (time lt edge_two)
let gate_dc = gate_a + (const.gate[2] - gate_a) * held
let iref_kick_mv = 1e3 * vecmax(abs(v(iref) - gate_dc))
let lsb_mv = 1e3 * vlsb
print settle_rise_ns
print settle_fall_ns
print settle_ns
print glitch_lsb
print iref_kick_mv
print lsb_mv
.endc
.end
