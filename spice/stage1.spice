.subckt stage1 vdd vss inp inn chop out1 cn vbp vbpc vbn vbnc

* TAIL
XMt tailc vbp vdd vdd sg13_hv_pmos w=260u l=1u ng=26 $ 20 vbp units, 200 uA at gm/ID 8
XMtc tail vbpc tailc vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ 20 vbpc units, holds the tail current against the input level

* INPUT CHOPPER
* Break before make, so that inp is never shorted to the feedback input. The pair's gates hold
* their charge through the gap.
XSia ga phase_a inp vss sg13_hv_nmos w=60u l=0.45u ng=6 $ 42 ohm at ss_hot with inp at 0.625 V, under the 50 ohm budget
XSib gb phase_a inn vss sg13_hv_nmos w=60u l=0.45u ng=6 $ matched to XSia
XSic ga phase_b inn vss sg13_hv_nmos w=60u l=0.45u ng=6 $ matched to XSia
XSid gb phase_b inp vss sg13_hv_nmos w=60u l=0.45u ng=6 $ matched to XSia

* INPUT PAIR
* Bodies on the common source so the pair has no body effect near ground.
XMa na ga tail tail sg13_hv_pmos w=800u l=1u ng=80 $ gm/ID 15 at 100 uA, L 1u and 800 um2 against 1/f noise
XMb nb gb tail tail sg13_hv_pmos w=800u l=1u ng=80 $ matched to XMa

* SINKS
XMsa na vbn vss vss sg13_hv_nmos w=400u l=4u ng=40 $ 30 vbn units, 300 uA, gm/ID 7 and L 4u for low thermal and 1/f noise
XMsb nb vbn vss vss sg13_hv_nmos w=400u l=4u ng=40 $ matched to XMsa

* FOLDING CHOPPER
* Make before break, because a cascode whose source floats for a moment lets the loop slew.
XSfa cn fold_a na vss sg13_hv_nmos w=120u l=0.45u ng=12 $ 18 ohm at ss_hot, 4 mV at the cascode's 200 uA
XSfb cnd fold_a nb vss sg13_hv_nmos w=120u l=0.45u ng=12 $ matched to XSfa
XSfc cn fold_b nb vss sg13_hv_nmos w=120u l=0.45u ng=12 $ matched to XSfa
XSfd cnd fold_b na vss sg13_hv_nmos w=120u l=0.45u ng=12 $ matched to XSfa

* NMOS CASCODES
* Both drains sit near out1: the mirror side's cascode works into the leveller below instead of
* mg. Drains 1.5 V apart moved cn 29 mV against cnd, an offset that chopping keeps.
XMca out1 vbnc cn vss sg13_hv_nmos w=222u l=1u ng=16 $ 20 vbnc units at gm/ID 13, L 1u for twice the intrinsic gain of 0.45u
XMcb md vbnc cnd vss sg13_hv_nmos w=222u l=1u ng=16 $ matched to XMca

* LEVELLER
* The follower lifts out1 by a PMOS Vgs and the leveller drops it by an NMOS Vgs, so md follows
* out1 over level and corner.
XMcl mg lv md vss sg13_hv_nmos w=100u l=0.45u ng=8 $ gm/ID 13 at 200 uA, keeps mg off md
XMfs lv vbp vdd vdd sg13_hv_pmos w=13u l=1u $ one vbp unit, 10 uA
XMf vss out1 lv lv sg13_hv_pmos w=12u l=1u $ Vgs matches XMcl's at tt, md within 6 mV of out1

* PMOS CASCODE MIRROR
XRa vdd sa vss rppd w=4u l=7.4u b=0 $ 500 ohm, 0.1 V degeneration against 1/f noise
XRb vdd sb vss rppd w=4u l=7.4u b=0 $ matched to XRa
XMma da mg sa vdd sg13_hv_pmos w=200u l=1u ng=20 $ gm/ID 7 at 200 uA
XMmb db mg sb vdd sg13_hv_pmos w=200u l=1u ng=20 $ matched to XMma

* MIRROR CHOPPER
* Make before break like the folding chopper. The phase that turns an NMOS switch off turns the
* PMOS switch of the same state on, so the two phases serve both choppers.
XSma pa phase_b da vdd sg13_hv_pmos w=460u l=0.45u ng=46 $ 19 ohm at ss_hot with da at 2.5 V
XSmb pb phase_b db vdd sg13_hv_pmos w=460u l=0.45u ng=46 $ matched to XSma
XSmc pa phase_a db vdd sg13_hv_pmos w=460u l=0.45u ng=46 $ matched to XSma
XSmd pb phase_a da vdd sg13_hv_pmos w=460u l=0.45u ng=46 $ matched to XSma

XMpa out1 vbpc pa vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ 20 vbpc units
XMpb mg vbpc pb vdd sg13_hv_pmos w=200u l=0.5u ng=20 $ matched to XMpa

* PHASE DRIVER
* chop low is state a, chop high state b. The delayed copy of chop spans the gap between the
* two NOR gates, so that phase_a and phase_b are never high together.
XIin_n chop_b chop vss vss sg13_hv_nmos w=1u l=0.45u
XIin_p chop_b chop vdd vdd sg13_hv_pmos w=2u l=0.45u
XIc_n chop_i chop_b vss vss sg13_hv_nmos w=1u l=0.45u
XIc_p chop_i chop_b vdd vdd sg13_hv_pmos w=2u l=0.45u
XId1_n chop_db chop_i vss vss sg13_hv_nmos w=1u l=2u $ long channel sets the gap
XId1_p chop_db chop_i vdd vdd sg13_hv_pmos w=2u l=2u
XId2_n chop_d chop_db vss vss sg13_hv_nmos w=1u l=2u
XId2_p chop_d chop_db vdd vdd sg13_hv_pmos w=2u l=2u

* phase_a_raw = NOR(chop, chop delayed), phase_b_raw = NOR(chop_b, chop_b delayed)
XNa_n1 phase_a_raw chop_i vss vss sg13_hv_nmos w=1u l=0.45u
XNa_n2 phase_a_raw chop_d vss vss sg13_hv_nmos w=1u l=0.45u
XNa_p1 nor_a chop_i vdd vdd sg13_hv_pmos w=4u l=0.45u
XNa_p2 phase_a_raw chop_d nor_a vdd sg13_hv_pmos w=4u l=0.45u
XNb_n1 phase_b_raw chop_b vss vss sg13_hv_nmos w=1u l=0.45u
XNb_n2 phase_b_raw chop_db vss vss sg13_hv_nmos w=1u l=0.45u
XNb_p1 nor_b chop_b vdd vdd sg13_hv_pmos w=4u l=0.45u
XNb_p2 phase_b_raw chop_db nor_b vdd sg13_hv_pmos w=4u l=0.45u

* fold_a = NOT phase_b and fold_b = NOT phase_a are high together in the gap
XBa1_n fold_b phase_a_raw vss vss sg13_hv_nmos w=4u l=0.45u $ drives the folding switches' 240 um
XBa1_p fold_b phase_a_raw vdd vdd sg13_hv_pmos w=8u l=0.45u
XBa2_n phase_a fold_b vss vss sg13_hv_nmos w=16u l=0.45u $ drives 1040 um of switch gates
XBa2_p phase_a fold_b vdd vdd sg13_hv_pmos w=32u l=0.45u ng=2
XBb1_n fold_a phase_b_raw vss vss sg13_hv_nmos w=4u l=0.45u $ matched to XBa1
XBb1_p fold_a phase_b_raw vdd vdd sg13_hv_pmos w=8u l=0.45u
XBb2_n phase_b fold_a vss vss sg13_hv_nmos w=16u l=0.45u $ matched to XBa2
XBb2_p phase_b fold_a vdd vdd sg13_hv_pmos w=32u l=0.45u ng=2
.ends stage1
