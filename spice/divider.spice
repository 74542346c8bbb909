.subckt divider out fb sgnd en vss

* RESISTOR ARRAY
* Order as drawn: dummy, three Rf units, Rg, dummy. The bodies (bn) go to vss because the
* substrate is tied to the amplifier ground, while the divider current returns to sgnd.
* 10 um wide: 1/f noise at the divider's 520 uA and ratio matching
* 51.075 um long: 1.333 kohm a unit at res_typ, heads included
Xdummy1 sgnd sgnd vss rppd w=10u l=51.075u b=0
Xrf1 out tap1 vss rppd w=10u l=51.075u b=0
Xrf2 tap1 tap2 vss rppd w=10u l=51.075u b=0
Xrf3 tap2 fb vss rppd w=10u l=51.075u b=0
Xrg fb bottom vss rppd w=10u l=51.075u b=0
Xdummy2 sgnd sgnd vss rppd w=10u l=51.075u b=0

* RETURN SWITCH
* 1200 um in 120 fingers of 10 um: 1.6 ohm at ss, 85 C, 3.0 V gate drive
* 0.45 um long: minimum length, least gate charge for the on-resistance
Xswitch bottom en sgnd vss sg13_hv_nmos w=1200u l=0.45u ng=120

* WIRE LOADS
* Estimates until the array is drawn
Xwire_fb fb vss cparasitic c=20f
Xwire_bottom bottom vss cparasitic c=30f

.ends divider
