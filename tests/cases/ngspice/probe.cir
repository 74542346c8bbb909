loop gain and step probe for the measurement tests
* Regenerate from this folder with: ngspice -b probe.cir

* LOOP GAIN 1e4 / ((1 + jf/1k) (1 + jf/20meg))
.param pi=3.141592653589793
vin in 0 dc 0 ac 1
egain a 0 in 0 1e4
r1 a b 1k
c1 b 0 {1 / (2 * pi * 1e3 * 1e3)}
ebuffer c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (2 * pi * 1e3 * 20e6)}

* STEP INTO 1 NS
vstep s 0 pulse(0 1 10n 1p 1p 1 2)
rstep s o 1k
cstep o 0 1p

* Tight tolerances so the 0.5 mV band is not set by solver error.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10g
let t = v(d)
wrdata probe_loop.txt t
tran 20p 25n 0 20p
wrdata probe_step.txt v(o)
.endc
.end
