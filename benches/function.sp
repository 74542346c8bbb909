* cesdriveamp function: gain of the whole circuit after a supply ramp and a pd release
.include $ROOT/spice/cesdriveamp.spice

* SUPPLY AND GROUNDS
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0

* POWER-DOWN, released at 3 us
Vpd pdsrc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
Vchop chop 0 0
Rpd pdsrc pd 1k

* INPUT through 50 ohm, out 0.5 V then 2.3 V
Vin src 0 pwl(0 0.125 20u 0.125 20.01u 0.575)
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
tran 2n 30u 0 20n
meas tran outa avg v(out) from=19u to=20u
meas tran ina avg v(inp) from=19u to=20u
meas tran outb avg v(out) from=29u to=30u
meas tran inb avg v(inp) from=29u to=30u
let gain = (outb - outa)/(inb - ina)
let error = abs(gain/4 - 1)*100
echo "gain = $&gain"
echo "gain_error_pct = $&error"
.endc
.end
