Cb as the centring knob
=======================

Two trials raised the side of the four Cb squares from 22.36 um to 25.0 and
27.7 um, in spice/lunmix_gm.spice and layout/lunmix_core.tcl together, to
shift the in-phase sum through the kappa term. Over 22.4 um the inner plate
passes the end of the gate bus, so the main gate's riser was moved in to the
bus end, still under the plate, and the core's LVS and DRC passed.

Model, stability and core benches on the drawn core (commit 0e95683 with
the patch):

- kappa term at tt, HL: +2.79 % today, +2.27 % at 25.0 um, +1.80 % at 27.7 um
- sum at tt, HL, LO running: +0.53, -0.02 and -0.52 %
- worst sum over the corners, modes and LO conditions: +3.46, +2.94 and
  -2.56 %
- core kappa at worst 0.9859, 0.9872 and 0.9894, phase margin 86.9 deg in
  every case
- mismatch bench at 25.0 um: 85.9 / 87.1 % of 1000 copies over +25 dBm (HL,
  seeds 1 / 2) and 88.3 / 88.5 % over +20 dBm (LP)

Cause
-----

Cb shifts every sum by nearly the same amount, while the sums span 5 points
over the corners and LO conditions on the drawn core, so no Cb brings them
within 1 %. The static Vds term sets most of the spread. The shares depend
on the mismatch sigma, which Cb does not change.

Fix
---

None. The netlist and layout are unchanged. A 25 um side meets the typical
in-phase row and could join a cure that narrows the spread.
