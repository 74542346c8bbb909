* cesdriveamp loop gain, supply current and offset at out 1.65 V for the model fit
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0
Vin src 0 {vout/4}
Rs src inp 50

* TOP LEVEL, opened between the divider's tap and the core's inverting input
Xpdctl vdd vss pd en enb pdctl
Xbias vdd vss 0 en enb vbp vbpc vbn vbnc bias
Xcore vdd vss inp inn chop out vbp vbpc vbn vbnc enb core
Vdivider out top 0
Xdivider top fb 0 en vss divider
Cl out 0 10p

* DOUBLE INJECTION PROBE
Vy ny fb 0
Vinj n ny dc 0 ac 1
Vx n inn 0
Iinj 0 n dc 0 ac 0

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
if abs(outdc - 4*v(inp)) < 0.05
  let idd = -i(Vdd)
  let idivider = i(Vdivider)
  echo "idd = $&idd" > operating.par
  echo "idivider = $&idivider" >> operating.par
  echo "out = $&outdc" >> operating.par
  ac dec 20 10 1g
  let tv = -v(ny)/v(n)
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 20 10 1g
  let ti = i(Vy)/i(Vx)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt t

  * OFFSET from two settled points and SUPPLY at out 0.3 and 2.5 V, in one sweep with the
  * probe closing the loop at DC
  dc Vin 0.075 0.6251 0.05
  let last = length(v(out)) - 1
  let ina = v(inp)[1]
  let inb = v(inp)[10]
  let outa = v(out)[1]
  let outb = v(out)[10]
  echo "in_low = $&ina" >> operating.par
  echo "in_high = $&inb" >> operating.par
  echo "out_low = $&outa" >> operating.par
  echo "out_high = $&outb" >> operating.par
  let iddlow = -i(Vdd)[0]
  let iddhigh = -i(Vdd)[last]
  echo "idd_low = $&iddlow" > supply.par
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
