Robust cancellation
===================

The bias loop cancels IM2 in each main drain current up to a residual that
the model bench splits into terms: the loop's finite gain, the RF loss
2(1 - kappa) at the bias gate, the static Vds difference between DP and NB,
the RF swing of DP, the envelope path and, with the LO static, the curvature
of the static switch pair. Today the in-phase terms are each 2 to 5 % of the
uncancelled IM2 and cancel in pairs, so their sum moves with process,
temperature, supply and the LO condition. We judged every cure on the drawn
core, as signoff does, and against the project rows that now carry the
budget. No cure closes it. A larger Cb centres the sum and meets the typical
row, and four bias fingers with a larger Cb bring the mismatch share close
to its rows, but the corner spread of the sum stays near 5 points against
a window of 2, and the low-power gain at ss_hot falls to the limit. The
netlist and the layout are unchanged.

Budget
------

The budget follows from the specification's single-ended IIP2 rows (+25 dBm
in high-linearity mode, +20 dBm in low-power mode, untrimmed). With the
uncancelled IIP2 near -1 dBm (HL) and -5 dBm (LP) at tt, the residual of one
side may be 5.0 % (HL) and 5.6 % (LP) of the uncancelled IM2. With 2.4 % in
quadrature, 99 % of copies pass on both sides when the systematic in-phase
sum stays within 0.5 % and the in-phase mismatch within 1.6 % a sigma (lunmix
architecture, section Robust cancellation). The lines are project rows in
signoff/lunmix.toml:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Case
   * - inphase_sum_hl
     - at most 0.5 %
     - tt, HL, LO running
   * - inphase_sum
     - at most 1 %
     - every corner, both modes, LO static and running
   * - quadrature
     - at most 2.4 %
     - tt, worse mode and LO condition
   * - mc_share_hl, mc_share_lp
     - at least 99 % of 1000 copies
     - over +25 dBm (HL) and +20 dBm (LP), tt, LO running
   * - kappa_hl, kappa_lp, core kappa
     - at least 0.98
     - every corner
   * - stability
     - at least 45 deg
     - every corner

A change to the core also keeps the architecture's tighter targets: phase
margin 60 deg, power 15 mW (HL, tt, limit 20 mW), conversion gain 6.5 and
3.5 dB at ss_hot on the extracted core (limits 6 and 3 dB) and a core of at
most 1.5 times today's 11,014 um2. They are design targets, not rows, and
every trial is judged against both.

How the trials were run
-----------------------

Every figure below comes from ``signoff sim`` on commit 0e95683 with
signoff/lunmix.toml as it stands, so the core is simulated from its
extraction of build/layout. A trial is a patch of spice/ and
layout/lunmix_core.tcl kept outside the repository, followed by
``make layout`` and ``signoff run signoff/lunmix_core.toml`` (DRC, LVS and
the core kappa row). Model terms come from the model bench, phase margin
and kappa from the stability bench, the shares from the mismatch bench at
tt (seeds 1 and 2), gain and power from conv. The schematic figures
(``--schematic``) are given beside the drawn ones only for comparison.

Drawn baseline
--------------

Model and stability benches, commit 0e95683, drawn core, terms in % of the
uncancelled IM2 with the LO running:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - loop re
     - kappa
     - static Vds
     - DP swing
     - sum, running
     - sum, static
     - quadrature
     - iip2_se (dBm)
     - PM (deg)
   * - tt, HL
     - +3.06
     - +2.79
     - -1.40
     - -3.94
     - +0.53
     - +2.15
     - 2.34
     - +31.10
     - 87.1
   * - tt, LP
     - +3.04
     - +2.64
     - -2.65
     - -3.07
     - -0.01
     - +1.44
     - 3.72
     - +23.20
     - 88.9
   * - ss_cold, HL
     - +3.56
     - +2.54
     - +0.97
     - -5.21
     - +1.95
     - +3.46
     - 2.28
     - +28.17
     - 86.9
   * - ss_cold, LP
     - +3.49
     - +2.51
     - -1.00
     - -4.20
     - +0.90
     - +2.44
     - 3.48
     - +22.48
     - 88.5
   * - ff_cold, HL
     - +3.38
     - +3.00
     - -3.80
     - -3.84
     - -1.33
     - +0.30
     - 1.93
     - +30.87
     - 88.0
   * - ff_cold, LP
     - +3.37
     - +2.96
     - -4.59
     - -3.24
     - -1.55
     - -0.16
     - 3.08
     - +22.94
     - 89.6
   * - ss_hot, HL
     - +3.62
     - +3.07
     - +0.02
     - -5.24
     - +1.42
     - +3.37
     - 2.36
     - +31.61
     - 87.7
   * - ss_hot, LP
     - +3.55
     - +3.03
     - -1.66
     - -3.96
     - +0.93
     - +2.48
     - 3.72
     - +24.46
     - 89.3

The envelope term stays within 0.1 %. The switch-curve term (LO static only)
is +1.6 to +2.3 %, which is why every LO-static sum lies 1.4 to 1.9 points
above the running one. Against the rows, the baseline misses inphase_sum_hl
(0.53 %), inphase_sum (3.46 % at ss_cold, HL, LO static) and quadrature
(3.72 % at tt, LP). It meets the kappa rows (0.9842 at worst, ff_cold) and
stability (86.9 deg at worst, ss_cold). The mismatch bench gives the shares
in the table under "Trial E".

Drawn against schematic
-----------------------

The same runs on the schematic give in-phase sums from -1.57 % (ff_cold, LP,
running) to +1.82 % (ss_cold, HL, static), a spread of 3.4 points, against
5.0 points drawn. The difference is not the kappa term alone:

- the kappa term is 0.76 to 0.94 points larger drawn, from the wiring at the
  bias gates
- the static Vds term moves by +0.80 points at ss_cold and -0.97 points at
  ff_cold (HL, running), so the drawn core widens the corner spread
- the sum moves by +1.5 to +1.7 points at ss_cold and ss_hot, +0.7 at tt and
  -0.3 to 0 at ff_cold

A schematic trial therefore says little about the drawn sum at the slow
corners, so every trial below was judged drawn.

Residual and IIP2
-----------------

The model's complete residual (term_MODE_CONDITION_full) sets the IIP2, and
iip2_se follows the uncancelled IIP2 less 20 log of its size within 0.25 dB
in every run above. The in-phase sum of the terms lies within 0.46 points of
the complete residual's in-phase part in every case. In the first round the
static Vds term was taken at the LO-static drain level for the running case
as well, which missed the running DP shift (-65 mV in HL at tt) and left a
gap of about 0.9 points (trial C at tt, HL, complete residual +1.0 % against
a sum of +0.10 %). That gap, not a fault in the figures, is why trial C's
HL IIP2 did not follow its terms. The model now takes each condition's own
drain level.

Trial E, Cb as the centring knob
--------------------------------

The kappa term follows 2(1 - kappa), and 1 - kappa falls as Cb grows, so the
side of the four Cb squares shifts every sum by nearly the same share of its
kappa term. The drawn core needs one layout change for a side over
22.4 um: the main gate's riser into the shared bottom plate moves in to the
end of the gate bus, still under the plate. Two sides were drawn:

.. list-table:: Drawn core, commit 0e95683 with the trial patch
   :header-rows: 1

   * - Figure
     - 22.36 um (today)
     - 25.0 um
     - 27.7 um
   * - Sum, tt, HL, running (row 0.5 %)
     - +0.53 %
     - -0.02 %
     - -0.52 %
   * - Sum, tt, LP, running
     - -0.01 %
     - -0.53 %
     - -0.93 %
   * - Sum, worst case (row 1 %)
     - +3.46 % (ss_cold, HL, static)
     - +2.94 % (ss_cold, HL, static)
     - -2.56 % (ff_cold, LP, running)
   * - Quadrature, tt (row 2.4 %)
     - 3.72 %
     - 3.72 %
     - 3.73 %
   * - Core kappa, worst (row 0.98)
     - 0.9859
     - 0.9872
     - 0.9894
   * - Lowest iip2_se, HL / LP (dBm)
     - +28.17 / +22.48
     - +29.08 / +22.25
     - +28.65 / +21.69
   * - Phase margin, worst
     - 86.9 deg
     - 86.9 deg
     - 86.9 deg
   * - Core area
     - 11,014 um2
     - 12,434 um2
     - 13,945 um2
   * - mc_share_hl, seeds 1 / 2 (row 99 %)
     - 84.1 / 84.7 %
     - 85.9 / 87.1 %
     - not run
   * - mc_share_lp, seeds 1 / 2 (row 99 %)
     - 88.7 / 89.7 %
     - 88.3 / 88.5 %
     - not run
   * - Conv gain at ss_hot, HL / LP (targets 6.5 / 3.5 dB)
     - 7.54 / 3.80 dB
     - 7.49 / 3.75 dB
     - not run

A 25 um side meets inphase_sum_hl with 0.48 points to spare and raises
kappa, so it costs nothing but 1,420 um2 of core. It cannot meet
inphase_sum: the sums span 5 points over the corners and LO conditions,
and a Cb change shifts them together, so the best centring (27.7 um) still
leaves 2.56 %. The high-linearity share moves by under 2.5 points, because
the main-to-bias mismatch sets it (gate offset sigma 3.45 mV with either
Cb), not the 0.5 point shift of the mean.

Trial C+E, four bias fingers with a larger Cb
---------------------------------------------

Trial C of the first round (four 6.42 um bias fingers, IB legs and drain
tracking doubled) with the Cb side at 29.5 um. The bias array grows with
``bias_fingers`` in layout/lunmix_core.tcl. The wider row brought the quad's
LOP riser onto the DP riser, so the phase risers now stand 1.2 um outside
the drain risers when the row is wider than the quad, and the core's LVS and
DRC passed. It ran drawn and on the schematic:

.. list-table:: Commit 0e95683 with the trial patch
   :header-rows: 1

   * - Figure
     - Drawn
     - Schematic
   * - Sum, tt, HL, running (row 0.5 %)
     - +0.08 %
     - -0.48 %
   * - Sum, tt, LP, running
     - -0.50 %
     - -1.09 %
   * - Sum, worst case (row 1 %)
     - +2.85 % (ss_hot, HL, static)
     - -2.15 % (ff_cold, LP, running)
   * - Quadrature, tt (row 2.4 %)
     - 2.30 % (LP)
     - 2.08 % (LP)
   * - kappa, worst (row 0.98)
     - 0.9845 (stability), 0.9844 (core)
     - 0.9879
   * - Phase margin, worst (target 60 deg)
     - 77.0 deg (ss_cold, HL)
     - 78.4 deg
   * - Lowest iip2_se, HL / LP (dBm)
     - +31.42 / +24.82
     - +31.39 / +24.19
   * - IIP3, worst (row -10 dBm)
     - -3.75 dBm
     - -4.37 dBm
   * - Conv gain at ss_hot, HL / LP (targets 6.5 / 3.5 dB)
     - 6.85 / 3.02 dB
     - not run
   * - Power, HL (target 15 mW)
     - 11.96 mW at tt, 10.92 mW at ss_hot (10.34 mW today)
     - not run
   * - Main current, HL / LP (rows 0.95 to 1.05 / 0.475 to 0.525 mA)
     - 0.930 / 0.457 mA at tt, 0.885 / 0.439 mA at ss_cold
     - not run
   * - Blocker shift (row 5 %)
     - 2.08 % at tt, 3.36 % at ss_cold
     - not run
   * - Start-up, settled copies of 40 (row startup_mismatch)
     - 25 at tt, 13 at ss_cold
     - not run
   * - Core area (target 16,521 um2)
     - 14,984 um2
     - not applicable
   * - mc_share_hl, seeds 1 / 2 (row 99 %)
     - 95.3 / 96.4 %
     - 96.3 / 95.4 %
   * - mc_share_lp, seeds 1 / 2 (row 99 %)
     - 99.1 / 99.3 %
     - 98.5 / 97.8 %
   * - Main-to-bias gate offset sigma
     - 2.59 mV (3.45 mV today, seed 1)
     - 2.48 mV

C+E meets inphase_sum_hl, the quadrature row and mc_share_lp on the drawn
core, which no other trial does. It still misses inphase_sum (2.85 %) and
mc_share_hl (95.3 %). With IB doubled the main current falls to 0.930 mA
(HL) at tt and 0.885 mA at ss_cold, out of the imain rows, so part of the
0.7 dB gain loss is a bias shift, and the start-up copies whose final
current lies more than 10 % off nominal rise to 15 of 40 at tt and 27 at
ss_cold (blocker and start-up benches, drawn core). The low-power gain at
ss_hot (3.02 dB) misses the 3.5 dB target and clears the specification's
3 dB by only 0.02 dB. It changes the mirror ratio from the specification's 1:5
(today 1:4.67) to 1:2.34, an architecture change that needs its own design
review.

The first round, corrected
--------------------------

- A (drain replicas and a resistor level shift) was run at a starved bias
  point: a 0.55 V drop under its own 0.56 V minimum, a cascode that left
  VDD - NB at 0.42 V and a main current of 0.70 mA, with R_E + R_S of
  2.9 kohm, over the 2.18 kohm that keeps the envelope pole (0.73 pF at the
  gate) above 100 MHz. It does not judge the cure. A drop that tracks
  DP - NR has an open window at every corner, and R_S can be bypassed by a
  MIM capacitor. The cure is untried.
- B (L 0.25 um, W 1.39 times) grows both gate areas 1.93 times, so by area
  it matches better than C (gate offset sigma near 2.45 mV against 2.6 mV).
  On its own figures it leaves the low-power quadrature at 3.71 % and the
  low-power gain at ss_hot near 3.0 dB on the drawn core, under the 3.5 dB
  target. Its mismatch share was not run.
- C's first-round verdict on kappa holds (0.979 at ff_cold, schematic), and
  a larger Cb is what it needed (C+E above). Its power rose 0.50 mW where
  doubled IB alone should add 0.77 mW, which is unexplained.
- D held Vgs while it scaled width and IB together, so it could not move
  a2/a1 and says nothing about kappa compensation by overdrive or L. It did
  move the sum (-1.12 to -0.89 % on the schematic).
- The hand pole model of the first round (73 to 82 deg) disagrees with the
  stability bench (86.9 to 89.6 deg drawn) and is withdrawn, with the
  470 ps bound on R_S used against A. Phase margin is judged on the bench.

Other rows and cases
--------------------

The differential IIP2 of the worst 1 % of 1000 copies (row +45 dBm) is +60.8
dBm today, +60.0 dBm with a 25 um Cb and +63.6 dBm for C+E (mismatch bench,
tt, seed 1). The blocker and start-up benches ran for C+E only, at tt and
ss_cold. The ff 85 C 1.71 V crossing was not run for any trial. IIP3 on the
model stays between -3.6 and -4.4 dBm for every trial against -10 dBm. Trial
A2 (drain replicas with a tracking drop) was not built.

Open items
----------

- inphase_sum needs the corner spread of the sum cut from 5 points to under
  2, which only a change to the Vds terms can do. Cb then centres it.
- The share rows need an in-phase mismatch sigma near 1.6 %. Four bias
  fingers with a larger Cb (C+E) come closest, at the cost of low-power
  gain and the 1:5 mirror ratio.
- The quadrature row needs more loop gain in low-power mode, which C+E
  gives.
- C+E needs its IB legs recentred for the 1.0 and 0.5 mA main currents
  before any of its figures can stand, and its phase margin at the
  crossings is open.
