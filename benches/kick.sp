* cesdriveamp kick: the precharged 10 pF sampling capacitor connected to out through a kit switch
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* INPUT: out 2.5 V for the first kick, 0.3 V for the second
Vin src 0 pwl(0 0.625 7u 0.625 7.01u 0.075)
Rs src inp 50
Xdut vdd vss 0 inp out pd cesdriveamp

* SAMPLING CAPACITOR, precharged to 0.3 V, then to 2.5 V
Vpre pre 0 pwl(0 0.3 7u 0.3 7.01u 2.5)
Spre pre samp prectl 0 swpre
Vprectl prectl 0 pwl(0 1 5u 1 5.001u 0 7.02u 0 7.021u 1 12u 1 12.001u 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e13
Csamp samp 0 10p

* SAMPLING SWITCH: kit transmission gate, closed at 5.01 us and 12.01 us
XMsn out gate samp vss sg13_hv_nmos w=40u l=0.45u ng=4
XMsp out gateb samp vdd sg13_hv_pmos w=80u l=0.4u ng=8
Vgate gate 0 pwl(0 0 5.01u 0 5.011u {vdd} 7u {vdd} 7.001u 0 12.01u 0 12.011u {vdd})
Vgateb gateb 0 pwl(0 {vdd} 5.01u {vdd} 5.011u 0 7u 0 7.001u {vdd} 12.01u {vdd} 12.011u 0)

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-12
.control
set num_threads=1
save v(out) v(xdut.xcore.cn)
save @n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[ijd] @n.xdut.xcore.x1.xma.nsg13_hv_pmos[ijd] @n.xdut.xcore.x1.xmca.nsg13_hv_nmos[ijs]
tran 0.5n 14u 0 1n

* JUNCTIONS AT cn
let jsink = abs(@n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[ijd])*1e6
let jpair = abs(@n.xdut.xcore.x1.xma.nsg13_hv_pmos[ijd])*1e6
let jcasc = abs(@n.xdut.xcore.x1.xmca.nsg13_hv_nmos[ijs])*1e6
meas tran jsink_ua max jsink from=4.9u
meas tran jpair_ua max jpair from=4.9u
meas tran jcasc_ua max jcasc from=4.9u
let junction_ua = jsink_ua
if jpair_ua > junction_ua
  let junction_ua = jpair_ua
end
if jcasc_ua > junction_ua
  let junction_ua = jcasc_ua
end
meas tran cn_min_v min v(xdut.xcore.cn) from=4.9u
meas tran cn_max_v max v(xdut.xcore.cn) from=4.9u

* RECOVERY to 0.5 mV of the settled output
meas tran finalh avg v(out) from=6.5u to=7u
let errh = abs(v(out) - finalh)
meas tran lasth when errh=0.5m cross=last from=5.01u to=7u
meas tran finall avg v(out) from=13.5u to=14u
let errl = abs(v(out) - finall)
meas tran lastl when errl=0.5m cross=last from=12.01u to=14u
let recover_high_ns = (lasth - 5.01u)*1e9
let recover_low_ns = (lastl - 12.01u)*1e9
let recover_ns = recover_high_ns
if recover_low_ns > recover_ns
  let recover_ns = recover_low_ns
end
echo "junction_ua = $&junction_ua"
echo "recover_high_ns = $&recover_high_ns"
echo "recover_low_ns = $&recover_low_ns"
echo "recover_ns = $&recover_ns"
.endc
.end
