* cesdriveamp model, closed-loop response with the divider and the 10 pF load
.include model.param

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vin src 0 dc 0.4125 ac 1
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
