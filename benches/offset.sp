* cesdriveamp untrimmed offset, input-referred intercept of two settled points
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0

* out 0.5 V then 2.3 V
Vin src 0 pwl(0 0.125 12u 0.125 12.01u 0.575)
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option method=gear reltol=1e-5 vntol=1e-7
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
.control
set num_threads=1
save v(out) v(inp)
tran 5n 18u 0 20n
meas tran outa avg v(out) from=11u to=12u
meas tran ina avg v(inp) from=11u to=12u
meas tran outb avg v(out) from=17u to=18u
meas tran inb avg v(inp) from=17u to=18u
let gain = (outb - outa)/(inb - ina)
let vos_mv = (ina - outa/gain)*1e3
echo "gain = $&gain"
echo "vos_mv = $&vos_mv"
.endc
.end
