Bias gate jumper too close to the Cb plates
===========================================

The first drawn core failed DRC. KLayout's capm.2b_a (1.2 um from a MIM
bottom plate to other metal3) and Magic's capm.11 (1.34 um from capm to
unrelated metal3) were hit where the GB jumper climbs between the two Cb of
a side, and a via stack landing of 0.4 by 0.4 um missed the metal3 minimum
area.

Cause
-----

The gap between the two Cb was 2.3 um, so the 0.6 um jumper stood 0.85 um
from each bottom plate. The via stack used the smallest square that holds a
cut.

Fix
---

The gap was first widened to 4.2 um, which cleared each plate by 1.8 um.
The present layout has no gap: each side's two Cb share one bottom plate, and
the bias gate climbs on metal3 to 1.35 um under that plate and goes on to the
inner top plate on metal4. Via2 and via3 in a stack are 0.5 um squares. DRC of
lunmix_core is clean.
