Design failures
===============

Each note gives what failed, why, and what was changed. Figures come from schematic
simulations at the corner named.

Input stage noise over budget
-----------------------------

The first stage1 (input pair 400/0.5 um, sinks 195/2 um) gave 11.9 nV/rtHz at 100 kHz at tt,
with a bias stand-in. The sinks alone gave 6.0 nV/rtHz each, input-referred, against 3.5 nV/rtHz
of channel thermal noise, so their 1/f noise dominated at 100 kHz. The pair added 4.1 nV/rtHz each.
We lengthened the sinks to 400/4 um at the same current density and the pair to 800/1 um at
gm/ID 15. Noise fell to 9.9 nV/rtHz at tt, and the closed-loop bandwidth rose from 12.7 to 14.1 MHz.

Loop gain read with one voltage probe
-------------------------------------

A single series voltage probe at the inverting input read a loop gain that rose again to
+12.5 dB near 2 GHz. The probe is exact only while the impedance into inn is far above the
divider's 1 kohm, and the input pair's gate capacitance breaks that above about 100 MHz.
The loop bench now uses double injection (a voltage and a current probe, combined as
T = (Tv Ti - 1)/(Tv + Ti + 2)), which gives a gain margin of 15 dB and a single crossing.

Loop sweep started after the dominant pole
------------------------------------------

The loop gain has its dominant pole near 2 kHz, so a sweep from 10 kHz began at -75 degrees,
and the phase-margin finder rightly refused a loop gain that was not positive real at its
first point. The loop bench now sweeps from 1 Hz.
