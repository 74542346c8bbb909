.subckt bias vdd vss sgnd en enb vbp vbpc vbn vbnc

* BETA MULTIPLIER
* gm/ID 15 at 10 uA (22 on the 4x side). Moderate inversion gives a 60 mV difference of Vgs,
* well clear of the pair's offset. L 4u because the 4x drains sit on vbpi and follow vdd.
Xsingle gate gate vss vss sg13_hv_nmos w=100u l=4u ng=10
Xquad1 vbpi gate degeneration vss sg13_hv_nmos w=100u l=4u ng=10
Xquad2 vbpi gate degeneration vss sg13_hv_nmos w=100u l=4u ng=10
Xquad3 vbpi gate degeneration vss sg13_hv_nmos w=100u l=4u ng=10
Xquad4 vbpi gate degeneration vss sg13_hv_nmos w=100u l=4u ng=10
* 6.0 kohm for Iref 10 uA at tt, 2u wide for matching and 1/f noise
Xdegeneration degeneration vss vss rppd w=2u l=46.4u b=0
* gm/ID 8 at 10 uA, the core's PMOS source unit
Xmirror_left left_top vbpi vdd vdd sg13_hv_pmos w=13u l=1u ng=2
Xmirror_right right_top vbpi vdd vdd sg13_hv_pmos w=13u l=1u ng=2
* gm/ID 10 at 10 uA, the core's PMOS cascode unit
Xcascode_left gate vbpc left_top vdd sg13_hv_pmos w=10u l=0.5u
Xcascode_right vbpi vbpc right_top vdd sg13_hv_pmos w=10u l=0.5u

* VBN
* source and cascode units
Xcopy_vbn vbn_top vbpi vdd vdd sg13_hv_pmos w=13u l=1u ng=2
Xcascode_vbn vbn vbpc vbn_top vdd sg13_hv_pmos w=10u l=0.5u
* gm/ID 7 at 10 uA, the core's NMOS sink unit
Xdiode_vbn vbn vbn vss vss sg13_hv_nmos w=13.3u l=4u ng=2

* VBP
* The core's PMOS sources hang on a diode of their own, fed from vbn. Each output step
* kicks vbp through the stage-2 load's Cgd, and on vbpi that kick reached vbnc and left
* a 0.5 mV tail with a 0.2 us time constant on the settling.
Xdiode_vbp vbp_top vbp vdd vdd sg13_hv_pmos w=13u l=1u ng=2  $ source unit, 10 uA
Xcascode_vbp vbp vbpc vbp_top vdd sg13_hv_pmos w=10u l=0.5u
Xsink_vbp vbp vbn vss vss sg13_hv_nmos w=13.3u l=4u ng=2

* VBPC
* The vbpc and vbnc branches run at half a unit (5 uA), so that the block stays under its
* 70 uA budget where Iref peaks (hot, res bcs). Their resistors are twice as long.
* 91.5 kohm drops 0.47 V at tt, the headroom left to the PMOS sources. Twelve segments of
* 28.5 um, which the model counts as 356 um with the eleven bends.
Xdrop_vbpc vdd vbpc_top vss rppd w=1u l=28.5u b=11
* half a PMOS cascode unit, source 0.47 V below vdd like the core's cascodes
Xdiode_vbpc vbpc vbpc vbpc_top vdd sg13_hv_pmos w=5u l=0.5u
* half an NMOS sink unit
Xsink_vbpc vbpc vbn vss vss sg13_hv_nmos w=6.65u l=4u

* VBNC
* half source and cascode units
Xcopy_vbnc vbnc_top vbpi vdd vdd sg13_hv_pmos w=6.5u l=1u
Xcascode_vbnc vbnc_raw vbpc vbnc_top vdd sg13_hv_pmos w=5u l=0.5u
* gm/ID 18 at 5 uA, half the current density of the core's NMOS cascodes at their length. A 2.5 um
* device at their density spread cn 17 mV wider from -40 to 85 C.
Xdiode_vbnc vbnc_raw vbnc_raw vbnc_lift vss sg13_hv_nmos w=11.1u l=1u ng=2
* 79 kohm puts the cascode sources (cn) 0.35 V above sgnd at tt, 0.12 V over the sinks' Vdsat. Higher,
* the pair and the NMOS cascode run out of Vds when hot with fast NMOS at 3.0 V. Ten
* segments of 29.86 um, 310 um with the nine bends.
Xlift_vbnc vbnc_lift sgnd vss rppd w=1u l=29.86u b=9

* VBNC FILTER
* 95 kohm and 4 pF to sgnd, a pole near 0.4 MHz, and near 0.2 MHz with the 113 kohm of
* the diode branch behind it.
* Apart from its wire, nothing on the filtered node may return to vss, because vss ripple
* on vbnc moves cn and with it the amplifier's ground rejection.
Xfilter1 vbnc_raw filter_mid1 vss rppd w=0.5u l=62u b=0
Xfilter2 filter_mid1 filter_mid2 vss rppd w=0.5u l=62u b=0
Xfilter3 filter_mid2 vbnc vss rppd w=0.5u l=62u b=0
Xfilter_cap vbnc sgnd cap_cmim w=51.6u l=51.6u

* DECOUPLING
* 1.5 pF each
Xdecouple_vbp vbp vdd cap_cmim w=31.6u l=31.6u
Xdecouple_vbpc vbpc vdd cap_cmim w=31.6u l=31.6u
Xdecouple_vbn vbn vss cap_cmim w=31.6u l=31.6u

* START-UP
* 100 um of minimum-width channel keeps the pull-up between 0.2 and 0.5 uA, the only current
* left once the multiplier runs. It is one long device, not a chain of ten: the chain's inner
* nodes swung to -4.8 V on a 10 ns supply ramp (a quasi-static charge artefact of the long
* channels) and stalled ngspice. The small switch sits at the bottom, so that the pull-up's
* drain rests at vdd in power-down.
Xpullup pullup vss vdd vdd sg13_hv_pmos w=0.3u l=100u
Xpullup_switch kick enb pullup vdd sg13_hv_pmos w=0.5u l=0.4u
* a quarter of the single device, 2.5 uA against the pull-up once the multiplier runs
Xsense kick gate vss vss sg13_hv_nmos w=25u l=4u ng=3
* about 0.2 mA each at full gate drive
Xkick_vbpi vbpi kick vss vss sg13_hv_nmos w=1u l=2u
Xkick_vbpc vbpc kick vss vss sg13_hv_nmos w=1u l=2u

* POWER-DOWN
* small switches, leakage only
Xoff_kick kick enb vss vss sg13_hv_nmos w=1u l=0.45u
Xoff_gate gate enb vss vss sg13_hv_nmos w=1u l=0.45u
Xoff_vbn vbn enb vss vss sg13_hv_nmos w=1u l=0.45u
Xoff_vbpi vbpi en vdd vdd sg13_hv_pmos w=1u l=0.4u
Xoff_vbp vbp en vdd vdd sg13_hv_pmos w=1u l=0.4u
Xoff_vbpc vbpc en vdd vdd sg13_hv_pmos w=1u l=0.4u
* The switch pulls vbnc down through the filter, so that the filtered node carries no
* device to vss.
Xoff_vbnc vbnc_raw enb vss vss sg13_hv_nmos w=1u l=0.45u

.ends bias
