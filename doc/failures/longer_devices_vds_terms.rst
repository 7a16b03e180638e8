Longer transconductor devices for the Vds terms
===============================================

One trial lengthened the main and bias devices from L 0.18 um to 0.25 um with
W scaled by 1.39 (main fingers 8.33 um, bias fingers 8.92 um), to shrink the
static Vds and DP swing terms at their source.

At tt on the schematic (scratch copy of bba18f6), high-linearity mode:

- static Vds term -2.25 to -1.81 %, DP swing term -4.02 to -2.94 %
- kappa 0.990 to 0.983, kappa term +1.94 to +3.28 %
- divider 0.835 to 0.750, conv gain 10.53 to 9.62 dB (LP 6.81 to 5.99 dB)
- in-phase sum -1.12 to +0.53 %, iip2_se_hl +31.5 to +31.3 dBm

Cause
-----

Gate capacitance grows as W L, so the doubled bias gate capacitance raised
the kappa term by as much as the Vds terms fell, and the sum stayed a balance
of large terms. On its own figures the low-power quadrature rose to 3.71 %
and the low-power gain at ss_hot would land near 3.0 dB on the drawn core
(4.73 dB schematic baseline, less 0.82 dB for the trial and 0.9 dB for the
drawn wiring), under the 3.5 dB target. The gate area grows 1.93 times, so
its matching would be better than that of four bias fingers, but its
mismatch share was not run.

Fix
---

None. The netlist is unchanged.
