R_E drawn 20 times too long keeps its phase margin
==================================================

The plan expected the bias loop's phase margin to fall to about 36 deg in
high-linearity mode with R_E drawn 20 times too long, so the planted fault was
meant to fail the stability row. With R_E drawn 95 um long (about 13.8 kohm),
the stability bench on the extracted core gave 61.1 deg at tt and 62.5 to
63.4 deg at ss_cold, ss_hot and ff_cold, all above 45 deg.

Cause
-----

The crossover falls from 399 to 253 MHz with the fault, and the phase there
moves from -91 to -119 deg, so the extra pole of R_E (Cin + Cg) costs 28 deg
at crossover and not the 53 deg of the estimate. DC is untouched, because no
current flows in R_E, and the gain rises a little, because R_E loads the gate
less.

Fix
---

The envelope return corner falls to about 15 MHz, so the cancellation at the
10 MHz product is lost. In the fault check of the CI run on commit cbf978a
the two-tone run at tt gave +16.6 dBm of single-ended IIP2 in high-linearity mode against the limit of
25 dBm (an earlier cut of the layout gave +12.8 dBm in low-power mode against
20). The fault entry is aimed at twotone_iip2_hl, the shortest bench whose row
it fails.
