* cesdriveamp model, input-referred noise at out 1.65 V with the divider and the 10 pF load
.include model.param
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vin src 0 dc {vout/4} ac 1
Rs src inp 50
N1 inp fb out vdd vss amplifier
Xdivider out fb 0 en vss divider
Cl out 0 10p

.control
pre_osdi $ROOT/build/cesdriveamp.osdi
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
