bias block testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/bias.spice

.param vdd=3.3 tramp=1e-6
.param tdown={tramp + 20u} trelease={tdown + 20u} tripple={trelease + 20u} tstop={tripple + 6u}
.csparam tramp={tramp}
.csparam tdown={tdown}
.csparam trelease={trelease}
.csparam tripple={tripple}
.csparam tstop={tstop}
.option method=gear reltol=1e-4

* DEVICE UNDER TEST
Vblock vdd vdd_block 0
Xbias vdd_block vss sgnd en enb vbp vbpc vbn vbnc bias

* SUPPLY, GROUNDS AND POWER-DOWN
* en follows the supply ramp. pd is asserted at tdown and released at trelease, so the
* release starts from the state that power-down leaves behind.
Vsupply vdd 0 pwl 0 0 {tramp} {vdd}
Vground vss 0 dc 0 sin 0 10m 1meg {tripple}
Vsignal_ground sgnd 0 0
Ven en 0 pwl 0 0 {tramp} {vdd} {tdown} {vdd} {tdown + 1n} 0 {trelease} 0 {trelease + 1n} {vdd}
Venb enb vss pwl 0 0 {tdown} 0 {tdown + 1n} {vdd} {trelease} {vdd} {trelease + 1n} 0

* STAGE-1 TAIL
* The two resistors stand in for the balanced input pair.
Xtail tail_top vbp vdd vdd sg13_hv_pmos w=260u l=1u ng=40
Xtail_cascode tail vbpc tail_top vdd sg13_hv_pmos w=200u l=0.5u ng=20
Vtail tail tail_split 0
Rhalf1 tail_split cn1 8k
Rhalf2 tail_split cn2 8k

* STAGE-1 SINKS AND CASCODES
Vsink1 cn1 sink1 0
Vsink2 cn2 sink2 0
Xsink1 sink1 vbn vss vss sg13_hv_nmos w=400u l=4u ng=40
Xsink2 sink2 vbn vss vss sg13_hv_nmos w=400u l=4u ng=40
Xcascode1 drain1 vbnc cn1 vss sg13_hv_nmos w=100u l=0.45u ng=20
Xcascode2 drain2 vbnc cn2 vss sg13_hv_nmos w=100u l=0.45u ng=20
* Fixed drain voltages ramp with the supply, so that no drain junction is forward biased
* while vdd is still low.
Vdrain1 drain1 0 pwl 0 0 {tramp} 0.8
Vdrain2 drain2 0 pwl 0 0 {tramp} 0.8

* STAGE-1 MIRROR CASCODES
* Each carries its NMOS cascode's current, as in the core. The 100 Mohm resistors keep the
* sources defined while no current flows.
Fmirror1 vdd mirror1 Vdrain1 -1
Fmirror2 vdd mirror2 Vdrain2 -1
Rfloat1 mirror1 vdd 100meg
Rfloat2 mirror2 vdd 100meg
Xmirror_cascode1 mirror_drain vbpc mirror1 vdd sg13_hv_pmos w=200u l=0.5u ng=20
Xmirror_cascode2 mirror_drain vbpc mirror2 vdd sg13_hv_pmos w=200u l=0.5u ng=20
Vmirror_drain mirror_drain 0 pwl 0 0 {tramp} 1.5

* REFERENCE COPY
* One NMOS sink unit on vbn, its drain held at the level of cn, carries the reference current
* outside the block.
Xreference reference vbn vss vss sg13_hv_nmos w=13.3u l=4u ng=2
Vreference reference_hold reference 0
Vreference_hold reference_hold 0 0.35

* STAGE-2 LOAD
Xload load vbp vdd vdd sg13_hv_pmos w=1365u l=1u ng=210
Vload load 0 pwl 0 0 {tramp} 1.65

.save v(vdd) v(vss) v(sgnd) v(vbp) v(vbpc) v(vbn) v(vbnc) v(cn1) v(tail_top) v(mirror1)
.save i(vblock) i(vtail) i(vload) i(vsink1) i(vsink2) i(vdrain1) i(vdrain2) i(vreference)
.save v(xbias.right_top) v(xbias.kick)

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set failures = 0
tran 2n $&tstop 0 20n

let iref = i(vreference)
let tail = i(vtail)
let load = i(vload)
let sink = i(vsink1)
let cascode = -i(vdrain1)
let block = i(vblock)
let cn = v(cn1) - v(sgnd)

* WAKE AFTER THE SUPPLY RAMP AND AFTER PD RELEASE
* Wake ends where Iref last leaves a 1 % band around its final value. outputs_wake_us does
* the same for the slowest of the copied currents, which also waits for the vbnc filter.
foreach phase 1 2
  if $phase = 1
    echo "supply ramp of $&tramp s"
    let start = tramp
    let begin = 0
    let final = tdown - 0.5u
  else
    echo "pd release"
    let start = trelease
    let begin = trelease
    let final = tripple - 0.5u
  end
  let outputs_wake_us = 0
  let first = 1
  foreach signal iref tail load sink cascode
    let settled = 0
    meas tran settled find $signal at=$&final
    let window = (time ge begin) * (time le final)
    let outside = abs($signal - settled) gt 0.01*abs(settled)
    let exit = vecmax(time*outside*window)
    let signal_wake_us = (exit - start)*1e6
    if signal_wake_us < 0
      let signal_wake_us = 0
    end
    if (exit > final - 0.1u) or (abs(settled) < 1u)
      echo "MISS: $signal never settled into its band, or settled below 1 uA"
      let signal_wake_us = 1e9
      let count = $failures + 1
      set failures = "$&count"
    end
    if first = 1
      let wake_us = signal_wake_us
      let first = 0
    else
      if signal_wake_us > outputs_wake_us
        let outputs_wake_us = signal_wake_us
      end
    end
  end
  print wake_us outputs_wake_us
  if wake_us > 10
    echo "MISS: wake above the 10 us of the start-up row"
    let count = $failures + 1
    set failures = "$&count"
  end
end

* SETTLED BIAS
let at = tdown - 0.5u
let iref_amp = 0
let tail_amp = 0
let load_amp = 0
let sink1_amp = 0
let sink2_amp = 0
let cascode1_amp = 0
let block_amp = 1e9
let kick_node = 1e9
let vbp_v = -1
let vbpc_v = -1
let vbn_v = -1
let vbnc_v = -1
let cn_v = -1
let supply_v = 0
let source_node = 1e9
let tail_node = 1e9
let mirror_node = 1e9
meas tran iref_amp find iref at=$&at
meas tran tail_amp find tail at=$&at
meas tran load_amp find load at=$&at
meas tran sink1_amp find i(vsink1) at=$&at
meas tran sink2_amp find i(vsink2) at=$&at
meas tran cascode1_amp find cascode at=$&at
meas tran vbp_v find v(vbp) at=$&at
meas tran vbpc_v find v(vbpc) at=$&at
meas tran vbn_v find v(vbn) at=$&at
meas tran vbnc_v find v(vbnc) at=$&at
meas tran cn_v find cn at=$&at
meas tran block_amp find block at=$&at
meas tran kick_node find v(xbias.kick) at=$&at
meas tran supply_v find v(vdd) at=$&at
meas tran source_node find v(xbias.right_top) at=$&at
meas tran tail_node find v(tail_top) at=$&at
meas tran mirror_node find v(mirror1) at=$&at
let iref_ua = iref_amp*1e6
let tail_ua = tail_amp*1e6
let load_ua = load_amp*1e6
let sink1_ua = sink1_amp*1e6
let sink2_ua = sink2_amp*1e6
let cascode1_ua = cascode1_amp*1e6
let block_ua = block_amp*1e6
let kick_mv = kick_node*1e3
let source_headroom = supply_v - source_node
let tail_headroom = supply_v - tail_node
let mirror_headroom = supply_v - mirror_node
print iref_ua tail_ua load_ua sink1_ua sink2_ua cascode1_ua
print vbp_v vbpc_v vbn_v vbnc_v cn_v
print source_headroom tail_headroom mirror_headroom
print block_ua kick_mv
if iref_ua < 1
  echo "MISS: the multiplier did not start"
  let count = $failures + 1
  set failures = "$&count"
end
* The sense device holds the kick node down against the pull-up once the multiplier runs.
* Above 0.1 V the kick devices would start to draw current from vbpi and vbpc.
if kick_mv > 100
  echo "MISS: kick node above 0.1 V in normal operation"
  let count = $failures + 1
  set failures = "$&count"
end
if source_headroom < 0.39 or source_headroom > 0.51
  echo "MISS: PMOS source headroom outside 0.45 V +/- 60 mV"
  let count = $failures + 1
  set failures = "$&count"
end
if mirror_headroom < 0.42
  echo "MISS: mirror headroom below the 0.42 V the stage-1 mirror needs"
  let count = $failures + 1
  set failures = "$&count"
end
if block_ua > 70
  echo "MISS: block current above the 70 uA bias budget"
  let count = $failures + 1
  set failures = "$&count"
end

* POWER-DOWN
let at = trelease - 0.5u
let down_amp = 1e9
let down_vbp_node = 1e9
let down_vbpc_node = 1e9
let down_vbn = 1e9
let down_vbnc = 1e9
meas tran down_amp find block at=$&at
meas tran down_vbp_node find v(vbp) at=$&at
meas tran down_vbpc_node find v(vbpc) at=$&at
meas tran down_vbn find v(vbn) at=$&at
meas tran down_vbnc find v(vbnc) at=$&at
let down_ua = down_amp*1e6
let down_vbp = supply_v - down_vbp_node
let down_vbpc = supply_v - down_vbpc_node
print down_ua down_vbp down_vbpc down_vbn down_vbnc
if abs(down_ua) > 1
  echo "MISS: power-down current above 1 uA"
  let count = $failures + 1
  set failures = "$&count"
end
if abs(down_vbp) > 0.01 or abs(down_vbpc) > 0.01 or abs(down_vbn) > 0.01 or abs(down_vbnc) > 0.01
  echo "MISS: a bias line is not clamped in power-down"
  let count = $failures + 1
  set failures = "$&count"
end

* VSS RIPPLE ON CN
* 10 mV at 1 MHz on vss alone, read over the last four cycles. Both figures are relative to
* the ripple on vss.
let from = tripple + 2u
let ripple_vss = 0
let ripple_cn = 0
let ripple_vbnc = 0
meas tran ripple_vss pp v(vss) from=$&from to=$&tstop
meas tran ripple_cn pp cn from=$&from to=$&tstop
meas tran ripple_vbnc pp v(vbnc) from=$&from to=$&tstop
if ripple_vss < 0.015 or ripple_cn <= 0 or ripple_vbnc <= 0
  echo "MISS: ripple not measured"
  let count = $failures + 1
  set failures = "$&count"
else
  let cn_ripple_db = 20*log10(ripple_cn/ripple_vss)
  let vbnc_ripple_db = 20*log10(ripple_vbnc/ripple_vss)
  print cn_ripple_db vbnc_ripple_db
end

echo "failures = $failures"
if $failures gt 0
  quit 1
end
quit 0
.endc
.end
