* cesdriveamp kick: the precharged 10 pF sampling capacitor connected to out through a kit switch

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vchop chop 0 0

* INPUT: out 2.5 V for the first kick, 0.3 V for the second
Vin src 0 pwl(0 0.625 4.5u 0.625 4.51u 0.075)
Rs src inp 50

* TOP LEVEL
* The blocks are placed here so that the probes of cn, cnd and tail find the extracted core's
* nets too.
Xpdctl vdd vss pd en enb pdctl
Xbias vdd vss 0 en enb vbp vbpc vbn vbnc bias
Xcore vdd vss inp inn chop out vbp vbpc vbn vbnc enb core
Xdivider out inn 0 en vss divider

* SAMPLING CAPACITOR, precharged to 0.3 V, then to 2.5 V
Vpre pre 0 pwl(0 0.3 4.5u 0.3 4.51u 2.5)
Spre pre samp prectl 0 swpre
Vprectl prectl 0 pwl(0 1 3u 1 3.001u 0 4.52u 0 4.521u 1 6.5u 1 6.501u 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e13
Csamp samp 0 10p

* SAMPLING SWITCH: kit transmission gate, closed at 3.01 us and 6.51 us
XMsn out gate samp vss sg13_hv_nmos w=40u l=0.45u ng=4
XMsp out gateb samp vdd sg13_hv_pmos w=80u l=0.4u ng=8
Vgate gate 0 pwl(0 0 3.01u 0 3.011u {vdd} 4.5u {vdd} 4.501u 0 6.51u 0 6.511u {vdd})
Vgateb gateb 0 pwl(0 {vdd} 3.01u {vdd} 3.011u 0 4.5u 0 4.501u {vdd} 6.51u {vdd} 6.511u 0)

* FORWARD BIAS AT THE FOLDING NODES
* The pair's P+ drains sit in its well on tail, the sinks' N+ drains and the cascodes' N+
* sources on the substrate at vss.
Bpair fpair 0 v = max(v(xcore.cn) - v(xcore.x1.tail), v(xcore.x1.cnd) - v(xcore.x1.tail))
Bsub fsub 0 v = max(-v(xcore.cn), -v(xcore.x1.cnd))

* JUNCTION REPLICAS
* Copies of one device of each kind outside the circuit, sized as in stage1, with the kit's own
* junction areas.
* The driven terminal also drives the gate, so the channel stays off and only the junction
* conducts. Their currents are what the circuit's junctions carry at the same forward bias.
Epair npair 0 fpair 0 1
XRpair npair npair 0 0 sg13_hv_pmos w=800u l=1u ng=80
Esub nsub 0 fsub 0 -1
XRsink nsub nsub 0 0 sg13_hv_nmos w=400u l=4u ng=40
XRcasc 0 nsub nsub 0 sg13_hv_nmos w=100u l=0.45u ng=16

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-12
* KLU instead of Sparse 1.3: on the extracted core's 600 fingers Sparse refactored at
* every iteration and ran up to 16 times slower. KLU is kept out of .noise, where it fails.
.option klu
* A 1 Gohm shunt on every node gives the pair's gates a DC path while the operating point
* is searched. An iteration with both input switches off leaves them floating, and the
* extracted chopped core then found no operating point at some corners.
.option rshunt=1e9
.control
set num_threads=1
save v(out) v(inp) v(fpair) v(fsub)
save @n.xrpair.nsg13_hv_pmos[ijd] @n.xrsink.nsg13_hv_nmos[ijd] @n.xrcasc.nsg13_hv_nmos[ijs]
tran 0.5n 8u 0 1n

* FORWARD BIAS AND JUNCTION CURRENT
meas tran pair_forward_v max v(fpair) from=2.9u
meas tran sub_forward_v max v(fsub) from=2.9u
let forward_v = max(pair_forward_v, sub_forward_v)
let jpair = abs(@n.xrpair.nsg13_hv_pmos[ijd])*1e6
let jsink = abs(@n.xrsink.nsg13_hv_nmos[ijd])*1e6
let jcasc = abs(@n.xrcasc.nsg13_hv_nmos[ijs])*1e6
meas tran jpair_ua max jpair from=2.9u
meas tran jsink_ua max jsink from=2.9u
meas tran jcasc_ua max jcasc from=2.9u
let junction_ua = max(jpair_ua, jsink_ua + jcasc_ua)

* RECOVERY to 0.5 mV of the settled output
* An output that missed four times the input has not recovered, and gets the whole window.
meas tran finalh avg v(out) from=4u to=4.5u
meas tran inh avg v(inp) from=4u to=4.5u
let errh = abs(v(out) - finalh)
meas tran lasth when errh=0.5m cross=last from=3.01u to=4.5u
meas tran finall avg v(out) from=7.5u to=8u
meas tran inl avg v(inp) from=7.5u to=8u
let errl = abs(v(out) - finall)
meas tran lastl when errl=0.5m cross=last from=6.51u to=8u
let recover_high_ns = (lasth - 3.01u)*1e9
let recover_low_ns = (lastl - 6.51u)*1e9
if abs(finalh - 4*inh) > 5m
  echo "* output at $&finalh V after the first kick, expected four times $&inh V"
  let recover_high_ns = (4.5u - 3.01u)*1e9
end
if abs(finall - 4*inl) > 5m
  echo "* output at $&finall V after the second kick, expected four times $&inl V"
  let recover_low_ns = (8u - 6.51u)*1e9
end
let recover_ns = max(recover_high_ns, recover_low_ns)
echo "pair_forward_v = $&pair_forward_v"
echo "sub_forward_v = $&sub_forward_v"
echo "forward_v = $&forward_v"
echo "jpair_ua = $&jpair_ua"
echo "jsink_ua = $&jsink_ua"
echo "jcasc_ua = $&jcasc_ua"
echo "junction_ua = $&junction_ua"
echo "recover_high_ns = $&recover_high_ns"
echo "recover_low_ns = $&recover_low_ns"
echo "recover_ns = $&recover_ns"
.endc
.end
