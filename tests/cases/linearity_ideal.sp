ideal falling dac6 transfer, written by wrdata as the steps bench writes it
Vavdd avdd 0 1.8
Vcode code 0 0
Bout out 0 v = v(avdd) - v(code) / 63
.control
dc Vcode 0 63 1
wrdata transfer.txt v(avdd)-v(out) v(out)
.endc
.end
