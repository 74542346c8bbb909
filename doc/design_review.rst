Design review
=============

The plan was reviewed before any design work. The findings below are kept with the run of
this project that covers each one. Figures come from the schematic netlists (no layout is
extracted yet) in ``signoff run signoff/cesdriveamp.toml`` at the four corners, unless a
row names another run.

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
     - not yet run: the faults and the Miller twin come with the model and the layout.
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
     - The whole spec check ran in 53 s on 8 cores. The slowest runs took 14 s (kick,
       ss_cold) and 7.5 s (start-up, 100 us ramp, ss_cold), timed by rerunning their decks.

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
     - Held for the plan. The core is not drawn yet, so every figure above is a schematic
       figure and says so. Once the layout exists, the core gets its layout key in this
       configuration, so the same benches simulate the extracted core, and its own
       configuration of kind analog.
     - not yet run: the layout is on the pending list.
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
