* cesdriveamp output steps 0.8, 1.8, 2.5, 1.8 and 0.8 V for the slew fit

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* INPUT STEPS through 50 ohm with 2 ns edges at 0.5, 1.1, 1.7 and 2.3 us
Vin src 0 pwl(0 0.2 0.5u 0.2 0.502u 0.45 1.1u 0.45 1.102u 0.625 1.7u 0.625 1.702u 0.45
+ 2.3u 0.45 2.302u 0.2)
Rs src inp 50
Xdut vdd vss 0 inp out pd cesdriveamp
Cl out 0 10p

.option klu
.control
set num_threads=1
save v(out)
tran 0.2n 2.9u 0 0.5n
meas tran outstart avg v(out) from=0.3u to=0.5u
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
