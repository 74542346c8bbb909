* cesdriveamp chopped offset: both chop states, each the intercept of two points
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0

* START-UP, THEN STATE A AT OUT 0.5 V, STATE B AT 0.5 AND 2.3 V, STATE A AT 2.3 V
* The supply ramps, because some mismatch samples found no operating point at full supply.
Vchop chop 0 pwl(0 0 8u 0 8.002u {vdd} 14u {vdd} 14.002u 0)
Vin src 0 pwl(0 0.125 10u 0.125 10.01u 0.575)
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option method=gear reltol=1e-5 vntol=1e-7
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower.
.option klu
.control
set num_threads=1
save v(out) v(inp)
tran 5n 16u 0 20n
* At ss_hot and ss_cold out has not settled from the supply ramp by 7.5 us, so state A's
* first point there reads low; the later points come 1.5 us or more after a toggle.
meas tran out_a1 avg v(out) from=7.5u to=8u
meas tran in_a1 avg v(inp) from=7.5u to=8u
meas tran out_b1 avg v(out) from=9.5u to=10u
meas tran in_b1 avg v(inp) from=9.5u to=10u
meas tran out_b2 avg v(out) from=13.5u to=14u
meas tran in_b2 avg v(inp) from=13.5u to=14u
meas tran out_a2 avg v(out) from=15.5u to=16u
meas tran in_a2 avg v(inp) from=15.5u to=16u

* OFFSETS
let gain_a = (out_a2 - out_a1)/(in_a2 - in_a1)
let gain_b = (out_b2 - out_b1)/(in_b2 - in_b1)
let vos_a_uv = (in_a1 - out_a1/gain_a)*1e6
let vos_b_uv = (in_b1 - out_b1/gain_b)*1e6
let vos_uv = abs(vos_a_uv + vos_b_uv)/2
echo "vos_a_uv = $&vos_a_uv"
echo "vos_b_uv = $&vos_b_uv"
echo "vos_uv = $&vos_uv"
.endc
.end
