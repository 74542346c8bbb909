* cesdriveamp headroom: Vds - Vdsat of every core device at out 0.3, 1.65 and 2.5 V, from nets

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0
.param chop_high=0
Vchop chop 0 {chop_high*vdd}

* INPUT LEVELS 0.075, 0.4125 and 0.625 V, each held 8 us
Vin src 0 pwl(0 0.075 8u 0.075 8.01u 0.4125 16u 0.4125 16.01u 0.625)
Rs src inp 50

* TOP LEVEL
* The blocks are placed here rather than through the top level, so that the probes of the
* core's inner nets find the extracted core's nets too.
Xpdctl vdd vss pd en enb pdctl
Xbias vdd vss 0 en enb vbp vbpc vbn vbnc bias
Xcore vdd vss inp inn chop out vbp vbpc vbn vbnc enb core
Xdivider out inn 0 en vss divider
Cl out 0 10p

* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) v(vbp) v(vbpc) v(vbn) v(vbnc)
save v(xcore.out1) v(xcore.cn) v(xcore.x1.cnd) v(xcore.x1.tail) v(xcore.x1.tailc)
save v(xcore.x1.mg) v(xcore.x1.da) v(xcore.x1.db) v(xcore.x1.sa) v(xcore.x1.sb)
save v(xcore.x1.ga) v(xcore.x1.gb) v(xcore.x1.na) v(xcore.x1.nb) v(xcore.x1.pa) v(xcore.x1.pb)
save v(xcore.x1.md) v(xcore.x1.lv)
tran 5n 24u 0 20n

* NETS for python/post_op.py
let out1 = v(xcore.out1)
let cn = v(xcore.cn)
let cnd = v(xcore.x1.cnd)
let tail = v(xcore.x1.tail)
let tailc = v(xcore.x1.tailc)
let mg = v(xcore.x1.mg)
let da = v(xcore.x1.da)
let db = v(xcore.x1.db)
let sa = v(xcore.x1.sa)
let sb = v(xcore.x1.sb)
let ga = v(xcore.x1.ga)
let gb = v(xcore.x1.gb)
let na = v(xcore.x1.na)
let nb = v(xcore.x1.nb)
let pa = v(xcore.x1.pa)
let pb = v(xcore.x1.pb)
let md = v(xcore.x1.md)
let lv = v(xcore.x1.lv)
let vdd = v(vdd)
let inp = v(inp)
let inn = v(inn)
let out = v(out)
let vbp = v(vbp)
let vbpc = v(vbpc)
let vbn = v(vbn)
let vbnc = v(vbnc)
set wr_singlescale
set wr_vecnames
wrdata op.txt vdd inp inn out vbp vbpc vbn vbnc out1 cn cnd tail tailc mg da db sa sb ga gb na nb pa pb md lv
.endc
.end
