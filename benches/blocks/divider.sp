divider block testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/divider.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* DEVICE UNDER TEST
Xdivider out fb sgnd en vss divider

* SOURCES
Vout out 0 1.65 ac 1
Ven en 0 {vdd} ac 0
Vsgnd sgnd 0 0
Vvss vss 0 0
Btemperature temperature 0 v=temper

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set sqrnoise
set failures = 0
let boltzmann = 1.380649e-23

* RATIO, SWITCH AND RETURN CURRENT
foreach level 0.3 1.65 2.5
  alter vout dc = $level
  op
  let current = 1e9
  let current = -i(vout)
  let ratio = -1
  let ratio = v(fb)/v(out)
  let ratio_error_pct = 1e9
  let ratio_error_pct = abs(100*(4*ratio - 1))
  let half_ohm = 1e9
  let half_ohm = (v(out) - v(xdivider.rf1))/current
  let ron_ohm = 1e9
  let ron_ohm = v(xdivider.bottom)/current
  let vss_share = 1e9
  let vss_share = abs(i(vvss))/current
  echo "vout = $level"
  print current half_ohm ratio_error_pct ron_ohm vss_share
  if ratio_error_pct gt 0.15
    echo "MISS: ratio error above the switch's 0.15 % share of gain error"
    let count = $failures + 1
    set failures = "$&count"
  end
  if ron_ohm gt 2
    echo "MISS: switch on-resistance above 2 ohm"
    let count = $failures + 1
    set failures = "$&count"
  end
  if vss_share gt 1e-4
    echo "MISS: divider current reaches vss"
    let count = $failures + 1
    set failures = "$&count"
  end
end
let supply = v(en)
set supply = "$&supply"

* SWITCH GATE CAPACITANCE
alter vout dc = 1.65
alter vout acmag = 0
alter ven acmag = 1
foreach state 1 0
  let gate = $state*$supply
  set gate = "$&gate"
  alter ven dc = $gate
  ac lin 1 1meg 1meg
  let gate_pf = -1
  let gate_pf = abs(imag(i(ven)))/(2*pi*1e6)*1e12
  echo "en = $gate"
  print gate_pf
  if gate_pf lt 0
    echo "MISS: no gate capacitance"
    let count = $failures + 1
    set failures = "$&count"
  end
end
alter ven acmag = 0
alter vout acmag = 1

* POWER-DOWN LEAKAGE
alter ven dc = 0
alter vout dc = 2.5
op
let leakage_na = 1e9
let leakage_na = -i(vout)*1e9
print leakage_na
if leakage_na gt 1000
  echo "MISS: off leakage above 1 uA"
  let count = $failures + 1
  set failures = "$&count"
end
alter ven dc = $supply

* NOISE AT 100 KHZ
* The run at -2.5 V only reverses the current through every unit, to catch a flicker term
* whose sign depends on the current direction.
foreach level 2.5 -2.5
  alter vout dc = $level
  op
  let current = -i(vout)
  let ratio = v(fb)/v(out)
  let upper_ohm = (v(out) - v(fb))/(6*current)
  let lower_ohm = (v(fb) - v(xdivider.bottom))/(2*current)
  let ron_ohm = v(xdivider.bottom)/current
  let kt4 = 4*boltzmann*(v(temperature) + 273.15)
  let upper = kt4*upper_ohm*ratio^2
  let lower = kt4*lower_ohm*(1 - ratio)^2
  let switch = kt4*ron_ohm*(1 - ratio)^2
  set upper = "$&upper"
  set lower = "$&lower"
  set switch = "$&switch"
  noise v(fb) vout lin 1 100k 100k 1
  echo "vout = $level"

  * half units
  let flicker_sum = 0
  let negative = 0
  let position = 0
  foreach unit xrf1 xrf2 xrf3 xrf4 xrf5 xrf6 xrg1 xrg2
    let position = position + 1
    let thermal = -1
    let thermal = "onoise_n.xdivider.$unit[1].nr1_body thermal noise" + "onoise_n.xdivider.$unit[1].nr1_end 1 resistance thermal noise" + "onoise_n.xdivider.$unit[1].nr1_end 2 resistance thermal noise"
    let flicker = -1
    let flicker = "onoise_n.xdivider.$unit[1].nr1_body 1/f noise"
    let flicker_sum = flicker_sum + flicker
    let negative = negative + (thermal lt 0) + (flicker lt 0)
    let expected = $upper
    if position gt 6
      let expected = $lower
    end
    let thermal_to_4ktr = -1
    let thermal_to_4ktr = thermal/expected
    let flicker_nv = 1e9
    let flicker_nv = sqrt(abs(flicker))*1e9
    echo "unit = $unit"
    print thermal_to_4ktr flicker_nv
    if thermal_to_4ktr lt 0.9 or thermal_to_4ktr gt 1.1
      echo "MISS: rppd thermal noise away from 4kTR"
      let count = $failures + 1
      set failures = "$&count"
    end
  end

  * switch
  let switch_density = -1
  let switch_density = "onoise_n.xdivider.xswitch.nsg13_hv_nmos"
  let channel = -1
  let channel = "onoise_n.xdivider.xswitch.nsg13_hv_nmos_idid"
  let negative = negative + (switch_density lt 0) + (channel lt 0)
  let switch_to_4ktron = -1
  let switch_to_4ktron = switch_density/$switch
  let switch_nv = 1e9
  let switch_nv = sqrt(abs(switch_density))*1e9
  print switch_to_4ktron switch_nv
  if switch_to_4ktron lt 0.8 or switch_to_4ktron gt 1.25
    echo "MISS: switch noise away from 4kT Ron"
    let count = $failures + 1
    set failures = "$&count"
  end

  * totals at fb
  let total = -1
  let total = onoise_spectrum
  let negative = negative + (total lt 0)
  let flicker_nv = 1e9
  let flicker_nv = sqrt(abs(flicker_sum))*1e9
  let thermal_nv = 1e9
  let thermal_nv = sqrt(abs(total - flicker_sum))*1e9
  let total_nv = sqrt(abs(total))*1e9
  print flicker_nv thermal_nv total_nv negative
  if negative gt 0
    echo "MISS: negative noise density"
    let count = $failures + 1
    set failures = "$&count"
  end
  if flicker_nv gt 1.2
    echo "MISS: divider flicker above 1.2 nV/rtHz"
    let count = $failures + 1
    set failures = "$&count"
  end
  if thermal_nv gt 4.7
    echo "MISS: divider thermal noise above 4.7 nV/rtHz"
    let count = $failures + 1
    set failures = "$&count"
  end
end

echo "failures = $failures"
if $failures gt 0
  quit 1
end
quit 0
.endc
.end
