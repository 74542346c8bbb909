* pdctl enable edges into the divider switch and the enable and clamp gates
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsgnd sgnd 0 0
Vout out 0 1.65

* pd high at 0.5 us and low again at 1.5 us, with 10 ns edges through 1 kohm
Vdrive drive 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)
Rsource drive pd 1k

Xdut vdd vss pd en enb pdctl

* LOADS
Xdivider out fb sgnd en vss divider
* 18.2 um square: 0.5 pF of enable and clamp gates at cap_typ
Xenables en vss cap_cmim w=18.2u l=18.2u
Xclamps enb vss cap_cmim w=18.2u l=18.2u

.option method=gear reltol=1e-4
.control
set num_threads=1
save en enb drive
tran 0.2n 2u 0 0.5n
let supply = v(en)[0]
let low = 0.1*supply
let high = 0.9*supply
set low = "$&low"
set high = "$&high"
let en_fall = 1
let en_rise = 1
let enb_rise = 1
let enb_fall = 1
meas tran en_fall trig v(en) val=$high fall=1 td=0.4u targ v(en) val=$low fall=1 td=0.4u
meas tran enb_rise trig v(enb) val=$low rise=1 td=0.4u targ v(enb) val=$high rise=1 td=0.4u
meas tran en_rise trig v(en) val=$low rise=1 td=1.4u targ v(en) val=$high rise=1 td=1.4u
meas tran enb_fall trig v(enb) val=$high fall=1 td=1.4u targ v(enb) val=$low fall=1 td=1.4u
let en_ns = max(en_fall, en_rise)*1e9
let enb_ns = max(enb_rise, enb_fall)*1e9
let edge_ns = max(en_ns, enb_ns)
echo "en_edge_ns = $&en_ns"
echo "enb_edge_ns = $&enb_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
