* cesdriveamp closed-loop response with the 10 pF load, the reference for the model

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0
Vin src 0 dc 0.4125 ac 1
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
* An operating point can sit in the beta multiplier's zero-current state, so
* nothing is written unless the output is where the loop puts it.
op
let outdc = v(out)
echo "out_dc = $&outdc"
if abs(outdc - 1.65) < 0.05
  ac dec 25 10k 1g
  let gain = db(v(out)/v(src))
  set wr_singlescale
  set wr_vecnames
  wrdata closed.txt gain
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
