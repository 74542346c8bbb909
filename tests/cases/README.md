# Test cases

The data files in this folder are generated, by make_cases.py, by ngspice from the two decks in ngspice/ or by OpenROAD in flow/, and the tests read them as fixed inputs. test_cases.py checks that the committed files still match make_cases.py.

| Files | Generator | Content |
|---|---|---|
| loop_*/loop.txt | make_cases.py | wrdata loop gains: two poles (gain 1e4, poles at 1 kHz and 20 MHz), the same at half gain, the same inverted, and a dominant pole with a resonant pair (30 MHz, Q 6) |
| settle_*/settle.txt, settle.par | make_cases.py | exponential steps 0.8 to 1.8 V and back with time constants of 13 and 9 ns in both orders, and a record whose first step falls |
| noise_*/noise.raw | make_cases.py, at test time | ASCII raw noise densities of a gain-of-4 amplifier with a 50 ohm source, rppd divider and switch, and copies with a negative flicker term, unsquared densities, no device vectors, a missing device and a silent switch |
| garbled/*.txt | make_cases.py | a good wrdata file and damaged copies of it |
| ngspice/probe_loop.txt, ngspice/probe_step.txt | ngspice 45 from ngspice/probe.cir | the same two-pole loop gain built from ideal sources, and the step of a 1 ns RC |
| ngspice/noise_probe.raw | ngspice 45 from ngspice/noise_probe.cir, at test time | noise of an sg13_hv_nmos common-source stage loaded by a resistor and by an rppd in series with an sg13_hv_nmos switch, tt models at 27 C |
| ngspice/noise_schematic.raw, ngspice/noise_drawn.raw | ngspice 45 from ngspice/noise_divider.cir, at test time | noise at fb of two rppd dividers with shorted dummies and an sg13_hv_nmos switch, one under schematic names and one under extracted names, each file with the other divider silent, tt models at 27 C |
| flow/route_clean.log, flow/drc_clean.rpt, flow/sta_clean.log | OpenROAD 26Q2, by `make flow` | the detailed router's passes and its empty violation report, and the slow corner's timing session, from one run |
| flow/route_stopped.log, flow/drc_stopped.rpt | OpenROAD 26Q2, detailed_route -droute_end_iter 1 | the same global route with detailed routing stopped after its second pass, 12 violations left |
| flow/sta_unconstrained.log | OpenROAD 26Q2 | the slow corner's timing session of the same layout with the SDC's output delays removed |

The flow/ logs are cut by hand to the detailed router's passes, and to check_setup and the figure lines of a timing session, and their paths are shortened to the project's root.

The raw noise files are not committed. The tests write them into a temporary copy of this folder, by make_cases.py and by `ngspice -b noise_probe.cir` and `ngspice -b noise_divider.cir` in ngspice/, so the tests need ngspice and the PDK under /opt/pdk. To regenerate the committed files, run `python3 make_cases.py` here and `ngspice -b probe.cir` in ngspice/.
