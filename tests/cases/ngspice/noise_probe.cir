noise probe for the noise readout tests
* Regenerate from this folder with: ngspice -b noise_probe.cir
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

* COMMON SOURCE WITH AN RPPD AND SWITCH LOAD
vdd vdd 0 3.3
vin in 0 dc 0.9 ac 1
rs in g 50
xm1 d g 0 0 sg13_hv_nmos w=10u l=1u ng=2
rl vdd d 2k
xr1 d x 0 rppd w=8e-6 l=41e-6 b=0
xsw x en 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
ven en 0 3.3

.option method=gear reltol=1e-4

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set sqrnoise
noise v(d) vin dec 2 1k 10meg 1
setplot previous
set filetype=ascii
write noise_probe.raw
.endc
.end
