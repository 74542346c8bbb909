* cesdriveamp chop settling: chop toggled both ways at out 0.3, 1.65 and 2.5 V, to 80 uV
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0

* TOGGLES 1 us apart, after the start-up and 2 us after each level step
Vchop chop 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0
+ 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0
+ 14u 0 14.002u {vdd} 15u {vdd} 15.002u 0)
Vin src 0 pwl(0 0.075 8u 0.075 8.01u 0.4125 12u 0.4125 12.01u 0.625)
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
tran 0.5n 16u 0 1n
set wr_singlescale
set wr_vecnames
wrdata chop_settle.txt v(out)
echo "toggles = 6e-6 7e-6 10e-6 11e-6 14e-6 15e-6" > chop_settle.par
echo "ends = 7e-6 8e-6 11e-6 12e-6 15e-6 16e-6" >> chop_settle.par
echo "levels = 0.3 0.3 1.65 1.65 2.5 2.5" >> chop_settle.par
echo "window = 200e-9" >> chop_settle.par
echo "tolerance = 80e-6" >> chop_settle.par
.endc
.end
