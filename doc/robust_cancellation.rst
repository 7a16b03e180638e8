Robust cancellation
===================

The bias loop cancels IM2 in each main drain current up to four in-phase
residual terms and one quadrature term. Today the in-phase terms are each
near 2 to 5 % of the uncancelled IM2 and cancel in pairs: the loop's finite
DC gain and the RF loss 2(1 - kappa) at the bias gate push one way, the
static Vds difference between DP and NB and the RF swing of DP push the
other. We weighed four cures that should make the terms small instead of
balanced, each by hand and by one recorded trial on the schematic. None of
them closes the budget below, so no circuit change is proposed yet. Trial C
(more bias-device area) comes closest and is kept as a patch for review
(see "Candidate patch").

Budget
------

Every term is a fraction of the uncancelled IM2 of one main drain current,
as the model bench prints it (term_MODE_NAME_re and _mag, LO running).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
   * - Systematic in-phase sum (sum_re), tt, high-linearity
     - at most 0.5 %
   * - The same at tt, ss_cold, ff_cold and ss_hot, both modes
     - at most 1 %
   * - Quadrature, the loop term's imaginary part
     - at most 2.4 %
   * - In-phase mismatch, one sigma
     - at most 1.6 % (main-to-bias gate offset sigma near 2.6 mV)
   * - Phase margin of the bias loop
     - at least 60 deg
   * - Power, high-linearity, tt
     - at most 15 mW
   * - Conversion gain at ss_hot, extracted core
     - at least 6.5 dB (HL) and 3.5 dB (LP)
   * - Core area
     - at most 1.5 times today's 11,014 um2 (104.1 by 105.8 um)

How the trials were run
-----------------------

Every trial netlist is a scratch copy of spice/ on commit bba18f6 with one
change, run through ``signoff sim`` with a copy of signoff/lunmix.toml that
lacks the core's layout key, so the core is simulated from its schematic.
The schematic gives a smaller kappa term than the drawn core (1.9 % against
2.8 % at tt), because extraction adds capacitance at the bias gates, so every
trial is compared with the schematic baseline of the same runs. Model terms
come from the model bench, phase margin and T(10 MHz) from the stability
bench, gain and power from conv. Trial A needed the model's decks to take a
bias bank with its own NR port, which is committed on its own.

Schematic baseline
------------------

.. list-table:: Model bench on the schematic, commit bba18f6 (% of the uncancelled IM2)
   :header-rows: 1

   * - Corner, mode
     - loop re
     - quadrature
     - kappa
     - static Vds
     - DP swing
     - envelope
     - sum re
     - IIP2 (dBm)
   * - tt, HL
     - +3.05
     - 2.13
     - +1.94
     - -2.25
     - -4.02
     - +0.17
     - -1.12
     - +31.54
   * - tt, LP
     - +3.02
     - 3.38
     - +1.91
     - -3.27
     - -3.21
     - +0.18
     - -1.39
     - +23.26
   * - ss_cold, HL / LP
     - +3.55 / +3.47
     - 2.08 / 3.19
     - +1.78 / +1.75
     - -1.85 / -3.02
     - -5.33 / -4.38
     - +0.22 / +0.23
     - -1.63 / -1.95
     - +30.70 / +23.14
   * - ff_cold, HL / LP
     - +3.36 / +3.34
     - 1.75 / 2.83
     - +2.19 / +2.15
     - -3.78 / -4.45
     - -3.88 / -3.34
     - +0.09 / +0.10
     - -2.02 / -2.20
     - +31.23 / +22.96
   * - ss_hot, HL / LP
     - +3.60 / +3.52
     - 2.18 / 3.42
     - +2.13 / +2.09
     - -2.04 / -3.16
     - -5.41 / -4.22
     - +0.10 / +0.11
     - -1.61 / -1.66
     - +33.12 / +24.83

The baseline already misses two lines on the schematic. The in-phase sum
exceeds 1 % at every corner, and the low-power quadrature term (2.8 to
3.4 %) exceeds 2.4 %. The model's loop_go_b figure, go/(kappa a1 + go) of the
bias device, is 2.6 % at tt in both modes, so nearly all of the loop's
in-phase term is the bias device's own output conductance at NB.

The loop by hand
----------------

With NB joined to NR the loop is an integrator on Cin + Cg + C_NB, where
C_NB is what hangs on NB. An .ac run of the bias bank alone at tt gives
144 fF (HL) and 136 fF (LP), and the bias drains add 15 to 23 fF, so
C_NB is about 0.16 pF against 0.73 pF at the gate. The loop is

T(f) = T0 / (1 + j f/fp) / (1 + j f/f2)

with T0 = kappa gm3/go3 near 38 (1/loop_go_b), fp = go3/(2 pi (Cin + Cg +
C_NB)) near 9 MHz, and f2 = 1/(2 pi R_E C_NB Cx/(Cx + C_NB)) with
Cx = Cin + Cg, which is 1.8 GHz at tt for R_E = 690 ohm. R_E rises about 10 %
at ss_cold (R high) and falls about 10 % at ff_cold, and C_NB moves with the
junction corner in the same direction, so f2 lies near 1.5 GHz at ss_cold
and 2.1 GHz at ff_cold. The unity-gain frequency is T0 fp, 280 to 460 MHz,
which leaves f2 at least three times above it in both modes at both corners.
The stability bench agrees (86.9 to 89.6 deg on the drawn core at every
corner).

Any cure that lengthens the path from NB to the gates lowers f2. A series
resistor R_S in that path puts f2 at 1/(2 pi (R_E + R_S) C_NB), and for
f2 >= 1 GHz at ss_cold R_E + R_S must stay under about 1 kohm.

The four cures
--------------

**A. Bias drains at the main drains' level.** A replica of each switch pair,
scaled by 1:4.67 (two nfet_01v8_lvt of 13.7 um, L 0.15, gated by LOP and
LON), is placed in series with each bias drain, so D3 and D4 sit and swing as
DP and DN do. NB then stands near the IF level, and a level shift returns it
to the gate level at NR. On paper this removes both Vds terms and, because
the replica cascodes the bias drain, most of the loop's in-phase term, which
leaves kappa (+1.9 %) alone.

Headroom sets the level shift. From the model's operating points on the
schematic:

.. list-table:: Operating points, model bench, schematic (V)
   :header-rows: 1

   * - Corner
     - VDD
     - NR, HL / LP
     - DP, HL / LP
     - IFP, HL
   * - tt
     - 1.80
     - 0.819 / 0.766
     - 1.039 / 1.072
     - 1.415
   * - ss_cold
     - 1.71
     - 0.859 / 0.811
     - 0.873 / 0.902
     - 1.282
   * - ff_cold
     - 1.89
     - 0.814 / 0.769
     - 1.150 / 1.179
     - 1.570

NB must stand at least one replica Vdsat (about 0.15 V) over DP, and at
least 0.25 V under VDD for the IB source. The drop from NB to NR must
therefore be at least 0.56 V (ff_cold, LP) and at most 0.60 V (ss_cold,
HL). A resistor drop fed from the IREF mirror moves about 15 % with the
resistor corner, upward at ss_cold and downward at ff_cold, which is the
wrong way at both ends, so the drop must track DP - NR itself (a sink fed
from a replica of the drain tracking), not a fixed current. With a cascode
on the IB source the window closes completely at 1.71 V.

The resistor drop also fails the pole condition. The IB source's drain
capacitance grows with its current (0.29 fF per uA for the L 4 um legs), and
its current now includes the sink, I_s = 0.58 V/R_S. The time constant
(R_E + R_S) C_NB is at least 470 ps near R_S = 0.9 kohm, which puts f2 near
340 MHz, under the unity-gain frequency, for any sink current. A follower
instead of the resistor moves the integrator onto NB, as DR61 found (T(10
MHz) 16.5 at 60 deg, a quadrature term near 6 %).

The trial (build/trials/A on bba18f6): replicas as above, the drain tracking
removed, the IB legs resized to carry the core's 428 uA and a 250 uA sink,
a PMOS cascode on the IB source, R_S of 2.2 kohm and the sink at NR. At tt
the cascode ran out of headroom (VDD - NB = 0.42 V), the IB source
delivered 0.3 mA to the core instead of 0.43 mA, the main current fell to 0.70 mA and T(10 MHz) fell to 5.7 (HL)
and 6.9 (LP). See the failure note "Drain replicas with a resistor level
shift".

**B. Longer main and bias devices.** L 0.25 um with W scaled by 1.39 (main
fingers 8.33 um, bias 8.92 um) holds the overdrive. The Vds terms shrink
(static -2.25 to -1.81 %, DP swing -4.02 to -2.94 % at tt, HL), but the gate
capacitance doubles. Kappa falls to 0.983 and its term grows to 3.3 %, the
divider falls from 0.835 to 0.750 and conv at tt loses 0.9 dB (HL). The
sum stays balanced, not small. An earlier resizing at this L gave 2.58 dB
of low-power gain at ss_hot (failure note "Larger transconductor fingers for
bias-device matching"), under the budget's 3.5 dB. See "Longer transconductor
devices for the Vds terms".

**C. More bias-device area.** Four bias fingers instead of two (1:2.34) with
IB doubled. This is the only cure that meets the mismatch line: the
main-to-bias offset sigma goes as sqrt(1/A_main + 1/A_bias), which falls from
3.4 mV to 2.6 mV. Loop gain rises slightly (T(10 MHz) 27.9 against 26.2 at
tt, HL), and the quadrature term falls to 1.2 to 2.1 % at every corner in
both modes. The gate capacitance at gb doubles, so kappa falls to 0.982 at
tt and 0.979 at ff_cold (schematic), under the kappa_hl target of 0.98, and
the kappa term grows to 3.3 to 4.1 %. That growth is what now balances the
Vds terms, so the sum is again balanced, not small. Holding kappa at 0.99
takes Cb about 1.8 times larger, and by estimate the sum then falls to
about -1.5 %.
Gain falls 0.6 dB at ss_hot in both modes. See "Doubled bias devices".

**D. Kappa compensated by a width ratio.** The bias loop forces the summed
bias current's envelope to zero, so the residual on one side is
1 - kappa^2 (a2/a1)_bias / (a2/a1)_main. At equal L, finger width and Vgs,
a2/a1 does not depend on the number of fingers, so a bias device 2(1 - kappa)
wider with IB raised to match changes the mirror ratio and the loop gain,
never the kappa term. The trial (bias fingers 6.60 um, IB legs and drain
tracking 1.028 times) confirms it: the kappa term moved from +1.94 to
+1.99 %, and what moved the sum (-1.12 to -0.89 %) was the static Vds term,
through the kit model's width dependence between 6.42 and 6.60 um fingers.
See "Kappa compensation by a width ratio".

Trials side by side
-------------------

All runs at tt on the schematic, base commit bba18f6. Model terms are in %
of the uncancelled IM2, HL / LP.

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - A
     - B
     - C
     - D
   * - loop re
     - +3.05 / +3.02
     - +13.65 / +10.37
     - +2.29 / +2.17
     - +3.19 / +3.16
     - +3.05 / +3.03
   * - quadrature
     - 2.13 / 3.38
     - 6.69 / 7.82
     - 2.38 / 3.71
     - 1.37 / 2.13
     - 2.11 / 3.33
   * - kappa
     - +1.94 / +1.91
     - +2.13 / +2.09
     - +3.28 / +3.21
     - +3.65 / +3.57
     - +1.99 / +1.95
   * - static Vds
     - -2.25 / -3.27
     - +1.65 / +1.80
     - -1.81 / -2.38
     - -2.39 / -3.42
     - -2.07 / -3.00
   * - DP swing
     - -4.02 / -3.21
     - -3.38 / -3.06
     - -2.94 / -2.27
     - -3.86 / -3.17
     - -4.01 / -3.21
   * - envelope
     - +0.17 / +0.18
     - -0.05 / -0.04
     - -0.30 / -0.28
     - -0.48 / -0.45
     - +0.15 / +0.16
   * - sum re
     - -1.12 / -1.39
     - +14.00 / +11.17
     - +0.53 / +0.45
     - +0.10 / -0.31
     - -0.89 / -1.07
   * - iip2_se (dBm)
     - +31.54 / +23.26
     - +11.84 / +10.54
     - +31.29 / +23.82
     - +34.47 / +28.33
     - +31.71 / +23.54
   * - T(10 MHz)
     - 26.1 / 21.4
     - 5.7 / 6.9
     - 29.7 / 22.8
     - 27.9 / 25.4
     - 26.2 / 21.6
   * - Phase margin (deg)
     - 88.1 / 89.5
     - 77.3 / 72.1
     - 87.0 / 88.5
     - 79.3 / 82.9
     - 87.8 / 89.3
   * - kappa_hl
     - 0.990
     - 0.989
     - 0.983
     - 0.982
     - 0.990
   * - gain (dB), conv
     - 10.53 / 6.81
     - not run
     - 9.62 / 5.99
     - 9.91 / 6.08
     - 10.50 / 6.77
   * - power_hl (mW), conv
     - 10.94
     - not run
     - 10.90
     - 11.44
     - 10.94

Trial C at the other corners (model, stability and conv on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner, HL / LP
     - sum re (%)
     - quadrature (%)
     - kappa term (%)
     - iip2_se (dBm)
     - T(10 MHz), PM (deg)
     - kappa_hl
   * - ss_cold
     - -0.21 / -0.58
     - 1.35 / 2.02
     - +3.31 / +3.25
     - +30.17 / +26.84
     - 24.7 / 23.5, 78.5 / 81.6
     - 0.983
   * - ff_cold
     - -1.07 / -1.15
     - 1.21 / 1.88
     - +4.14 / +4.06
     - +37.95 / +28.45
     - 25.8 / 24.1, 81.0 / 84.3
     - 0.979
   * - ss_hot
     - +0.15 / -0.09
     - 1.39 / 2.12
     - +4.03 / +3.94
     - +34.74 / +29.74
     - not run
     - not run

Conv at ss_hot gave 7.83 dB (HL) and 4.09 dB (LP) for trial C against
8.38 and 4.73 dB for the baseline, both on the schematic. The drawn core
loses about 0.9 dB in low-power mode against its schematic (3.80 dB in the
CI run on cbf978a), so trial C would land near 3.2 dB there.

Trial C against the budget
--------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Trial C
     - Met
   * - Sum re, tt, HL
     - at most 0.5 %
     - +0.10 %
     - yes, by balance
   * - Sum re, every corner, both modes
     - at most 1 %
     - -1.15 % (ff_cold, LP)
     - no
   * - Sum re, LO static
     - at most 1 %
     - not evaluated
     - open
   * - Quadrature
     - at most 2.4 %
     - 2.13 % (tt, LP)
     - yes
   * - Gate offset sigma
     - near 2.6 mV
     - 2.6 mV by area
     - yes, on paper
   * - Phase margin
     - at least 60 deg
     - 78.5 deg (ss_cold, HL)
     - yes
   * - Power, HL, tt
     - at most 15 mW
     - 11.44 mW (schematic)
     - yes
   * - Gain, LP, ss_hot, extracted
     - at least 3.5 dB
     - about 3.2 dB (estimate)
     - no
   * - kappa_hl target
     - at least 0.98
     - 0.979 (ff_cold, schematic)
     - no

Candidate patch
---------------

Trial C is kept as a patch against bba18f6 outside the repository
(build/cure.patch in the working tree). It changes xm3 and xm4 to four
6.42 um fingers (w 25.68, nf 4) and doubles the IB legs (xmplp, xmplpt,
xmphl) and the drain tracking legs (xmtrlp, xmtrhl) in lunmix_bias. It is not
proposed for the build as it stands, because it misses the corner sum, the
low-power gain at ss_hot and the kappa target.

What the cures cost
-------------------

- A: four replica devices of 13.7 um in the core (about 60 um2 with their
  guard), a sink and R_S in the bias bank, and 0.45 mW for a 250 uA sink.
  It needs a new port between the bias bank and the core and a drop that
  tracks DP - NR. It did not close.
- B: the main and bias devices grow by 1.39 in W and L (about 1.9 times the
  gate area of the device array), 0.9 dB of gain at tt.
- C: 4 more bias fingers in the common-centroid array (24 to 28 units,
  about 300 um2 of core), 0.5 mW, 0.6 dB of gain at ss_hot, and Cb 1.8 times
  larger (about 1,600 um2 more) if kappa is held at 0.99. With that Cb the
  core grows to about 12,900 um2, 1.17 times today's.
- D: nothing measurable, and it does nothing.

Open items
----------

- The model's terms are read with the LO running. The budget also asks for
  the LO-static sum, which these runs did not print.
- The in-phase terms stay balanced in every trial. Only a bias drain held at
  DP's level and swing removes the Vds terms at their source, and it needs a
  level shift whose drop tracks DP - NR and an IB source whose drain
  capacitance stays near today's 0.14 pF at the higher current, for example
  shorter IB legs at a higher current density, at some cost in IB matching.
  That variant has not been tried.
- The robust-cancellation budget stands in signoff/pending with trial C's
  best figures.
