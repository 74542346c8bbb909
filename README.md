# cesdriveamp

cesdriveamp is a low-noise, non-inverting gain-of-4 amplifier that drives the 10 pF sampling
capacitor of a 12-bit SAR converter. It is built from sg13_hv devices of IHP SG13G2, runs from
3.0 to 3.6 V and works from -40 to 85 C. The input spans 0.075 to 0.625 V and the output 0.3 to
2.5 V.

The amplifier has two stages. A folded cascode with a PMOS input pair drives an NMOS common-source
output stage with a PMOS current-source load. The compensation capacitors (two cap_cmim of
2.78 pF) return from the output to cn, the source of the first stage's output-side NMOS cascode,
which is cascode (indirect) compensation. No capacitor joins the output device's gate to its
drain, so there is no right-half-plane zero, and ripple on vss is not passed straight to the
output through that capacitor. The cascode gates are filtered to the signal ground, which keeps cn quiet
against sgnd.

```
        pd ──► pdctl ──► en, enb ──────────────┬──────────────┬─────────────┐
                                               │              │             │
                                             bias ── vbp vbpc vbn vbnc      │
                                               │ (vbnc filtered to sgnd)    │
 inp ──(50 Ω)──► + ┌────────┐  out1  ┌────────┐                             │
                   │ stage1 ├───────►│ stage2 ├──┬────────────► out ──► 10 pF (SAR)
            fb ──► - │        │◄──cn───┤  Cc x2 │  │
                   └────────┘        └────────┘  │
            ▲                                     │
            └──────────── divider (Rf 4.0 k, Rg 1.333 k, switch en) ──► sgnd
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | amplifier supply |
| vss | ground | 0 V | amplifier ground and substrate |
| sgnd | ground | 0 V | signal ground, the divider's return and the vbnc filter's reference. Tie it to the quiet ground of the source and the sampling capacitor, never to vss. The gain and the ground rejection are referred to it. |
| inp | input | 0.075 to 0.625 V | non-inverting input |
| out | output | 0.3 to 2.5 V | drives the 10 pF sampling capacitor |
| pd | input | CMOS at vdd | power-down, active high |
| chop | input | CMOS at vdd | chopper state. It must be driven, and held at either level it gives the plain amplifier. |

## Results

Every figure below is the worst over the corners tt, ss_hot, ss_cold and ff_cold (and over
vout 0.3, 1.65 and 2.5 V or the ramps of 10 ns, 1 us and 100 us where the row has them), with
the choppers in place and chop low. It comes from `signoff run signoff/cesdriveamp.toml` in
`.ci/run` on a clean clone (2026-12-26), with all four blocks (core, bias, divider and pdctl)
extracted from their layouts, capacitance only. The run ends SIGNOFF OPEN: every locked row is
met, the missed noise stretch row gates nothing, and the own model_kick row stands in
signoff/pending with its figures and three recorded attempts. signoff/core.toml, bias.toml,
divider.toml and pdctl.toml end SIGNOFF PASS.

| Row | Limit | Worst | Where |
|---|---|---|---|
| input-referred noise at 100 kHz | at most 15 nV/rtHz | 11.3 nV/rtHz | ss_hot, vout 2.5 V |
| phase margin, gain of 4, 10 pF | at least 60 deg | 74.4 deg | ff_cold, vout 2.5 V |
| start-up and wake-up | at most 10 us | 4.7 us | ss_hot, 10 ns ramp |
| closed-loop bandwidth | at least 8 MHz | 10.6 MHz | ss_hot |
| settling of 1 V steps to 0.5 mV | at most 300 ns | 129 ns | ss_hot |
| ground rejection at 1 MHz | at least 30 dB | 42.8 dB | ss_hot |
| offset sigma, 30 samples at each corner, extracted blocks | at most 2 mV | 0.61 mV | ss_hot |
| supply current, out 1.65 V | at most 2 mA | 1.75 mA | tt |
| gain error, whole circuit | at most 0.25 % (tt), 0.5 % | 0.066 % (tt), 0.080 % | ss_hot |
| noise, stretch | at most 10 nV/rtHz | 11.3 nV/rtHz, missed | ss_hot, vout 2.5 V |
| ground rejection, stretch | at least 40 dB | 42.8 dB | ss_hot |
| model bandwidth against the transistors | at most 10 % | 6.6 % | ff_cold |
| model settling of the 1 V step, stretch | reported | 156 ns | ss_cold |
| model SINAD of the long record, stretch | reported | 71.2 dB | ss_hot |

The specification takes offset sigma from schematic mismatch, which gives a larger sigma than the
extracted blocks on the same samples.

The project adds rows of its own: gain margin (10.3 dB worst, ff_cold at out 2.5 V), a single
unity crossing of the loop gain, headroom of every core device (85 mV worst), power-down
currents with out held at 2.5 V (9 nA worst), and, after the precharged sampling capacitor is
connected, the recovery (149 ns worst), the largest junction forward bias at the folding nodes
(0.23 V) and the junction current (under 0.1 nA). The chopped mode and the sequencer have rows
of their own, given in their sections below. The faults group catches the six planted faults:
the divider returned to vss, the tail ratio halved (on the bandwidth and on the model's
bandwidth), the start-up kick devices drawn too long for the bias to wake within its window,
the mirror chopper wired static, and the sequencer toggling chop on every second sample.

The kit's extraction gives no N-well to substrate capacitance, so the input pair's well, which
sits on the pair's common source (tail), has no coupling to vss in these runs. The well is
3390 um2 with a 294 um edge, roughly 0.5 pF at typical junction figures (an estimate, not a
kit value). A schematic copy with 0.5 pF from tail to vss changed the ground rejection by under
0.01 dB at tt and ss_hot (`signoff sim ... ground`, not kept), because ripple on tail is common to both halves of the pair.

## Chopped mode

For DC-precise sensor inputs the converter's sequencer toggles chop once per conversion, just
after the sampling switch opens, and adds each pair of codes taken in opposite states. The chop
pin swaps the input pair's gates, the pair-and-sink nodes against the NMOS cascodes and the
mirror's drains against the PMOS cascodes, so the offset of the pair, the sinks and the mirror
with its degeneration appears at out as +4 Vos in one state and -4 Vos in the other, and the
pair's sum cancels it. There is no chopping ripple to filter, because out is settled at every
sample. The output rate is half the conversion rate in this mode. Held at either level, chop
gives the plain amplifier, and every row above is judged with the choppers in place and chop
low.

| Chopper | Between | Switches | On-resistance |
|---|---|---|---|
| input | inp, inn and the pair's gates | NMOS 60/0.45 um, break before make | 42 ohm at ss_hot |
| folding | the pair-and-sink nodes and the NMOS cascodes' sources | NMOS 120/0.45 um, make before break | 18 ohm at ss_hot |
| mirror | the mirror's drains and the PMOS cascodes' sources | PMOS 460/0.45 um, make before break | 19 ohm at ss_hot |

A phase driver in stage1 makes the two phases from chop: the input chopper never shorts inp to
the feedback input, and the cascodes' sources never float. Cc stays on cn, which the folding
chopper does not move, so the compensation is the same in both states.

The choppers cannot reach the NMOS cascodes. Their drains used to sit at out1 and at the
mirror's gate, 1.5 V apart, which left 0.47 mV of offset that is the same in both states. The
cascodes are now 222/1 um, and the mirror side's cascode works into a leveller, an NMOS whose
gate is out1 lifted by a PMOS follower, so its drain follows out1.

The mode's rows come from the same clean-clone run, with every block extracted:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pair-averaged input offset, worst of 10 mismatch samples (uV) | at most 76 | 37.1 | 15.8 | 15.7 | 46.8 |
| the same, stretch (uV) | at most 20 | missed | missed | missed | missed |
| pair-averaged input offset, 5 samples at tt (uV) | at most 76 | 37.1 | | | |
| settling to 80 uV of the new state's level after a toggle, worst of 3 samples and out 0.3, 1.65 and 2.5 V (ns) | at most 300 | 88.6 | 187 | 153 | 68.5 |
| plain-mode input offset without mismatch (uV) | reported | 24.0 | 11.7 | 9.6 | 32.0 |

At ss_hot and ss_cold the chop bench reads state A before out has settled from the supply ramp,
so its figures there read low. A copy of the chop bench that reads every point 10 us later
(`signoff sim` at ss_hot and ss_cold, 10 mismatch samples, every block extracted, not kept)
gives 28.2 uV worst at ss_hot, with 4 of 10 samples above 20 uV, and 23.8 uV at ss_cold, with
2 of 10.

The chop bench takes both states at out 0.5 and 2.3 V in one run of 16 us, and each state's
offset is the intercept of its two points. The pair-averaged offset is the mean of the
two states' offsets. What stays is the plain mode's own offset, which the choppers cannot
reach, plus the cascodes' share of the mismatch. With chop held high at tt (`make chop-high`,
every block extracted, run on the core as drawn before the clamp's Metal3 columns were
lengthened to reach its tracks) the loop gives 77.4 to 78.3 deg of phase margin and 12.0 to 12.8 dB of
gain margin, the noise at 100 kHz is 9.39 to 9.44 nV/rtHz and the least headroom 102.6 mV,
against 77.8 to 78.7 deg, 11.7 to 12.5 dB, 9.39 to 9.44 nV/rtHz and 102.6 mV with chop low
in the sign-off run.

## Model

model/cesdriveamp.va is a Verilog-A model of the amplifier between its pins, compiled with
OpenVAF by `make model`. The bench named model fits it at every corner from transistor runs on
the extracted blocks (python/fit_model.py: the linear part from the loop gain alone, the rising slew limit as
the 1 V and high steps' fastest rise, the falling one and the creep after rising steps from
the same steps, the output source limit from the
kick, noise without the divider's terms) and then runs the model in the same gain-of-4 loop
with the divider and 10 pF. The output stage is class A, so the model's supply current stays
at its standing current while the output sources or sinks. The full-scale step (0.3 to 2.5 V
and back) is never read by the fit and serves as the reference of its own row. From the same
signoff run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bandwidth, model (MHz) | 15.0 | 10.9 | 12.6 | 23.4 |
| bandwidth error against the transistors (%) | 4.2 | 3.5 | 3.9 | 6.6 |
| full-scale settling error, larger of rise and fall (%) | 1.0 | 6.3 | 4.8 | 9.4 |
| kick recovery error, larger of the two kicks (%) | 23.8 | 28.7 | 39.6 | 30.7 |
| supply current error at out 0.3 to 2.5 V (%) | 0.64 | 0.72 | 0.78 | 0.73 |
| 1 V step settled to 0.5 mV, model (ns) | 90 | 120 | 156 | 107 |
| SINAD of the long record, model (dB) | 73.1 | 71.1 | 71.8 | 74.8 |

The kick error misses its 20 % at every corner since the chopped core went in (it missed at
ss_cold and ff_cold before), on the low kick (the 2.5 V capacitor connected at out 0.3 V), and
stands in signoff/pending. doc/failures.rst (Model's
low kick) gives the three attempts and why a fixed knee in the model can't follow it.

The SINAD comes from the bench named record, which fits the model again from its own
transistor runs, so that a fault aimed at the model bench does not rerun it. It samples a
coherent sine, 1024 conversions at 1 MS/s, 0.3 to 2.5 V at the output, through the kit's
transmission gate into 10 pF with a 300 ns acquisition window, and reads the capacitor just
before the switch opens. The amplifier's noise is a seeded source sized from the .noise result,
so the figure is an estimate from .noise, and it leaves out the switch's charge injection and
kT/C. The divider stands in the record as its two resistances.

## Datasheet and comparison

doc/datasheet.rst is generated by `make datasheet` from the last signoff run and its own
temperature and supply sweeps at tt, with the main curves as PNGs in doc/. doc/compare.rst,
generated by `make compare`, sets the cascode compensation against a Miller-compensated twin of
the output stage (spice/stage2_miller.spice, kept for the comparison only). On the schematic
core, the cascode compensation rejects a 1 MHz ripple on vss by 12 to 14 dB more and settles
110 to 162 ns sooner. doc/compare.rst and doc/crossings.rst were made before the choppers went
in and have not been run since. doc/datasheet.rst still comes from the signoff run before them
and says so; its pin table, compensation value, offset note, layout sizes and pending list were
brought up to date afterwards without a new run.

signoff/pending lists every figure that is not met: the noise stretch row, the chopped offset
stretch row, the model's kick error, the bias block testbench's own voltage windows and one
crossing run without an operating point.

## Layout

Each block is drawn from the kit's PCells by its own short script (layout/core.py,
layout/bias.py, layout/divider.py, layout/pdctl.py) into build/gds/ (built by make, never
committed). The scripts share a few placement helpers in layout/placement.py and read every
device's width, length and finger count from the block's netlist, so a size changed in spice/
is a size changed in the layout.

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| core | 203.2 x 159.5 | 32,410 | input pair in a common centroid with dummies in its own N-well on tail; sinks, both cascode pairs and the mirror interleaved; each chopper's four switches in common-centroid rows beside the devices that they swap; the mirror's rppd degeneration as a crosswise quad beside the pair; the phase driver and the leveller's follower in their own corner |
| bias | 151.8 x 123.1 | 18,687 | 1:4 multiplier pair in a common centroid with dummies; mirror units interleaved; filter resistors and capacitor beside vbnc's route, with nothing on vbnc that returns to vss |
| divider | 118.0 x 62.3 | 7,350 | eight half units in the order Rf Rf Rf Rg Rg Rf Rf Rf with a dummy at each end, so that the centroids of Rf and Rg coincide; the 120-finger switch beside Rg's foot |
| pdctl | 43.0 x 18.8 | 806 | none |

Each block has a configuration of its own, judged at tt, ss_hot and ff_cold: zero DRC errors in
the kit's deck, an LVS match, capacitance extraction and one row on the block alone.

| Configuration | Row on the block alone |
|---|---|
| signoff/core.toml | phase margin with the extracted core, and a planted fault that pulls the substrate ties away from the power-down clamp |
| signoff/bias.toml | reference current copied into a sink unit outside the block, after start-up from a supply ramp |
| signoff/divider.toml | ratio error at out 0.3, 1.65 and 2.5 V |
| signoff/pdctl.toml | en and enb edges into the divider switch and the enable loads |

layout/rules.py measures LU.b (stricter than the kit's deck) and the wide-metal spacing rules
on every block's GDS.

![layouts of the four blocks](doc/layout.png)

## Chop sequencer

logic/chopseq.sv is the converter's side of the chop pin, written as synthesisable
SystemVerilog for the kit's 1.2 V standard cells with one 32 MHz clock. In the chopped mode it
toggles chop just after each sample and adds each pair of codes taken in opposite chop states,
so the amplifier's offset cancels and results come at half the conversion rate. With enable low,
chop holds its level and each code passes through doubled, so the result keeps its scale in
both modes. chop leaves the logic at 1.2 V and needs a level shifter to the amplifier's vdd.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | controller clock, 32 MHz |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released synchronously with clk |
| enable | input | 1 | chopped mode |
| sample | input | 1 | one-clock pulse, the sampling switch has opened |
| done | input | 1 | one-clock pulse, conversion complete and code valid |
| cancel | input | 1 | one-clock pulse, conversion abandoned |
| code | input | 12 | the conversion's code |
| chop | output | 1 | to the amplifier's chop pin |
| result | output | 13 | sum of a pair, or the code doubled with enable low |
| valid | output | 1 | one-clock strobe, in the clock after done |

A code waiting for its pair is dropped on reset, on cancel and in every clock with enable low,
and two codes taken in the same chop state (after a restarted conversion, for example) are
never added. The rules that the controller must meet are stated beside the ports in the RTL.

The testbenches run in Icarus through python/logic_bench.py (`make logic`), which prints
failures, checked and reset_unknowns for signoff. logic/tb_chopseq.sv drives the sequencer from
a random controller with fixed seeds and a converter model whose code carries an offset of up to
60 codes with the sign of chop. It checks chop in every clock against its own sequence, every
result against the sum of the two codes and of their true codes (the doubled code with enable
low), and that valid stays low in every other clock. logic/tb_chopseq_reset.sv holds the inputs
unknown through each reset and counts unknown outputs from then on. On the RTL, `make logic`
gives 3553 checked results, 0 failures and 0 reset_unknowns. Yosys 0.69 (`synth -top chopseq`)
makes 124 generic cells with 31 flip-flops and no latch, and mapped onto the kit's typical
1.2 V library (dfflibmap and abc) it makes 158 cells and 2883 um2.

The sequencer is placed and routed in the kit's stock OpenROAD flow (ORFS) by
python/flow_bench.py (`make flow`), from flow/config.mk and flow/chopseq.sdc. The SDC sets the
32 MHz clock, input and output delays of 60 % of the period, which leave the controller most of
each cycle, and derates of 5 % early and late. The flow repairs timing at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) corners. The script then times the finished layout in OpenROAD
once per corner, with one corner's Liberty loaded, the committed SDC and the flow's own OpenRCX
parasitics, and prints the figures below for signoff. The flow's `make lvs` fails as installed
on this machine, so the routed netlist is not compared with the layout.

The figures come from the extracted layout of one `make flow` run on this machine (ORFS with
OpenROAD 26Q2 and Yosys 0.69). Two runs took 75 and 76 s on 2 cores and gave the same figures.

| Figure | Value |
|---|---|
| setup_slack_slow_ns | 9.596 |
| hold_slack_slow_ns | 0.427 |
| setup_slack_fast_ns | 11.291 |
| hold_slack_fast_ns | 0.180 |
| drc_violations | 0 |
| die | 125.91 x 125.91 um |
| cells, fill left out | 260 (31 flip-flops, 62 repair buffers, 10 in the clock tree) |
| instance area | 4008 um2, 51 % of the core |

ORFS's own synthesis makes 194 cells. Placement adds 32 port buffers and 12 buffers on four nets
over the fanout limit of 8, and the timing repair after the clock tree adds 21 hold buffers.

## Use

```
make            # gm/ID tables, the four blocks' GDS, then every bench of the whole circuit at tt
make test       # gm/ID tables, block testbenches, own layout rules, Python tests, every sign-off
make crossings  # the crossing corners, written to doc/crossings.rst (not part of the test)
make compare    # cascode against Miller compensation, written to doc/compare.rst
make datasheet  # doc/datasheet.rst and its plots, from the last signoff run
make chop-high  # loop, noise and headroom with chop held high at tt, into build/chop_high/
make model-record  # the record bench alone at every corner, into build/model_record/
make logic      # the chop sequencer's testbenches in Icarus
make flow       # the chop sequencer through ORFS, with its slack at both corners
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending. It also needs ngspice 45 with OSDI, the IHP SG13G2 kit under PDK_ROOT, Icarus
Verilog (iverilog and vvp) for the sequencer's testbenches, Yosys and OpenROAD with the stock
ORFS flow under FLOW_HOME for its place and route, and Python 3. make installs numpy, pytest,
matplotlib and gdstk into the Python that runs each script the first time a target needs them.
The layout scripts need a Python with the klayout module (PYTHON_EXE, or python3 with the
klayout package), and the model needs OpenVAF.

`.ci/run` took 51.2 minutes on a clean clone with an empty HOME on 8 cores (2026-12-26): the
whole circuit's spec check 2150 s and its faults group 796 s. That run failed one item, the
divider-on-vss fault, whose patch no longer applied after the chop pin went into the top level.
The patch was mended and checked against the faults group afterwards, and every other check of
that run passed or stood open on signoff/pending. Run alone with `signoff sim`, every deck run
takes under two minutes (the chop_settle runs about a minute each). The model and record benches
do not: under CI's load they took 283 to 468 s a corner, with single transistor runs up to
347 s, above the two-minute aim.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: bias, stage1, stage2, core, divider, pdctl, and the top level cesdriveamp; stage2_miller for the comparison only |
| model/ | the Verilog-A model |
| logic/ | the chop sequencer's RTL and its testbenches |
| flow/ | the chop sequencer's ORFS configuration, SDC, tracks and global routing settings |
| benches/ | ngspice decks of the sign-off rows, and benches/blocks/ with one testbench a block |
| python/ | gm/ID sweeps, the phase-margin finder, settling and noise readouts, and the benches' post scripts |
| tests/ | Python tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | one layout script a block, their shared placement helpers, the own rule measure and the layout plot |
| signoff/ | the sign-off configurations (whole circuit and one a drawn block), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design failure notes, the crossings and comparison tables, and the plots |

The divider has a vss port beyond the plan's list, because its rppd bodies and the switch's body
sit on the substrate, which is tied to vss. Its current still returns to sgnd.
