* cesdriveamp model, loop gain at out 1.65 V with the divider and the 10 pF load
.include model.param
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vin src 0 {vout/4}
Rs src inp 50
N1 inp inn out vdd vss amplifier
Xdivider out fb 0 en vss divider
Cl out 0 10p

* VOLTAGE INJECTION PROBE
* The model draws no input current, so the voltage ratio alone is the loop gain and the
* current half of the double injection would divide by zero.
Vinj inn fb dc 0 ac 1

.control
pre_osdi $ROOT/build/cesdriveamp.osdi
set num_threads=1
op
let outdc = v(out)
echo "out_dc = $&outdc"
if abs(outdc - 4*v(inp)) < 0.05
  let idd = -i(Vdd)
  echo "idd = $&idd" > supply.par
  ac dec 20 10 1g
  let t = -v(fb)/v(inn)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt t

  * SUPPLY at out 0.3 and 2.5 V
  dc Vin 0.075 0.6251 0.55
  let last = length(v(out)) - 1
  let iddlow = -i(Vdd)[0]
  let iddhigh = -i(Vdd)[last]
  echo "idd_low = $&iddlow" >> supply.par
  echo "idd_high = $&iddhigh" >> supply.par
  let outlow = v(out)[0]
  let outhigh = v(out)[last]
  echo "out_low = $&outlow" >> supply.par
  echo "out_high = $&outhigh" >> supply.par
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
