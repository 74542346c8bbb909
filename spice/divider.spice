.subckt divider out fb sgnd en vss

* RESISTOR ARRAY
* Half units in the order drawn: dummy, Rf Rf Rf, Rg Rg, Rf Rf Rf, dummy. Rf and Rg share
* their centroid, so a linear gradient leaves the ratio alone. The bodies (bn) go to vss
* because the substrate is tied to the amplifier ground, while the divider current returns
* to sgnd.
* 10 um wide: 1/f noise at the divider's 520 uA and ratio matching
* 25.4 um long: 0.667 kohm a half unit at res_typ, heads included
* The right half of Rf runs from right to left, so that it ends at fb beside Rg.
Xdummy1 sgnd sgnd vss rppd w=10u l=25.4u b=0
Xrf1 out rf1 vss rppd w=10u l=25.4u b=0
Xrf2 rf1 rf2 vss rppd w=10u l=25.4u b=0
Xrf3 rf2 rf3 vss rppd w=10u l=25.4u b=0
Xrg1 bottom rg vss rppd w=10u l=25.4u b=0
Xrg2 fb rg vss rppd w=10u l=25.4u b=0
Xrf4 rf5 fb vss rppd w=10u l=25.4u b=0
Xrf5 rf4 rf5 vss rppd w=10u l=25.4u b=0
Xrf6 rf3 rf4 vss rppd w=10u l=25.4u b=0
Xdummy2 sgnd sgnd vss rppd w=10u l=25.4u b=0

* RETURN SWITCH
* 1200 um in 120 fingers of 10 um: 1.6 ohm at ss, 85 C, 3.0 V gate drive
* 0.45 um long: minimum length, least gate charge for the on-resistance
Xswitch bottom en sgnd vss sg13_hv_nmos w=1200u l=0.45u ng=120

.ends divider
