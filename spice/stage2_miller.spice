.subckt stage2 vdd vss out1 cn out vbp enb
* Named stage2, so a core that includes this file in place of stage2.spice takes it as is.
* cn stays unconnected.

XMn out out1 vss vss sg13_hv_nmos w=300u l=0.55u ng=30
XMl out vbp vdd vdd sg13_hv_pmos w=1365u l=1u ng=140

* MILLER COMPENSATION
* The same 5 pF as stage2, returned to out1 through Rz. Rz puts the zero on the output pole,
* Rz = (1 + (C1 + CL)/Cc)/gm2 = 430 ohm with gm2 8.7 mS (tt, out 1.65 V), C1 about 2.5 pF
* and CL about 11 pF. Below 1/gm2 (85 to 165 ohm over corners and output levels) the zero
* would stay in the right half-plane.
XRz out1 cz vss rppd w=4u l=6u b=0 $ 410 ohm at 260 ohm/sq
XCc1 out cz cap_cmim w=40.8u l=40.8u $ 2.5 pF
XCc2 out cz cap_cmim w=40.8u l=40.8u $ 2.5 pF
XC1 out1 vss cap_cmim w=36.5u l=36.5u $ 2 pF

* POWER-DOWN CLAMP
XMoff out1 enb vss vss sg13_hv_nmos w=2u l=0.45u
.ends stage2
