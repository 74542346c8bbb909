* divider ratio error with the return switch on
.param vout=1.65

Vout out 0 {vout}
Ven en 0 {vdd}
Vsgnd sgnd 0 0
Vss vss 0 0
Xdut out fb sgnd en vss divider

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let ratio = v(fb)/v(out)
let ratio_error_pct = abs(400*ratio - 100)
let current_ua = -i(vout)*1e6
echo "divider_ua = $&current_ua"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
