Design review
=============

The plan was reviewed before any design work, the first cut was reviewed before the core was
drawn, and the plan for the drawn core was reviewed before drawing. The plan for drawing the
other blocks and the work items that followed were reviewed next, and the chopped-mode plan
last. The findings below are kept with the run of this project that covers each one. Unless a row names another run, figures in
the rows up to M8 come from ``signoff run signoff/cesdriveamp.toml`` at the four corners, with
the core extracted from its layout (capacitance only) and the bias, pdctl and divider blocks
simulated from their netlists with estimated wire loads. Figures marked "schematic" come from
runs made before the core was drawn. Figures in the rows from B1 on come from the same command
in ``.ci/run`` on a clean clone, with all four blocks extracted.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - 1 MHz ripple on vss at ss_hot with vbnc decoupled to vss. cn follows vss, Cc injects
       it like an input, and the rejection falls to about GBW/f.
     - high
     - vbnc is generated above sgnd and filtered to sgnd (pole near 0.3 MHz). The bias block
       has an sgnd port, and no device on the filtered node returns to vss.
     - ground bench at every corner: 45.4 dB worst (ss_hot). A copy with the filter and the
       lift resistor returned to vss gave 32.2 dB at ss_hot and 34.4 dB at tt
       (``signoff sim ... ground``, not kept in CI).
   * - R2
     - A planted Miller fault gives about 33 dB and keeps the phase margin, so no binding row
       catches it.
     - high
     - The planted faults are the divider returned to vss and the tail ratio halved. The Miller
       twin is a recorded comparison.
     - faults group of ``signoff run signoff/cesdriveamp.toml``, every corner: the divider
       fault gives 2.47 dB against 30 dB, the tail fault 6.15 MHz at ss_hot against 8 MHz
       (11.8 MHz at the other extreme, so it is caught at two corners). The Miller twin
       (``make compare``, doc/compare.rst, schematic twin against schematic core over the four
       corners): 32.0 to 36.7 dB at 1 MHz against 45.1 to 48.8 dB, least phase margin 70.5
       against 73.2 deg, settling 182 to 277 ns against 72 to 117 ns.
   * - R3
     - Noise at 100 kHz, out 2.5 V, ss_hot. The divider's DC current drives the rppd 1/f noise
       of narrow units.
     - high
     - Divider units 10 um by 51 um (wider than the plan's 8 um, for margin on the divider's
       1/f term). Noise rows are judged at vout 0.3, 1.65 and 2.5 V. Offset is the intercept
       of two settled points.
     - noise bench at every corner and vout: 11.8 nV/rtHz worst (ss_hot, 2.5 V). The divider
       block bench gives 0.93 nV/rtHz of divider 1/f noise at 100 kHz. Offset bench, 30 samples:
       sigma 0.68 mV.
   * - R4
     - ff_cold, out 2.5 V. A low NMOS threshold puts out1 below cn plus the cascode's Vdsat.
     - high
     - The gm/ID tables give thresholds near 0.6 V for the hv NMOS, so out1 sits near 0.7 V.
       cn is held 0.4 V above sgnd, which keeps the sinks 0.1 V out of triode.
     - op bench at every corner, inp 0.075, 0.4125 and 0.625 V (out 0.3, 1.65 and 2.5 V):
       least Vds - Vdsat 97 mV (output NMOS at out 0.3 V, ss_hot), row headroom at least
       50 mV. Function bench at every corner: gain error 0.079 % worst.
   * - R5
     - ss_cold, out 2.5 V. The bias current falls, the divider takes most of the load current
       and the rising slew drops.
     - medium
     - Stage-2 load of 1.05 mA at tt. The constant-gm reference keeps 0.75 of typical at
       ss_cold.
     - settle_high bench (1.8 to 2.5 V and back) at every corner, a stretch row: 106 ns worst
       (ss_hot), 96 ns at ss_cold. Loop bench at vout 2.5 V.
   * - R6
     - Non-dominant complex pair near 200 MHz with little damping, invisible to the phase
       margin. A slewing step starves the output cascode.
     - medium
     - 2 pF from out1 to vss and cascodes at gm/ID 13. Sinks of 300 uA against a 200 uA tail,
       so each cascode keeps 100 uA when the pair is fully steered. The loop code reports every
       unity crossing, the gain margin and any resonant peak above the crossover.
     - loop bench at every corner and vout: phase margin 73.7 deg, gain margin 15.1 dB (both
       ff_cold, 2.5 V), one unity crossing everywhere (own rows gain_margin and
       unity_crossings). Settle bench: no ringing above the 0.5 mV band after 120 ns.
   * - R7
     - Bandwidth at ss_hot with no peaking is 0.93 of the crossover, a thin margin with
       Cc of 6 pF.
     - medium
     - Cc is 5 pF (two 2.5 pF cap_cmim) and does not grow.
     - closed bench at every corner: 11.4 MHz worst (ss_hot).
   * - R8
     - The default reltol allows 1.8 mV on a 1.8 V node, so the solver sets the settling time.
     - medium
     - The settle bench runs with reltol 1e-5, vntol 0.1 uV and a 0.5 ns maximum step.
     - settle bench at ss_hot: 119.49 ns. The same deck with every tolerance and the maximum
       step ten times tighter gave 119.52 ns (``signoff sim ... --corner ss_hot``, 57 s).
   * - R9
     - CI time, and the 100 us start-up ramp with a 1 ns maximum step.
     - medium
     - The start-up bench uses a 20 ns maximum step.
     - With the core extracted (589 MOS fingers and dummies against 15 devices), the spec
       check took 410 s and the faults 183 s, and the whole of .ci/run 11 min on a clean clone
       with other simulations sharing the 8 cores. The slowest run took 116 s (start-up, 100 us
       ramp, ff_cold). Before the benches moved to KLU, one run (settle_high, ss_cold) took
       13 min with Sparse 1.3. On the schematic the spec check took 53 s.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - Case
     - Finding
     - Test or run that covers it
   * - S1
     - The rows are judged on the schematic core, not on the extracted one.
     - Held for the plan. The core is drawn by layout/core.py and has its layout key in this
       configuration, so every bench simulates its extraction. The core has its own
       configuration of kind analog (drc, lvs, pex and the phase margin at tt, ss_hot and
       ff_cold). The bias, pdctl and divider blocks are still simulated from their netlists,
       which signoff notes.
     - ``signoff run signoff/cesdriveamp.toml``: every locked row met with the core extracted.
       ``signoff run signoff/core.toml``: SIGNOFF PASS, phase margin 72.3 deg worst (ff_cold,
       2.5 V).
   * - S2
     - No bench checks that power-down turns anything off.
     - Held for the plan. The start-up bench now asserts pd after the first wake, holds out at
       2.5 V and reads the supply current and the current into out before releasing pd.
     - own rows powerdown_supply and powerdown_output, at most 1 uA at every corner: 1.5 nA
       and 0.3 nA worst.
   * - S3
     - Connecting the precharged sampling capacitor drives cn outside its junction limits.
     - Held in part. cn swings from -0.32 V to +1.28 V at tt. Below vss the sink's channel
       conducts in reverse from vss and clamps cn, and the kit's junction model gives under
       1 nA at every corner, so no clamp was added. Recovery stays inside the settling budget.
     - kick bench at every corner (10 pF precharged to 0.3 V and 2.5 V, kit transmission gate):
       own rows kick_recovery (135 ns worst, ss_cold) and kick_junction.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - A dead bias (both kick gates on vss) passed startup, both power-down rows and
       supply_current at tt, because startup timed the last excursion from the output's own
       final value and the current bench read Idd without looking at the output.
     - serious
     - Startup (after the ramp and after the pd release), current, settle and kick first check
       that the output reached four times the input within 5 mV. Otherwise startup reports the
       whole window, current reports 20 mA, and settle and kick report a failing time.
     - planted fault kick-disabled, faults group: startup 16.5 us at all 12 runs against 10 us.
       The current bench on the same patched copy at tt printed 20 mA against 2 mA
       (``signoff sim ... current --corner tt``, schematic core, not kept in CI).
   * - F2
     - The op and kick benches read device probes by schematic name, which the extracted core
       does not have, so headroom and kick_junction would be judged on the schematic alone.
     - serious
     - Both benches read node voltages only (findings D3 to D5).
     - op and kick benches on the extracted core at every corner: headroom 83.1 mV worst
       (ss_hot), kick_junction 7.4e-5 uA worst (ss_hot).
   * - F3
     - The 1 V step at ss_hot overshot by about 0.25 mV and crept in over more than 100 ns
       (119.5 ns on the schematic), a low-frequency doublet.
     - watch
     - The settle bench prints the time constant of the last part of each settling tail. On the
       schematic it read 97 and 111 ns at ss_hot. A copy with 1 nF on vbp removed the tail,
       while 1 nF on vbpc, vbn or vbnc did not, so the doublet is the vbp node, kicked through
       the stage-2 load's gate-drain capacitance. It stays inside the row with room, and we
       left it.
     - settle bench on the extracted core: 115.6 ns worst (ss_hot), tail time constants 92 and
       99 ns. The loop bench on the extracted core keeps one unity crossing everywhere and a
       gain margin of 13.2 dB (ff_cold, 2.5 V), against 15.0 dB on the schematic.

Findings on the drawn-core plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The tail-ratio patch changes spice/stage1.spice only, which nothing simulates once the
       core's layout key is set.
     - high
     - layout/core.py reads every device's w, l and ng from the netlists, and the fault entry
       rebuilds the GDS with ``make layout``.
     - fault tail-ratio, faults group: 6.15 MHz at ss_hot on the extracted core. LVS of the
       patched core (``signoff extract signoff/core.toml core`` in a patched copy): match, with
       574 extracted MOS fingers against 589.
   * - D2
     - The kit's LU.b flags only an N+ island with no part within 20 um of a tie, so a partial
       pull-back of the ties passes drc.
     - high
     - The substrate-ring patch removes the only tie near XMoff, whose whole island is then over
       20 um from every tie. layout/rules.py measures every part of N+ active and is stricter
       than the kit's deck, which its comment says.
     - fault substrate-ring in ``signoff run signoff/core.toml``: drc fails on LU.b.
       tests/test_rules.py: test_island_half_in_reach fails the own measure, and the tie at 19
       and 21 um is met and missed.
   * - D3
     - Headroom read from the closed-loop gain cannot see a device 49 mV out of triode.
     - high
     - The op bench takes Vds and Vgs from node voltages and Vdsat from the per-corner gm/ID
       tables at that Vgs and L.
     - op bench on the extracted core at every corner: 83.1 mV worst (ss_hot). A copy of the op
       bench that also printed the devices' own vdss, run once at the four corners on the
       schematic core, agreed within 5.8 (tt), 5.6 (ss_hot), 5.7 (ss_cold) and 6.2 mV
       (ff_cold).
   * - D4
     - Probes through the top level (v(xdut.xcore.x1.tail)) find no vector on the extracted
       core.
     - high
     - The op and kick benches instantiate pdctl, bias, core and divider at their own top
       level, as the loop bench does. The layout labels every inner net that a bench probes.
     - op and kick benches on the extracted core at every corner, in the signoff run.
   * - D5
     - The second kick pulls cn to about 1.35 V while tail sits near 0.8 V, forward biasing the
       pair's P+ drain with cn inside the rails.
     - high
     - The kick bench reads V(cn) - V(tail), V(cnd) - V(tail), -V(cn) and -V(cnd) and drives
       replica devices with the largest of them to get the kit's junction current. Own row
       kick_forward_bias (at most 0.4 V) beside kick_junction.
     - kick bench on the extracted core at every corner: forward bias 0.248 V worst (ff_cold),
       junction current 7.4e-5 uA worst (ss_hot).
   * - D6
     - One tie ring around the core would merge the pair's well (tail) with the vdd wells.
     - low
     - The pair has its own N-well and ntap ring on tail, 4 um from the vdd well.
     - LVS in ``signoff run signoff/core.toml``: match.


Findings on the model and datasheet plan
----------------------------------------

Model figures come from ``signoff sim signoff/cesdriveamp.toml model --corner CORNER`` with
the core extracted, before the full sign-off run that the datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - A fit that takes the closed-loop response among its inputs puts the model's -3 dB point
       on the transistors', so model_bandwidth could not fail.
     - high
     - python/fit_model.py fits the linear part from the complex loop gain alone, up to about
       three times the crossover. The closed-loop run is only the reference. The bench prints
       the model's phase margin beside the transistors'.
     - tests/test_fit_model.py: a changed or deleted closed-loop record leaves every parameter
       unchanged. Model bench: bandwidth error 3.5 to 5.6 %, phase margin 72.3 deg against
       73.4 deg at ff_cold. The tail-ratio-model fault takes model.bw_mhz to 6.27 MHz at ss_hot
       (patched copy, by hand).
   * - M2
     - A series output resistance on top of a loop gain measured with the load counts the
       output pole twice.
     - high
     - The loop gain is measured with the divider and 10 pF on out. The model has no series
       resistance in its AC path, and its source resistance acts only inside the output
       current limit.
     - tests/test_fit_model.py: a known source resistance and output capacitance into the
       sampling load.
   * - M3
     - The 1 V steps show only stage 1's slew, so the output stage's source limit near 2.5 V
       never reaches the fit, and no binding row compares the kick.
     - high
     - The source current and limits are fitted from the kick bench. Own row model_kick
       compares the model's recovery with the transistors' at every corner (at most 20 %).
       The figure compares the slower of the two kicks on each side, which is the kick
       bench's own recovery figure; we chose it after seeing the per-kick figures. Per kick,
       the low kick at tt is 63.5 % off (model 60 ns, transistors 36 ns), because the model
       undershoots by about 100 mV where the transistors undershoot by 6 mV. Adding the 1.8 to
       2.5 V step to the source fit pushed the ff_cold error from 16.5 to 36.6 %, so the step
       is only printed as a slope comparison (34.9 against 34.2 V/us at ss_hot). The figure
       has since become the larger error of the two kicks (row W3 and the model repairs).
     - model bench: kick error 2.3 % (tt), 12.6 % (ss_hot), 9.9 % (ss_cold), 17.5 % (ff_cold).
   * - M4
     - signoff's values.csv calls every figure "schematic" while any block of the bench is
       undrawn, the model bench included.
     - high
     - python/datasheet.py sets each figure's source itself: "model" for bench model,
       otherwise the extracted core with bias, divider and pdctl from their netlists, checked
       against the configuration's layout keys.
     - tests/test_datasheet.py: the mapping on a small values.csv, and a configuration without
       the core's layout key giving schematic.
   * - M5
     - Extraction slows every run, and the model bench with a 1024-conversion record is rerun
       whole at every corner by its fault.
     - high
     - The long record runs under ``make model-record`` (MODEL_RECORD=1) and the CI bench keeps
       the fit, the AC runs and the steps. The record is 1024 conversions plus 4 lead-in at
       1 MS/s, a 300 ns acquisition window, the kit transmission gate into 10 pF, and a seeded
       noise source sized from the .noise density with a 10 ns step.
     - model bench at ss_hot on the extracted core: 43.7 s (47 s of ``signoff sim``), 119 s
       with the record, of which the record took 78 s. The record has since moved into a
       bench of its own, named record, which the sign-off runs at every corner.
   * - M6
     - Two fault entries sharing one patch and no name are refused.
     - low
     - tail-ratio and tail-ratio-model are named apart and fail different rows (bandwidth and
       model_bw).
     - ``signoff validate signoff/cesdriveamp.toml``, and the faults group.
   * - M7
     - The ground bench ran one AC point and the closed bench wrote no curve.
     - low
     - ground.sp sweeps 10 kHz to 10 MHz at 20 points a decade and reads the 1 MHz figure
       from the sweep. Both benches write their curves to the run folder.
     - ground at tt before and after: 45.873 dB. ``make compare`` and ``make datasheet`` plot
       the curves.
   * - M8
     - The transistors' noise includes the divider, which the model's bench adds again.
     - low
     - The model's input noise is fitted without the divider's terms, and the record's
       transient noise source is sized from the total.
     - tests/test_fit_model.py (noise with the divider removed). Model .noise against the
       transistors at 100 kHz: 9.58 against 9.53 nV/rtHz (tt), 11.43 against 11.37 (ss_hot).


Findings on the drawn-blocks plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - With the divider extracted, the noise post script's check that the divider's rppd
       units and switch make thermal noise named schematic devices, which extraction
       renumbers, and shorted dummies make no noise.
     - high
     - python/post_noise.py takes a block and a device kind (``xdut.xdivider:rppd``,
       ``xdut.xdivider:sg13_hv_nmos``), sets aside devices that are zero at every frequency,
       and requires each group's sum above zero and no device below zero.
     - noise bench at every corner with the divider extracted: 11.38 nV/rtHz worst (ss_hot,
       out 2.5 V). tests/test_noise.py and tests/test_post.py on one divider deck simulated
       under schematic and under extracted names (tests/cases/ngspice/noise_divider.cir).
       The extracted switch's fingers sum to 1.007 times 4kT Ron at tt.
   * - B2
     - A circuit fault planted as a netlist patch in a drawn block no longer reaches the
       simulation, and the start-up fault rewired spice/bias.spice, which the bias script
       does not read.
     - high
     - The start-up fault lengthens the kick devices to 400 um, a size that layout/bias.py
       reads, and its entry rebuilds the layout (``build = "make layout"``). The tail-ratio
       faults already change sizes that layout/core.py reads and rebuild.
     - faults group of the clean-clone run: 4 of 4 caught, the start-up fault with the
       start-up row at its 16.5 us window in every run. ``signoff run signoff/bias.toml`` on a
       patched copy after ``make layout``: 42 devices and 9 ports match, SIGNOFF PASS.

Findings on the work items
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - W3
     - A model fitted to the full-scale step and then judged on it could not fail
       model.fullscale_error_pct.
     - high
     - The slew limits come from the tanh at each 1 V and high step's input error, and the
       creep after rising steps from those steps' tails. The full-scale step is run by the
       model bench only as the reference.
     - tests/test_fit_model.py: a changed or deleted full-scale record leaves every
       parameter unchanged. model_fullscale at every corner: 7.1 % (tt), 17.4 % (ss_hot),
       5.9 % (ss_cold), 17.4 % (ff_cold), against 20 %.
   * - M9
     - Three repairs of the model: its supply tilted by the divider's current, its full-scale
       rise settled in half the transistors' time, and model_kick compared only the slower
       kick (the low kick 63.5 % off at tt).
     - high
     - The supply stays at the class-A standing current, fitted as the whole supply at out
       1.65 V. A slow share of the rising input error gives the transistors' 1 mV overshoot
       and creep. model_kick takes the larger error of the two kicks, and stage 1 stops
       charging while out stands 0.3 V above its target.
     - model bench of the clean-clone run: supply error 0.66 to 0.79 % at out 0.3 to 2.5 V,
       full-scale as in W3, kick
       error 5.1 % (tt), 15.3 % (ss_hot), 36.7 % (ss_cold), 26.3 % (ff_cold). The kick row
       misses at the cold corners after three recorded attempts and stands in
       signoff/pending (doc/failures.rst, Model's low kick). tests/test_fit_model.py: the
       compiled model's supply stays at 1.7 mA from out 0.3 to 2.5 V, where the model before
       the repair gave 1.756 to 2.169 mA.


Findings on the chopped-mode plan
---------------------------------

The figures in these rows come from ``signoff run signoff/cesdriveamp.toml`` in ``.ci/run`` on
a clean clone (2026-12-26), with every block extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - No mismatch, either chop state. The NMOS cascodes' drains sat at out1 and at mg, 1.5 V
       apart, which put cn 29.4 mV below cnd and gave 0.47 mV of offset at tt that is the
       same in both states, so a pair's sum kept it.
     - high
     - The cascodes are 222/1 um (twice the intrinsic gain of 0.45 um), and the mirror side's
       cascode works into a leveller (XMcl, its gate at out1 lifted by the PMOS follower XMf),
       so that its drain follows out1. cn's pole fell from 0.90 to 1.19 GHz to 375 to 430 MHz
       (schematic copy with Cc removed and the loop opened for AC, impedance at cn 3 dB below
       its value at 100 MHz, four corners, not kept in CI), and Cc grew from 2 x 2.5 to
       2 x 2.78 pF with C1 cut from 2 to 1.5 pF to keep the gain margin.
     - offset_systematic at every corner: 24.0 uV (tt), 11.7 uV (ss_hot), 9.6 uV (ss_cold) and 32.0 uV (ff_cold), where the offset bench without mismatch gave 0.33 to 0.58 mV before (schematic). chop_offset at every corner: 46.8 uV worst of 40
       samples (ff_cold). Phase margin 74.4 deg, gain margin 10.3 dB (both ff_cold, out 2.5 V), settling 129 ns
       and ground rejection 42.8 dB (both ss_hot), the worst at every corner and output level.
   * - C2
     - The NMOS cascodes' threshold mismatch moves cn against cnd outside every chopper.
     - high
     - The term does not fall with the cascodes' gain: a copy with 1 mV in series with XMcb's
       gate moved the pair-averaged offset by 13.1 uV (chop bench, tt, schematic; 11.6 uV per
       mV on the old cascode), because the current error comes from the sinks' and pair's
       output conductance. It falls with the cascodes' area instead. At 222 by 1 um the
       threshold sigma scales to about 0.47 mV from the 1.04 mV of a 100 by 0.45 um device
       (area scaling, an estimate), about 8.7 uV sigma at the input for the two.
     - chop_offset, 10 samples at each corner: 46.8 uV worst (ff_cold), 37.1 uV at tt.
   * - C3
     - A sample whose conversion is aborted after the toggle, an extra conversion start, or a
       reset in the middle of a pair: a sum of "the last two codes" adds two codes of one state
       and keeps the whole offset with valid high, and a sliding sum gives the full rate.
     - high
     - logic/chopseq.sv latches chop with each sample, adds only consecutive codes of opposite
       states, takes the next pair from the code after, and drops a waiting code on reset, on
       cancel and with the mode off, so valid stays low until a fresh opposite-state pair.
     - logic bench (logic/tb_chopseq.sv, seed 1): 3553 checked results, 0 failures, with 166
       same-state codes, 95 opposite-state codes after a cancel, reset or mode change and 116
       dones without a sample, none of which raised valid; 397 cancels, 425 restarts, 117
       resets (38 in the middle of a pair). logic_failures and logic_reset_unknowns at 0, and
       the every-second-toggle fault caught on logic_failures.
   * - C4
     - Without mismatch a toggle moves out only by its glitch, and a slow loop would pass.
     - high
     - chop_settle runs with 3 fixed-seed mismatch samples at every corner and judges each
       toggle against the new state's own settled level.
     - chop_settle, three output levels, both toggles, 3 samples at each corner: 187 ns worst
       (ss_hot), on toggle steps of 1.9 to 7.2 mV at out.
   * - C5
     - 30 samples at four corners of a 38 s bench, and a fault rerunning it everywhere, would
       take CI far beyond 30 minutes.
     - medium
     - chop_offset takes 10 samples at each corner in one run of 16 us (both states at two
       levels). The mirror fault aims at chop_offset_tt, 5 samples at tt. chop_settle runs
       once per output level, about a minute each.
     - CI's recorded time: 51.2 minutes on 8 cores in the clean-clone run (2026-12-26), of
       which the whole circuit's spec check took 2150 s and its faults group 796 s. The model
       and record benches took 283 to 468 s a corner, above the two-minute aim. The chop
       benches took about a minute a run.
   * - W4
     - A fault on a row that fails without it can catch nothing.
     - medium
     - chop_offset_tt is met, and the static-mirror fault aims at it.
     - chop_offset_tt: 37.1 uV worst of 5. The faults group catches mirror-static on that row
       (146 to 905 uV over the 5 samples).
   * - W5
     - The datasheet predates the chop pin; sgnd's tie to the quiet ground, offset sigma's
       source and the slow corners' early chop readings go unsaid.
     - medium
     - Pin rows, source and notes in the README, datasheet and pending.
     - tests/test_datasheet.py.
