Kappa compensation by a width ratio
===================================

One trial made each bias device 2(1 - kappa) wider (fingers 6.42 to
6.60 um) and raised IB to match (IB legs and drain tracking 1.028 times),
to offset the kappa term.

At tt on the schematic (scratch copy of bba18f6), the kappa term moved from
+1.94 to +1.99 % (HL) and the in-phase sum from -1.12 to -0.89 %. The shift
came from the static Vds term (-2.25 to -2.07 %).

Cause
-----

The loop nulls the summed bias current's envelope, so the residual is
1 - kappa^2 (a2/a1)_bias / (a2/a1)_main. At equal L, finger width and Vgs,
a2/a1 does not depend on the number of fingers, so a width ratio changes the
mirror ratio and the loop gain but never the kappa term. The small change
that was seen came with the kit model's width dependence between 6.42 and
6.60 um fingers and with the drain tracking legs, which were scaled too. The
trial held Vgs, so it cannot judge compensation by a bias device at another
overdrive or L. Cb was tried instead as the centring knob (failure note
"Cb as the centring knob").

Fix
---

None. The netlist is unchanged.
