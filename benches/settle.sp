dac6 settle: the major carry, 011111 to 100000 and back, into 1 pF on OUT

.option klu
.param iunit = 10u
.param code_a = 31
.param code_b = 32
.param cload = 1p
.param t1 = 10n
.param hold = 300n
.param trise = 100p
.param tstep = 0.5n
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vref vref 0 {vdd}
Iref pd 0 {iunit}
XP1 pd pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
XP2 iref pd vref vref sky130_fd_pr__pfet_01v8 w=4 l=2
Cload out 0 {cload}

* each bit steps from its level in code_a to its level in code_b at t1 and back after the hold, with edges of
* the DVDD domain; the dc values are altered for the operating points before the transient
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.func level(code, k) {vdd * bit(code, k)}
.csparam vdd_level = {vdd}
.csparam first_code = {code_a}
.csparam second_code = {code_b}
.csparam edge_one = {t1 + trise / 2}
.csparam edge_two = {t1 + hold + trise / 2}
.csparam hold_time = {hold}
.csparam step_time = {tstep}
Vd0 d0 0 dc 0 pwl(0 {level(code_a, 0)} {t1} {level(code_a, 0)} {t1 + trise} {level(code_b, 0)}
+ {t1 + hold} {level(code_b, 0)} {t1 + hold + trise} {level(code_a, 0)})
Vd1 d1 0 dc 0 pwl(0 {level(code_a, 1)} {t1} {level(code_a, 1)} {t1 + trise} {level(code_b, 1)}
+ {t1 + hold} {level(code_b, 1)} {t1 + hold + trise} {level(code_a, 1)})
Vd2 d2 0 dc 0 pwl(0 {level(code_a, 2)} {t1} {level(code_a, 2)} {t1 + trise} {level(code_b, 2)}
+ {t1 + hold} {level(code_b, 2)} {t1 + hold + trise} {level(code_a, 2)})
Vd3 d3 0 dc 0 pwl(0 {level(code_a, 3)} {t1} {level(code_a, 3)} {t1 + trise} {level(code_b, 3)}
+ {t1 + hold} {level(code_b, 3)} {t1 + hold + trise} {level(code_a, 3)})
Vd4 d4 0 dc 0 pwl(0 {level(code_a, 4)} {t1} {level(code_a, 4)} {t1 + trise} {level(code_b, 4)}
+ {t1 + hold} {level(code_b, 4)} {t1 + hold + trise} {level(code_a, 4)})
Vd5 d5 0 dc 0 pwl(0 {level(code_a, 5)} {t1} {level(code_a, 5)} {t1 + trise} {level(code_b, 5)}
+ {t1 + hold} {level(code_b, 5)} {t1 + hold + trise} {level(code_a, 5)})
XDUT d0 d1 d2 d3 d4 d5 out outb iref avdd 0 dvdd 0 dac6
.nodeset v(out)={vdd - 0.5} v(outb)={vdd - 0.5} v(iref)=0.68 v(xdut.vcasc)=0.95 v(xdut.vf)={vdd}

.control
* the settled levels are the bench's own operating points at each code: the gate line recovers from a code
* change with a time constant near 100 ns, so the level at the end of a hold would hide the slow tail; the
* codes follow the carry bench's order, whose operating points converge from one to the next at every
* corner, and end at the first code, from which the transient starts
let codes = vector(5)
let codes[1] = 7
let codes[2] = 62
let codes[3] = second_code
let codes[4] = first_code
let levels = vector(5)
let gate = vector(5)
let j = 0
while j < 5
  let k = 0
  while k < 6
    let value = vdd_level * (floor(codes[j] / 2 ^ k) - 2 * floor(codes[j] / 2 ^ (k + 1)))
    set kk = "$&k"
    set value = "$&value"
    alter vd$kk dc = $value
    let k = k + 1
  end
  op
  let const.levels[j] = v(out)
  let const.gate[j] = v(iref)
  destroy $curplot
  let j = j + 1
end

* the code steps at edge_one and back at edge_two, the end of the run
let stop = edge_two + hold_time
set stop = "$&stop"
set step = "$&step_time"
tran $step $stop 0 $step
rusage all
let vlsb = (const.levels[0] - const.levels[2]) / 62
let band = vlsb / 2
let to_second = abs(v(out) - const.levels[3])
let to_first = abs(v(out) - const.levels[4])
meas tran leave_second when to_second = band cross = last from = edge_one to = edge_two
meas tran leave_first when to_first = band cross = last from = edge_two to = stop
let settle_rise_ns = 1e9 * (leave_second - edge_one)
let settle_fall_ns = 1e9 * (leave_first - edge_two)
let settle_ns = max(settle_rise_ns, settle_fall_ns)
let high = max(const.levels[3], const.levels[4])
let low = min(const.levels[3], const.levels[4])
let glitch_lsb = max(max(vecmax(v(out) - high), vecmax(low - v(out))), 0) / vlsb
let iref_kick_mv = 1e3 * vecmax(abs(v(iref) - const.gate[4]))
let lsb_mv = 1e3 * vlsb
print settle_rise_ns
print settle_fall_ns
print settle_ns
print glitch_lsb
print iref_kick_mv
print lsb_mv
.endc
.end
