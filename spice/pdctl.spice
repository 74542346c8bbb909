.subckt pdctl vdd vss pd en enb

* SCHMITT INPUT
* 2 um stack against the 1 um feedback device: upper trip near 0.54 vdd
Xpulldown1 lowmid pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xpulldown2 schmitt pd lowmid vss sg13_hv_nmos w=2u l=0.45u ng=1
Xfeedback_n vdd schmitt lowmid vss sg13_hv_nmos w=1u l=0.45u ng=1
* 4 um stack against the 2 um feedback device: lower trip near 0.39 vdd
Xpullup1 highmid pd vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xpullup2 schmitt pd highmid vdd sg13_hv_pmos w=4u l=0.4u ng=1
Xfeedback_p vss schmitt highmid vdd sg13_hv_pmos w=2u l=0.4u ng=1

* PREDRIVER
* 1 um and 2.5 um: light load on the Schmitt output, drives both branches
Xfirst_n pre schmitt vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xfirst_p pre schmitt vdd vdd sg13_hv_pmos w=2.5u l=0.4u ng=1

* EN DRIVER
* 5 um and 12 um: edges near 5 ns into the divider switch gate (2.8 pF) and 0.5 pF of enables
Xen_n en pre vss vss sg13_hv_nmos w=5u l=0.45u ng=1
Xen_p en pre vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2

* ENB DRIVER
* 0.6 um and 1.5 um: small stage to invert for enb
Xsecond_n drive pre vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
Xsecond_p drive pre vdd vdd sg13_hv_pmos w=1.5u l=0.4u ng=1
* 2 um and 5 um: edges near 2 ns into 0.5 pF of clamp gates
Xenb_n enb drive vss vss sg13_hv_nmos w=2u l=0.45u ng=1
Xenb_p enb drive vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1

.ends pdctl
