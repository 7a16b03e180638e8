Doubled bias devices
====================

One trial gave each bias device four 6.42 um fingers instead of two (1:2.34)
and doubled IB, for matching and loop gain. The main-to-bias offset sigma
falls from 3.4 mV to 2.6 mV by area.

Model, stability and conv on the schematic (scratch copy of bba18f6), HL / LP:

- in-phase sum +0.10 / -0.31 % at tt, -1.07 / -1.15 % at ff_cold
- quadrature 1.4 / 2.1 % at tt, 2.1 % at worst
- iip2_se +34.5 / +28.3 dBm at tt
- kappa_hl 0.982 at tt and 0.979 at ff_cold, kappa term +3.6 to +4.1 %
- conv gain at ss_hot 7.83 / 4.09 dB against 8.38 / 4.73 dB
- phase margin 78.5 deg at worst, power 11.44 mW against 10.94 mW

Cause
-----

The bias gate capacitance doubled while Cb stayed 2 pF, so kappa fell under
its 0.98 target at ff_cold, and the larger kappa term now balances the Vds
terms. Raising Cb to hold kappa would leave a sum near -1.5 %. The gain loss
would leave the low-power gain of the drawn core near 3.2 dB at ss_hot.

Fix
---

Not built. The trial is kept as a patch for review beside the note on
robust cancellation.
