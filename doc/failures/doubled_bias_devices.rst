Doubled bias devices
====================

One trial gave each bias device four 6.42 um fingers instead of two (1:2.34)
and doubled IB, for matching and loop gain. The main-to-bias offset sigma
falls from 3.4 mV to 2.6 mV by area. The mirror ratio moves from the
specification's 1:5 (today 1:4.67) to 1:2.34.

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
terms. The power rose 0.50 mW where doubled IB alone should add 0.77 mW,
and the currents were not measured, so part of the gain loss may be a bias
shift.

A second trial kept the four fingers and raised the Cb side from 22.36 to
29.5 um, drawn (model, stability, conv and mismatch benches on the drawn
core, commit 0e95683 with the patch). The in-phase sum at tt, HL, running
came to +0.08 %, the quadrature to 2.30 % at worst at tt and kappa to 0.9845
at worst. The share of 1000 copies over the IIP2 limits reached 99.1 / 99.3 %
in low-power mode (seeds 1 / 2) but only 95.3 / 96.4 % in high-linearity
mode, the worst sum stayed at +2.85 % (ss_hot, HL, LO static), and
the low-power gain at ss_hot fell to 3.02 dB against 3.80 dB today. The
main current came to 0.930 mA (HL) and 0.457 mA (LP) at tt, out of the imain
rows, and 15 of 40 start-up copies at tt settled more than 10 % off nominal.
IB must be recentred before the trial can be judged.

Fix
---

Not built. The netlist and layout are unchanged.
