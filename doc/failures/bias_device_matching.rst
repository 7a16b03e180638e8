Larger transconductor fingers for bias-device matching
======================================================

Under mismatch the single-ended IIP2 spreads well below its nominal figure.
On the circuit as it stood before this attempt, with the narrower bias
fingers, the twotone_mc bench (eight fixed-seed samples at tt) gave a mean
less three sigma of +18.7 dBm in high-linearity mode and +18.2 dBm in
low-power mode, against +25 and +20 dBm in its stretch rows of that time. We tried one resizing of the
main and bias devices to cut that spread. It was not kept, and the netlist
is unchanged.

What drives the spread
----------------------

The bias loop holds the summed current of M3 and M4, so one envelope
correction reaches both main gates. The residual on one side then follows
the offset between that main device and the mean of the two bias devices,
dVt = dVt1 - (dVt3 + dVt4)/2.

The kit draws one threshold shift per device of 3.356 mV um / sqrt(W L),
with W the total width, scaled by its own length and width factors
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999). At L 0.18 um these
factors are 1.31 for a main device and 1.36 for a bias device. That gives
1.34 mV for one main device, 3.11 mV for one bias device, and 2.57 mV for
dVt on one side.

A DC sweep of M1 alone at tt gives d ln(a2/a1)/dVgs of -9.5 per volt at
1 mA and -7.5 per volt at 0.5 mA. One sigma of dVt is therefore 2.5 % (HL)
and 1.9 % (LP) of the uncancelled IM2, against a nominal residual of 2.6 %
and 3.8 %. DC operating points of seeds 1 to 8 bear this out. The
high-linearity IIP2 of the samples peaks near dVt = -1 mV and falls on both
sides of it, so the nominal residual is mostly in quadrature with the offset
term.

On paper, at a fixed current in square law, the sensitivity grows as
1/Vov, or sqrt(W/L), while the offset falls as 1/sqrt(W L). Their product
goes as 1/L. Width alone buys nothing, and only a longer channel helps.
A longer L at the same W costs gm as 1/sqrt(L), so W must grow with it, and
the gate capacitance then grows as W L against the 0.6 pF of Cin.

The attempt
-----------

We kept ten fingers on each main device and two on each bias device (1:5,
same finger and L) and changed the unit finger from 6 um at L 0.18 um to
7.5 um at L 0.20 um. The main devices became 75 um and the bias devices
15 um, or 3.0 um2 each instead of 2.16 um2. Junction areas were rescaled in
the same way, and the wire estimates were left as they are.

The estimate before simulation was:

- dVt sigma 2.11 mV (0.82 times), and with the slightly lower overdrive the
  offset term 0.88 times, worth about 1 dB on the spread
- gm +0.45 dB (HL) and +0.36 dB (LP) from the sweep, divider about -0.27 dB,
  so a gain change of +0.1 to +0.2 dB
- loop gain about unchanged, with gm3 and the gate capacitance both up by a
  few per cent

Results
-------

Both columns come from ``signoff run -j 3 signoff/lunmix.toml`` on the
schematic. Before is the netlist as built (commit b12634c), after is a
scratch copy of that commit with only lunmix_gm changed. T(10 MHz) and the divider are printed by
the stability bench and judged by no row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, before / after
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain_hl (dB)
     - 9.45 / 9.49
     - 10.65 / 10.71
     - 7.03 / 7.06
     - 9.66 / 9.55
   * - gain_lp (dB)
     - 5.84 / 5.94
     - 7.24 / 7.17
     - 3.44 / 3.37
     - 6.17 / 6.14
   * - blocker_shift (%)
     - 2.12 / 1.80
     - 3.41 / 3.69
     - 2.02 / 2.25
     - 1.42 / 0.74
   * - power_hl (mW)
     - 10.26 / 10.34
     -
     -
     -
   * - stability (deg)
     - 89.3 / 89.4
     - 89.3 / 88.7
     - 89.6 / 89.1
     - 89.9 / 89.9
   * - startup (us)
     - 0.954 / 0.957
     - 0.987 / 0.986
     - 0.971 / 0.971
     - 0.946 / no figure
   * - kappa_hl
     - 0.9889 / 0.9861
     - 0.9899 / 0.9873
     - 0.9878 / 0.9846
     - 0.9874 / 0.9841
   * - kappa_lp
     - 0.9890 / 0.9863
     - 0.9900 / 0.9875
     - 0.9880 / 0.9849
     - 0.9876 / 0.9844
   * - imain_hl (mA)
     - 0.981 / 1.003
     - 0.909 / 0.913
     - 0.951 / 0.955
     - 1.026 / 1.057
   * - imain_lp (mA)
     - 0.496 / 0.513
     - 0.461 / 0.460
     - 0.482 / 0.483
     - 0.523 / 0.548
   * - if_pole_rc (MHz)
     - 442 / 443
     - 381 / 380
     - 495 / 494
     - 564 / 566
   * - if_pole_loaded (MHz)
     - 58.5 / 58.6
     - 53.4 / 53.3
     - 65.5 / 65.5
     - 69.0 / 69.2
   * - twotone_iip2_hl, twotone_iip2_lp (dBm)
     - 30.38 / 31.15, 23.11 / 23.00
     -
     -
     -
   * - twotone_floor (dB)
     - 49.1 / 60.7
     -
     -
     -
   * - twotone_iip2_hl_hc (dBm)
     -
     -
     - 29.19 / 28.93
     - 28.50 / 25.27
   * - twotone_iip2_lp_hc (dBm)
     -
     -
     - 21.92 / 21.88
     - 20.59 / 18.91
   * - T(10 MHz), HL and LP
     - 26.2, 20.8 / 23.5, 19.4
     - 22.9, 19.4 / 24.8, 20.3
     - 22.7, 18.9 / 24.2, 19.6
     - 27.5, 23.4 / 24.8, 21.5
   * - divider v(g)/v(pin), HL
     - 0.803 / 0.766
     - 0.823 / 0.787
     - 0.782 / 0.743
     - 0.776 / 0.736

At ff_cold the startup bench printed no settling time, because the final
low-power current was 0.559 mA, more than 10 % over nominal.

The twotone_mc samples (worse side, dBm) in the same two runs:

.. list-table::
   :header-rows: 1

   * - Seed
     - HL before
     - HL after
     - LP before
     - LP after
   * - 1
     - 24.06
     - 23.96
     - 19.51
     - 19.22
   * - 2
     - 27.25
     - 26.35
     - 21.21
     - 20.64
   * - 3
     - 29.43
     - 28.11
     - 22.09
     - 21.47
   * - 4
     - 24.26
     - 27.95
     - 21.22
     - 22.94
   * - 5
     - 23.85
     - 27.55
     - 21.07
     - 22.91
   * - 6
     - 30.03
     - 29.85
     - 22.88
     - 22.32
   * - 7
     - 30.57
     - 30.24
     - 22.98
     - 22.47
   * - 8
     - 26.56
     - 29.95
     - 22.35
     - 23.37
   * - Mean, sigma
     - 27.00, 2.78
     - 28.00, 2.12
     - 21.66, 1.15
     - 21.92, 1.40
   * - Mean less 3 sigma
     - 18.66
     - 21.63
     - 18.21
     - 17.72

Verdict
-------

Not kept. The high-linearity spread shrank (sigma 2.78 to 2.12 dB), but the
change broke rows that the netlist as built meets:

- twotone_iip2_lp_hc fell to +18.91 dBm at ff_cold, under +20 dBm
- startup gave no figure at ff_cold
- imain_lp moved to 0.548 mA at ff_cold, outside its window at a second
  corner
- gain_lp at ss_hot fell to 3.37 dB, under the 0.5 dB of margin we keep over
  3 dB
- the low-power spread did not shrink, and its mean less three sigma fell

Cause
-----

Two things went against the estimate.

In the kit's model the threshold falls about three times faster with Vds at
L 0.20 um than at 0.18 or 0.25 um. One device at Vgs 0.75 V and tt loses
5.7 mV from Vds 0.75 to 1.07 V at L 0.20 um, against 2.0 mV at 0.18 um and
2.9 mV at 0.25 um, whatever the finger width. Both 0.18 and 0.25 um are edges
of the model's length bins, and 0.20 um lies inside one. With DP about 0.3 V
above NB, M1 sat 5.9 mV under M3 at tt in low-power mode (1.9 mV before) and
4.4 to 5.5 mV under it at ff_cold with the passives high (0.8 mV above
before). That built-in offset acts like a 2-sigma draw on every part. It
raised the mirror ratio (imain_lp, and the withheld start-up figure) and moved
the cancellation null, so the positive draws (seeds 4, 5, 8) gained while the
negative ones lost.

The divider fell by 0.037 at tt (-0.42 dB), more than the estimate, and the
higher gm did not quite pay for it in low-power mode at ss_hot.

Other sizes
-----------

These scratch runs were made while choosing the attempt, each with only
lunmix_gm changed. Gain is from conv at ss_hot, the high-capacitance IIP2 from
twotone_hc at ff_cold, and the last column from twotone_mc at tt, all on the
schematic. A dash marks a run that was not made.

.. list-table::
   :header-rows: 1

   * - Finger, L (um)
     - gain_hl, gain_lp (dB)
     - twotone_hc HL, LP (dBm)
     - twotone_mc mean less 3 sigma, HL, LP (dBm)
   * - 6, 0.18 (as built)
     - 7.03, 3.44
     - 28.50, 20.59
     - 18.66, 18.21
   * - 7.0, 0.18
     - 7.28, 3.53
     - \-
     - \-
   * - 7.5, 0.20 (the attempt)
     - 7.06, 3.37
     - 25.27, 18.91
     - 21.63, 17.72
   * - 8.0, 0.20
     - 7.16, 3.40
     - \-
     - \-
   * - 8.5, 0.20
     - 7.23, 3.41
     - 24.75, 18.86
     - 21.91, 18.34
   * - 8.5, 0.22
     - 6.84, 3.09
     - 26.49, 19.91
     - \-
   * - 8.4, 0.25
     - 6.19, 2.58
     - 30.00, 22.69
     - 21.71, 19.32

The 8.4 um, 0.25 um case holds W/L and so the overdrive, and is the one that
the 1/L argument favours. On paper it cuts dVt sigma to 0.66 times. It was
also run through ``signoff run`` in full, and it lifted the fast, cold,
high-capacitance IIP2, but gain_lp fell to 2.58 dB at ss_hot and kappa_hl to
0.9799 at ff_cold, so two rows failed outright.

What it would take
------------------

Matching-limited IIP2 at a fixed current scales with L, and every step in L
that holds gm costs divider gain that low-power mode at ss_hot does not have.
Extrapolating the 0.25 um case, a high-linearity mean less three sigma of
+25 dBm would need dVt sigma near 1.1 mV, several times today's bias area.
The low-power figure is held as much by its mean (+21.7 dBm) as by its
spread, so it needs more systematic cancellation before matching pays. The
trim that nulls residual IM2 after mismatch, later work in the
specification, is the direct remedy.
