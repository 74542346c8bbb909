* cesdriveamp settling of 1 V output steps between 0.8 and 1.8 V, to 0.5 mV
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0

* INPUT STEPS through 50 ohm with 2 ns edges, rising at 1 us and falling at 2 us
Vin src 0 pwl(0 0.2 1u 0.2 1.002u 0.45 2u 0.45 2.002u 0.2)
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

* Tolerances are tight because the default reltol allows 1.8 mV on a 1.8 V node,
* more than the 0.5 mV band.
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
save v(out)
tran 0.2n 3u 0 0.5n
meas tran outstart avg v(out) from=0.8u to=1u
if abs(outstart - 0.8) < 0.05
  set wr_singlescale
  set wr_vecnames
  wrdata settle.txt v(out)
  echo "rise_edge = 1e-6" > settle.par
  echo "fall_edge = 2e-6" >> settle.par
  echo "window = 100e-9" >> settle.par
  echo "tolerance = 0.5e-3" >> settle.par
  echo "expected_high = 1.8" >> settle.par
  echo "expected_low = 0.8" >> settle.par
else
  echo "start level off: out $&outstart V"
end
.endc
.end
