* cesdriveamp closed-loop bandwidth with the 10 pF load
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0
Vin src 0 dc 0.4125 ac 1
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option method=gear reltol=1e-4
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
* An operating point can sit in the beta multiplier's zero-current state, so
* the figure is printed only when the output is where the loop puts it.
op
let outdc = v(out)
echo "out_dc = $&outdc"
if abs(outdc - 1.65) < 0.05
  ac dec 50 10k 1g
  let gain = db(v(out)/v(src))
  meas ac g0 find gain at=10k
  let g3 = g0 - 3
  meas ac fbw when gain=g3 fall=1
  meas ac gpeak max gain
  let bw_mhz = fbw/1e6
  let peaking_db = gpeak - g0
  echo "bw_mhz = $&bw_mhz"
  echo "peaking_db = $&peaking_db"
  set wr_singlescale
  set wr_vecnames
  wrdata closed.txt gain
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
