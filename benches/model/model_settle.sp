* cesdriveamp model, 1 V output steps between 0.8 and 1.8 V into the 10 pF load, to 0.5 mV
.include model.param

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* INPUT STEPS through 50 ohm with 2 ns edges, rising at 1 us and falling at 2 us
Vin src 0 pwl(0 0.2 1u 0.2 1.002u 0.45 2u 0.45 2.002u 0.2)
Rs src inp 50
N1 inp fb out vdd vss amplifier
Xdivider out fb 0 en vss divider
Cl out 0 10p

* Tolerances are tight because the default reltol allows 1.8 mV on a 1.8 V node,
* more than the 0.5 mV band.
.option reltol=1e-5 abstol=1e-12 vntol=1e-7
.control
pre_osdi $ROOT/build/cesdriveamp.osdi
set num_threads=1
save v(out)
tran 0.2n 3u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
