* cesdriveamp input-referred noise at out 1.65 V for the model fit
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0
Vin src 0 dc {vout/4} ac 1
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp
Cl out 0 10p

* KLU is left out because it breaks .noise.
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
op
let outdc = v(out)
echo "out_dc = $&outdc"
if abs(outdc - 4*v(inp)) < 0.05
  set sqrnoise
  noise v(out) Vin dec 10 10 1meg 1
  setplot previous
  set filetype=ascii
  write noise.raw
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
