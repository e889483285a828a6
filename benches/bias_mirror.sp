dac6 cascode bias: current into the VCASC diode against the reference current at G

* the reference is a bench unit like the array's own: a diode-connected source nfet through its cascode,
* whose gate is the cell's VCASC, and an on switch, fed an ideal 10 uA at G
* the diode's current is read from a bench copy of MB held at V(VCASC), which draws nothing from the net
.param iunit = 10u
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd g {iunit}
XR3a g dvdd x 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XR3b g dvdd x 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XR2 x vcasc p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XR1a p g 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3
XR1b 0 g p 0 sky130_fd_pr__nfet_01v8 w=6 l=3
XDUT g vcasc avdd 0 dac6_bias

* replica of MB at the cell's VCASC
Ecopy copy 0 vcasc 0 1
Vcopy copy mb 0
XMB mb mb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7

.control
op
let i_ua = 1e6 * i(Vcopy)
let dev_pct = 100 * abs(i(Vcopy) / 10e-6 - 1)
let vcasc_v = v(vcasc)
let vg_v = v(g)
let iavdd_ua = -1e6 * i(Vavdd)
print dev_pct
print i_ua
print vcasc_v
print vg_v
print iavdd_ua
.endc
.end
