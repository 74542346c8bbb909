* cesdriveamp headroom: Vds - Vdsat of every core device at out 0.3, 1.65 and 2.5 V
.include $ROOT/spice/cesdriveamp.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd 0 0

* INPUT LEVELS 0.075, 0.4125 and 0.625 V, each held 8 us
Vin src 0 pwl(0 0.075 8u 0.075 8.01u 0.4125 16u 0.4125 16.01u 0.625)
Rs src inp 50
Xdut vdd vss 0 inp out pd cesdriveamp
Cl out 0 10p

.control
set num_threads=1
save @n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[vds] @n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.x1.xmsb.nsg13_hv_nmos[vds] @n.xdut.xcore.x1.xmsb.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.x1.xmca.nsg13_hv_nmos[vds] @n.xdut.xcore.x1.xmca.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.x1.xmcb.nsg13_hv_nmos[vds] @n.xdut.xcore.x1.xmcb.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.x2.xmn.nsg13_hv_nmos[vds] @n.xdut.xcore.x2.xmn.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.x1.xmt.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmt.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmtc.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmtc.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xma.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xma.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmb.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmb.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmma.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmma.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmmb.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmmb.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmpa.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmpa.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x1.xmpb.nsg13_hv_pmos[vds] @n.xdut.xcore.x1.xmpb.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.x2.xml.nsg13_hv_pmos[vds] @n.xdut.xcore.x2.xml.nsg13_hv_pmos[vdss]
save v(out)
tran 5n 24u 0 20n

* MARGINS in mV, named after the devices
let msa = (@n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[vds] - @n.xdut.xcore.x1.xmsa.nsg13_hv_nmos[vdss])*1e3
let msb = (@n.xdut.xcore.x1.xmsb.nsg13_hv_nmos[vds] - @n.xdut.xcore.x1.xmsb.nsg13_hv_nmos[vdss])*1e3
let mca = (@n.xdut.xcore.x1.xmca.nsg13_hv_nmos[vds] - @n.xdut.xcore.x1.xmca.nsg13_hv_nmos[vdss])*1e3
let mcb = (@n.xdut.xcore.x1.xmcb.nsg13_hv_nmos[vds] - @n.xdut.xcore.x1.xmcb.nsg13_hv_nmos[vdss])*1e3
let mn = (@n.xdut.xcore.x2.xmn.nsg13_hv_nmos[vds] - @n.xdut.xcore.x2.xmn.nsg13_hv_nmos[vdss])*1e3
let mt = (@n.xdut.xcore.x1.xmt.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmt.nsg13_hv_pmos[vdss])*1e3
let mtc = (@n.xdut.xcore.x1.xmtc.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmtc.nsg13_hv_pmos[vdss])*1e3
let ma = (@n.xdut.xcore.x1.xma.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xma.nsg13_hv_pmos[vdss])*1e3
let mb = (@n.xdut.xcore.x1.xmb.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmb.nsg13_hv_pmos[vdss])*1e3
let mma = (@n.xdut.xcore.x1.xmma.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmma.nsg13_hv_pmos[vdss])*1e3
let mmb = (@n.xdut.xcore.x1.xmmb.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmmb.nsg13_hv_pmos[vdss])*1e3
let mpa = (@n.xdut.xcore.x1.xmpa.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmpa.nsg13_hv_pmos[vdss])*1e3
let mpb = (@n.xdut.xcore.x1.xmpb.nsg13_hv_pmos[vds] - @n.xdut.xcore.x1.xmpb.nsg13_hv_pmos[vdss])*1e3
let ml = (@n.xdut.xcore.x2.xml.nsg13_hv_pmos[vds] - @n.xdut.xcore.x2.xml.nsg13_hv_pmos[vdss])*1e3

let worst = 1e6
foreach at 7.9u 15.9u 23.9u
  meas tran vout find v(out) at=$at
  echo "* out $&vout V"
  foreach d msa msb mca mcb mn mt mtc ma mb mma mmb mpa mpb ml
    meas tran m find $d at=$at
    echo "* $d $&m mV"
    if m < worst
      let worst = m
    end
  end
end
echo "margin_mv = $&worst"
.endc
.end
