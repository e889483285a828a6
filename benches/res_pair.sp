dac6 load pair: resistance of each load and their mismatch

* OUT and OUTB are held 1 V under AVDD, the drop across the load at full scale; the bulk is on AVSS
.param drop = 1
Vavdd avdd 0 {vdd}
Vout out 0 {vdd - drop}
Voutb outb 0 {vdd - drop}
XL out outb avdd 0 res_pair_w1p41_l5p685_d1

.control
op
let r_out_ohm = (v(avdd) - v(out)) / i(Vout)
let r_outb_ohm = (v(avdd) - v(outb)) / i(Voutb)
let mismatch_pct = 200 * (r_out_ohm - r_outb_ohm) / (r_out_ohm + r_outb_ohm)
print r_out_ohm
print r_outb_ohm
print mismatch_pct
.endc
.end
