.subckt stage1 vdd vss inp inn out1 cn vbp vbpc vbn vbnc

* TAIL
XMt tailc vbp vdd vdd sg13_hv_pmos w=260u l=1u ng=26 $ 20 vbp units, 200 uA at gm/ID 8
XMtc tail vbpc tailc vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ 20 vbpc units, holds the tail current against the input level

* INPUT PAIR
* Bodies on the common source so the pair has no body effect near ground.
XMa cn inp tail tail sg13_hv_pmos w=800u l=1u ng=80 $ gm/ID 15 at 100 uA, L 1u and 800 um2 against 1/f noise
XMb cnd inn tail tail sg13_hv_pmos w=800u l=1u ng=80 $ matched to XMa

* SINKS
XMsa cn vbn vss vss sg13_hv_nmos w=400u l=4u ng=40 $ 30 vbn units, 300 uA, gm/ID 7 and L 4u for low thermal and 1/f noise
XMsb cnd vbn vss vss sg13_hv_nmos w=400u l=4u ng=40 $ matched to XMsa

* NMOS CASCODES
XMca out1 vbnc cn vss sg13_hv_nmos w=100u l=0.45u ng=16 $ 20 vbnc units, gm/ID 13 at 200 uA for a low-impedance cn
XMcb mg vbnc cnd vss sg13_hv_nmos w=100u l=0.45u ng=16 $ matched to XMca

* PMOS CASCODE MIRROR
XRa vdd sa vss rppd w=4u l=7.4u b=0 $ 500 ohm, 0.1 V degeneration against 1/f noise
XRb vdd sb vss rppd w=4u l=7.4u b=0 $ matched to XRa
XMma da mg sa vdd sg13_hv_pmos w=200u l=1u ng=20 $ gm/ID 7 at 200 uA
XMmb db mg sb vdd sg13_hv_pmos w=200u l=1u ng=20 $ matched to XMma
XMpa out1 vbpc da vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ 20 vbpc units
XMpb mg vbpc db vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ matched to XMpa
.ends stage1
