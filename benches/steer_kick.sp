Steering pair: charge into OUT for a step on the gate of the on switch

* code 111111 of dac6: M3 on with its gate at DVDD, M4 off, and OUT held at AVDD minus the full-scale
* current through the sized load at this corner; X is the drain of the sized cascode, as in dac6
* Ifeed gives OUT the unit current, so the OUT source carries only the charge that the step moves
.param iunit = 10u
.param units = 63
.param load_w = 1.41
.param load_l = 5.685
.param step_rel = 0.01
.param ripple_hz = 10e6
.csparam ifs = {units * iunit}
.csparam count = {units}
.csparam hz = {ripple_hz}
Vavdd avdd 0 {vdd}
Ifs rl 0 {units * iunit}
XRL avdd rl 0 sky130_fd_pr__res_high_po w={load_w} l={load_l}
Eout held 0 rl 0 1
Vout out held 0
Ifeed 0 out {iunit}
Vgp gp 0 pulse({vdd} {vdd * (1 + step_rel)} 1n 100p 100p 10n 20n)
Vgn gn 0 0
XDUT out avdd x gp gn 0 steer_w1p2_l0p15_f2

* cascode and its replica bias, as in the unit bench
Ib avdd vcasc {iunit}
XMB vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7
XM2 x vcasc p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
Isink p 0 {iunit}

.control
tran 1p 3n 0 2p
meas tran base avg i(Vout) from=0.5n to=0.95n
meas tran total integ i(Vout) from=0.95n to=3n
meas tran g0 find v(gp) at=0.9n
meas tran g1 find v(gp) at=2.9n
meas tran out_v find v(out) at=0.9n
meas tran x_v find v(x) at=0.9n
meas tran rl_v find v(rl) at=0.9n
meas tran avdd_v find v(avdd) at=0.9n
let step_mv = 1e3 * (g1 - g0)
let c_signed_ff = 1e15 * (total - base * 2.05n) / (g1 - g0)
let c_ff = abs(c_signed_ff)

* DVDD rejection at code 111111 that this coupling alone would leave, with this corner's load
let r_load_ohm = (avdd_v - rl_v) / ifs
let rejection_alone_db = -20 * log10(2 * pi * hz * r_load_ohm * count * c_ff * 1e-15)
print step_mv
print c_signed_ff
print c_ff
print r_load_ohm
print rejection_alone_db
.endc
.end
