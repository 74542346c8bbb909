* cesdriveamp kick: the precharged 10 pF sampling capacitor connected to out through a kit switch

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0

* INPUT: out 2.5 V for the first kick, 0.3 V for the second
Vin src 0 pwl(0 0.625 0.6u 0.625 0.61u 0.075)
Rs src inp 50
Xdut vdd vss 0 inp out pd chop cesdriveamp

* SAMPLING CAPACITOR, precharged to 0.3 V, then to 2.5 V
Vpre pre 0 pwl(0 0.3 0.6u 0.3 0.61u 2.5)
Spre pre samp prectl 0 swpre
Vprectl prectl 0 pwl(0 1 0.05u 1 0.051u 0 0.62u 0 0.621u 1 0.75u 1 0.751u 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e13
Csamp samp 0 10p

* SAMPLING SWITCH: kit transmission gate, closed at 0.11 us and 0.81 us
XMsn out gate samp vss sg13_hv_nmos w=40u l=0.45u ng=4
XMsp out gateb samp vdd sg13_hv_pmos w=80u l=0.4u ng=8
Vgate gate 0 pwl(0 0 0.11u 0 0.111u {vdd} 0.6u {vdd} 0.601u 0 0.81u 0 0.811u {vdd})
Vgateb gateb 0 pwl(0 {vdd} 0.11u {vdd} 0.111u 0 0.6u 0 0.601u {vdd} 0.81u {vdd} 0.811u 0)

.option reltol=1e-5 vntol=1e-7 abstol=1e-12
.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
save v(out) v(inp)
tran 0.5n 1.3u 0 1n
linearize v(out) v(inp)
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(out) v(inp)
.endc
.end
