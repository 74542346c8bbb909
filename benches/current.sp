* cesdriveamp supply current, out at 1.65 V, from a transient
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0
Vin src 0 0.4125
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option method=gear reltol=1e-4
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
.control
set num_threads=1
save v(out) v(inp) i(Vdd)
tran 5n 20u 0 20n
meas tran idd avg i(Vdd) from=18u to=20u
meas tran vout avg v(out) from=18u to=20u
meas tran vin avg v(inp) from=18u to=20u
let idd_ma = abs(idd)*1e3

* A dead or stuck amplifier draws little, so its current is judged only once
* the output sits at four times the input. Otherwise the printed figure is ten
* times the limit.
let miss = abs(vout - 4*vin)
if miss > 5m
  echo "* output $&vout V, expected four times $&vin V"
  let idd_ma = 20
end
echo "idd_ma = $&idd_ma"
.endc
.end
