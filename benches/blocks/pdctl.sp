pdctl block testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/divider.spice
.include ../../spice/pdctl.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* DEVICE UNDER TEST
Xpdctl vdd vss pd en enb pdctl

* LOADS
Xdivider out fb sgnd en vss divider
* 18.2 um square: 0.5 pF of clamp and enable gates at cap_typ
Xclamps_en en vss cap_cmim w=18.2u l=18.2u
Xclamps_enb enb vss cap_cmim w=18.2u l=18.2u

* SOURCES
* Slow triangle for the thresholds, then one pulse with 10 ns edges, each followed by a quiet
* interval for the static current.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vsgnd sgnd 0 0
Vout out 0 1.65
Vdrive drive 0 pwl(0 0 2u 0 22u {vdd} 24u {vdd} 44u 0 50u 0 50.01u {vdd} 60u {vdd} 60.01u 0)
Rsource drive pd 1k

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set failures = 0
save pd drive en enb xpdctl.schmitt vdd i(vvdd)
tran 1n 70u 0 5n

let supply = 0
let supply = v(vdd)[0]
if supply lt 2.9
  echo "MISS: no transient result"
  quit 1
end
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply
set supply = "$&supply"
set low = "$&low"
set middle = "$&middle"
set high = "$&high"

* THRESHOLDS
let threshold_rise_v = -1
let threshold_fall_v = -1
meas tran threshold_rise_v find v(pd) when v(xpdctl.schmitt)=$middle fall=1
meas tran threshold_fall_v find v(pd) when v(xpdctl.schmitt)=$middle rise=1
let hysteresis_v = threshold_rise_v - threshold_fall_v
let rise_fraction = threshold_rise_v/supply
let fall_fraction = threshold_fall_v/supply
print threshold_rise_v threshold_fall_v hysteresis_v
if rise_fraction gt 0.7 or fall_fraction lt 0.3 or hysteresis_v lt 0.2
  echo "MISS: thresholds outside 0.3 to 0.7 of vdd or hysteresis under 0.2 V"
  let count = $failures + 1
  set failures = "$&count"
end

* EDGES
let en_fall_ns = 1e9
let en_rise_ns = 1e9
let enb_rise_ns = 1e9
let enb_fall_ns = 1e9
let en_delay_ns = 1e9
let enb_delay_ns = 1e9
meas tran en_fall_ns trig v(en) val=$high fall=1 td=49u targ v(en) val=$low fall=1 td=49u
meas tran en_rise_ns trig v(en) val=$low rise=1 td=59u targ v(en) val=$high rise=1 td=59u
meas tran enb_rise_ns trig v(enb) val=$low rise=1 td=49u targ v(enb) val=$high rise=1 td=49u
meas tran enb_fall_ns trig v(enb) val=$high fall=1 td=59u targ v(enb) val=$low fall=1 td=59u
meas tran en_delay_ns trig v(drive) val=$middle rise=1 td=49u targ v(en) val=$middle fall=1 td=49u
meas tran enb_delay_ns trig v(drive) val=$middle rise=1 td=49u targ v(enb) val=$middle rise=1 td=49u
let en_fall_ns = en_fall_ns*1e9
let en_rise_ns = en_rise_ns*1e9
let enb_rise_ns = enb_rise_ns*1e9
let enb_fall_ns = enb_fall_ns*1e9
let en_delay_ns = en_delay_ns*1e9
let enb_delay_ns = enb_delay_ns*1e9
print en_rise_ns en_fall_ns enb_rise_ns enb_fall_ns en_delay_ns enb_delay_ns
let slowest = max(max(en_rise_ns, en_fall_ns), max(enb_rise_ns, enb_fall_ns))
let fastest = min(min(en_rise_ns, en_fall_ns), min(enb_rise_ns, enb_fall_ns))
if slowest gt 20 or fastest le 0
  echo "MISS: en or enb edge slower than 20 ns"
  let count = $failures + 1
  set failures = "$&count"
end

* STATIC CURRENT AND LEVELS
let powerdown_ua = 1e9
let running_ua = 1e9
meas tran powerdown_ua avg i(vvdd) from=55u to=59u
meas tran running_ua avg i(vvdd) from=65u to=69u
let powerdown_ua = abs(powerdown_ua)*1e6
let running_ua = abs(running_ua)*1e6
print powerdown_ua running_ua
if powerdown_ua gt 0.1 or running_ua gt 0.1
  echo "MISS: static supply current above 0.1 uA"
  let count = $failures + 1
  set failures = "$&count"
end
let en_powerdown = 1e9
let enb_powerdown = -1
let en_running = -1
let enb_running = 1e9
meas tran en_powerdown find v(en) at=59u
meas tran enb_powerdown find v(enb) at=59u
meas tran en_running find v(en) at=69u
meas tran enb_running find v(enb) at=69u
if en_powerdown gt $low or enb_powerdown lt $high or en_running lt $high or enb_running gt $low
  echo "MISS: en or enb at the wrong level"
  let count = $failures + 1
  set failures = "$&count"
end

echo "failures = $failures"
if $failures gt 0
  quit 1
end
quit 0
.endc
.end
