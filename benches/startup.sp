* cesdriveamp start-up after a supply ramp of tramp, power-down current, wake after a pd release
.include $ROOT/spice/cesdriveamp.spice
.param tramp=1u
.param tpd={tramp + 15u}
.csparam tramp_c={tramp}
.csparam tpd_c={tpd}

* SUPPLY RAMP with pd low
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0

* POWER-DOWN from tpd to tpd + 8.5 us, out held at 2.5 V meanwhile
Vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 10n} {vdd} {tpd + 8.5u} {vdd} {tpd + 8.51u} 0)
Vchop chop 0 0
Rpd pdsrc pd 1k
* The pin's capacitance. Without it the pd node has only gate charge behind 1 kohm, and
* with the bias dead at ff_cold the time step collapsed on it.
Cpd pd 0 1p
Vctl ctl 0 pwl(0 0 {tpd + 2u} 0 {tpd + 2.01u} 1 {tpd + 8u} 1 {tpd + 8.01u} 0)
Shold out hold ctl 0 swhold
Vhold hold 0 2.5
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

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
save v(out) v(inp) i(Vdd) i(Vhold)
let tstop = tpd_c + 25u
tran 5n $&tstop 0 20n uic

* wake after the ramp
let ta = tramp_c
let tb = tpd_c
let tbw = tb - 1u
meas tran finala avg v(out) from=$&tbw to=$&tb
let erra = abs(v(out) - finala)
meas tran lasta when erra=0.5m cross=last to=$&tb
let wake_ramp_us = (lasta - ta)*1e6
if wake_ramp_us < 0
  let wake_ramp_us = 0
end
* A dead bias leaves a flat output that has settled at once, so the wake time
* counts only once the output has reached four times the input.
meas tran ina avg v(inp) from=$&tbw to=$&tb
let missa = abs(finala - 4*ina)
if missa > 5m
  echo "* output $&finala V after the ramp, expected four times $&ina V"
  let wake_ramp_us = (tb - ta)*1e6
end

* power-down currents with out at 2.5 V
let tp1 = tb + 6u
let tp2 = tb + 8u
meas tran iddpd avg i(Vdd) from=$&tp1 to=$&tp2
meas tran ioutpd avg i(Vhold) from=$&tp1 to=$&tp2
let pd_idd_ua = abs(iddpd)*1e6
let pd_iout_ua = abs(ioutpd)*1e6

* wake after the pd release
let tr = tb + 8.5u
let tew = tstop - 1u
meas tran finalb avg v(out) from=$&tew to=$&tstop
let errb = abs(v(out) - finalb)
meas tran lastb when errb=0.5m cross=last from=$&tr to=$&tstop
let wake_pd_us = (lastb - tr)*1e6
meas tran inb avg v(inp) from=$&tew to=$&tstop
let missb = abs(finalb - 4*inb)
if missb > 5m
  echo "* output $&finalb V after the pd release, expected four times $&inb V"
  let wake_pd_us = (tstop - tr)*1e6
end

let wake_us = wake_ramp_us
if wake_pd_us > wake_us
  let wake_us = wake_pd_us
end
echo "wake_ramp_us = $&wake_ramp_us"
echo "wake_pd_us = $&wake_pd_us"
echo "wake_us = $&wake_us"
echo "pd_idd_ua = $&pd_idd_ua"
echo "pd_iout_ua = $&pd_iout_ua"
.endc
.end
