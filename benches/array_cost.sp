dac6 unit array: one operating point at code 111111, for the cost benchmark

* the bias of benches/array_weights.sp, every bit on OUT; run by wakrim.analysis.cost under the kit's models
.option klu
.param iunit = 10u
.param vout = 0.9
Vdd vdd 0 {vdd}
Iref vdd g {iunit}
Ib vdd vcasc {iunit}
XMB vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7
Vout out 0 {vout}
Voutb outb 0 {vout}
Von on 0 {vdd}
XA out outb on on on on on on 0 0 0 0 0 0 on 0 vcasc g 0 dac6_array
.nodeset v(g)=0.7 v(vcasc)=0.95

.control
op
rusage all
.endc
.end
