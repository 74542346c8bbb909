.subckt stage2 vdd vss out1 cn out vbp enb

XMn out out1 vss vss sg13_hv_nmos w=300u l=0.55u ng=30 $ Vdsat 0.21 V at 1 mA, ss_hot; L 0.55u lifts out1 over the NMOS cascode at out 2.5 V, hot
XMl out vbp vdd vdd sg13_hv_pmos w=1365u l=1u ng=140 $ 105 vbp units, 1.05 mA

* COMPENSATION
* Cc returns to cn, the cascode's low-impedance source, never to out1.
XCc1 out cn cap_cmim w=43u l=43u $ 2.78 pF
XCc2 out cn cap_cmim w=43u l=43u $ 2.78 pF
XC1 out1 vss cap_cmim w=31.6u l=31.6u $ 1.5 pF, damps the non-dominant pair

* POWER-DOWN CLAMP
XMoff out1 enb vss vss sg13_hv_nmos w=2u l=0.45u $ holds out1 low in power-down, leakage only
.ends stage2
