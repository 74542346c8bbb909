* cesdriveamp output steps 0.8, 1.8, 2.5, 1.8 and 0.8 V for the slew fit

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0

* INPUT STEPS through 50 ohm with 2 ns edges at 0.1, 0.5, 0.9 and 1.3 us
Vin src 0 pwl(0 0.2 0.1u 0.2 0.102u 0.45 0.5u 0.45 0.502u 0.625 0.9u 0.625 0.902u 0.45
+ 1.3u 0.45 1.302u 0.2)
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option reltol=1e-5 vntol=1e-7 abstol=1e-12
.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
save v(out)
tran 0.2n 1.7u 0 1n
meas tran outstart avg v(out) from=0.05u to=0.1u
if abs(outstart - 0.8) < 0.05
  linearize v(out)
  set wr_singlescale
  set wr_vecnames
  wrdata steps.txt v(out)
else
  echo "start level off: out $&outstart V"
end
.endc
.end
