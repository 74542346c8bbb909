* cesdriveamp rejection of a 1 MHz ripple on vss alone, input-referred
.include $ROOT/spice/cesdriveamp.spice

* Source, load and sgnd sit on the quiet ground (node 0), and vdd is referred to it.
Vdd vdd 0 {vdd}
Vss vss 0 dc 0 ac 0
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
op
let outdc = v(out)
echo "out_dc = $&outdc"
if abs(outdc - 1.65) < 0.05
  ac dec 20 10k 10meg
  let signal = mag(v(out))
  alter Vin acmag=0
  alter Vss acmag=1
  ac dec 20 10k 10meg
  let ripple = mag(v(out))
  let rejection = db(ac1.signal/ripple)
  set wr_singlescale
  set wr_vecnames
  wrdata ground.txt rejection
  meas ac rej_1meg find rejection at=1meg
  let rej_db = rej_1meg
  echo "rej_db = $&rej_db"
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
