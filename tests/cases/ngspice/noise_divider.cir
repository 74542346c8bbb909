noise of one divider under schematic names and one under extracted names
* Regenerate from this folder with: ngspice -b noise_divider.cir
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

* SCHEMATIC NAMES
.subckt divider out fb sgnd en vss
Xdummy1 sgnd sgnd vss rppd w=10u l=25.4u b=0
Xrf out fb vss rppd w=10u l=76.2u b=0
Xrg fb bottom vss rppd w=10u l=25.4u b=0
Xdummy2 sgnd sgnd vss rppd w=10u l=25.4u b=0
Xswitch bottom en sgnd vss sg13_hv_nmos w=30u l=0.45u ng=3
.ends divider

* EXTRACTED NAMES, the switch finger by finger
.subckt divider_drawn out fb sgnd en vss
X0 bottom en sgnd vss sg13_hv_nmos w=10u l=0.45u
X1 out fb vss rppd w=10u l=76.2u b=0
X2 sgnd en bottom vss sg13_hv_nmos w=10u l=0.45u
X3 sgnd sgnd vss rppd w=10u l=25.4u b=0
X4 fb bottom vss rppd w=10u l=25.4u b=0
X5 bottom en sgnd vss sg13_hv_nmos w=10u l=0.45u
X6 sgnd sgnd vss rppd w=10u l=25.4u b=0
.ends divider_drawn

vout out 0 dc 2.5 ac 1
ven en 0 3.3
xdiv out fb 0 en 0 divider
xdrawn out fb_drawn 0 en 0 divider_drawn

.option method=gear reltol=1e-4

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(fb) vout dec 2 1k 10meg 1
setplot previous
write noise_schematic.raw
noise v(fb_drawn) vout dec 2 1k 10meg 1
setplot previous
write noise_drawn.raw
.endc
.end
