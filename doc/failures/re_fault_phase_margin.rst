R_E drawn 20 times too long keeps its phase margin
==================================================

The plan expected the bias loop's phase margin to fall to about 36 deg in
high-linearity mode with R_E drawn 20 times too long, so the planted fault was
meant to fail the stability row. With R_E drawn 95 um long (about 13.8 kohm)
in the layout, the stability bench on the extracted core gave 61.2 deg at tt
and 62.6 to 63.4 deg at ss_cold, ss_hot and ff_cold, all above 45 deg.

Cause
-----

The crossover falls from 399 to 252 MHz with the fault, and the phase there
moves from -91 to -119 deg, so the extra pole of R_E (Cin + Cg) costs 28 deg
at crossover and not the 53 deg of the estimate. DC is untouched, because no
current flows in R_E, and the gain rises a little, because R_E loads the gate
less.

Fix
---

The envelope return corner falls to about 15 MHz, so the cancellation at the
10 MHz product is lost. The two-tone run at tt gave +16.7 dBm (high-linearity)
and +12.8 dBm (low-power) of single-ended IIP2 with the fault, against limits
of 25 and 20 dBm. The fault entry is aimed at twotone_iip2_hl, the shortest
bench whose row it fails.
