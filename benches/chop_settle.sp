* cesdriveamp chop settling: chop toggled both ways at out vout, settled to 80 uV
.include $ROOT/spice/cesdriveamp.spice
.param vout=1.65
.csparam level={vout}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0

* TOGGLES 0.6 us apart, after the start-up
Vchop chop 0 pwl(0 0 6u 0 6.002u {vdd} 6.6u {vdd} 6.602u 0)
Vin src 0 {vout/4}
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

* Tolerances are tight because the default reltol allows 0.3 mV on a 0.3 V node, more than
* the 80 uV band.
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower.
.option klu
.control
set num_threads=1
save v(out)
tran 0.5n 7.2u 0 10n
set wr_singlescale
set wr_vecnames
wrdata chop_settle.txt v(out)
echo "toggles = 6e-6 6.6e-6" > chop_settle.par
echo "ends = 6.6e-6 7.2e-6" >> chop_settle.par
echo "levels = $&level $&level" >> chop_settle.par
echo "window = 200e-9" >> chop_settle.par
echo "tolerance = 80e-6" >> chop_settle.par
.endc
.end
