* cesdriveamp loop gain in the gain-of-4 loop with 10 pF, double injection at the inverting input
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
.param chop_high=0
Vchop chop 0 {chop_high*vdd}
Vin src 0 {vout/4}
Rs src inp 50

* TOP LEVEL, opened between the divider's tap and the core's inverting input
Xpdctl vdd vss pd en enb pdctl
Xbias vdd vss 0 en enb vbp vbpc vbn vbnc bias
Xcore vdd vss inp inn chop out vbp vbpc vbn vbnc enb core
Xdivider out fb 0 en vss divider
Cl out 0 10p

* DOUBLE INJECTION PROBE
Vy ny fb 0
Vinj n ny dc 0 ac 1
Vx n inn 0
Iinj 0 n dc 0 ac 0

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
if abs(outdc - 4*v(inp)) < 0.05
  ac dec 20 1 3g
  let tv = -v(ny)/v(n)
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 20 1 3g
  let ti = i(Vy)/i(Vx)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt t
else
  echo "operating point off: out $&outdc V"
end
.endc
.end
