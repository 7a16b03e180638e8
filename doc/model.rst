The model
=========

This is the plan of the Python model in model/, from which the
specification's model rows are printed: single-ended IIP2 in both modes,
IIP3 in high-linearity mode, the differential IIP2 over 1000 mismatch draws
and the DSB noise figure (a stretch row). The model is product code and
reads like the equations below. Every figure it prints comes from block
simulations that its bench runs at the same corner, through the sign-off
header and netlist, so the drawn core is simulated extracted.

Names: M (main device M1 or M2), B (bias device M3 or M4, 12.84 um against M's 60 um),
g (main gate), gb (bias gate), NB (bias drains), NR (the R_E and R_B
side, joined to NB at the top), DP (main drain under the quad).

1. Block simulations, one corner
--------------------------------

Each is one short ngspice deck that includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and instantiates the leaf cells as the twotone bench
does: lunmix_core, lunmix_load, lunmix_bias and, for the LO run,
lunmix_lobuf; RF pins through two 50 ohm halves to ground; IF load 2 pF and
10 kohm. Each runs in both modes (MODE at VDD, then at 0).

S1  Operating point, closed circuit, LO static (LOP = LON = VDD, as the
    twotone bench holds them): V(NR), V(NB), V(DP), I(M), I(B).

S2  DC sweeps, circuit opened at the NB and NR join. A source on NR sets
    both gates (no DC flows in R_E or R_B), a source on NB sets the bias
    drains, and the DP level is set through the static quad by sources on
    IFP and IFN that replace the load. One two-source .dc sweep each:
    V(NR) over +-80 mV around S1's level in 5 mV steps against V(DP) (read
    at the internal node) over -0.1 to +0.4 V around S1's level, and V(NR)
    against V(NB) over +-0.1 V. The main current is the 0 V probe in SP,
    the bias current that of the NB source. A least-squares fit gives, per
    device, the power series in the gate step v and drain step u:

        i = a1 v + a2 v^2 + a3 v^3 + go u + c11 v u + c21 v^2 u + c12 v u^2 + c02 u^2

    with a fit residual printed; a residual over 1 % of the a2 v^2 term at
    the largest step fails the run.

S3  .ac of the envelope path, closed circuit at S1's point:
    T(f), the bias loop gain at the NB and NR join by the two-sided probe
    of the stability bench; kappa(f) = v(gb)/v(g) at the RF tones and at
    the 10 MHz grid; the gate divider D(f) = v(g)/v(e) from one source EMF
    e at the RF tones; the NB-to-gate transfer v(g)/v(NB); and the
    envelope transfers Zx(f) = v(g)/ix, Zgb(f) = v(gb)/ix, v(NB)/ix and
    v(DP)/ix of an AC current ix drawn from NB (where the bias devices' IM2
    current flows), on every bin of the 10 MHz grid up to 1 GHz (the
    envelope band; the bias devices' RF currents cancel on NB). Zx closes
    the real loop
    (R_E, Cin to the source, Cg, Cb, R_B, the bias devices' go and the IB
    source's output impedance), so the model uses it for the cancelled
    figure and uses T, kappa and the envelope transfers only to split the
    residual into terms. The DP impedance is read two ways: on the RF bins
    Zdp = v(DP)/idp of a differential current (drawn from DP, fed into DN),
    and on the envelope bins of a common-mode current drawn from both DP and
    DN, because the IM2 current is the same on both sides and both IF loads
    carry it. Each is read with both switches of a pair on (LO static), with
    one on (LO running), and with the agreement bench's 20 pF on each drain.

S4  LO buffer transient, 10 ns after a 10 ns lead-in, lunmix_lobuf from
    the bench's 0.4 V sines through 50 ohm, loaded by the core with the
    transconductor biased: each phase's duty at the quad gates (crossing
    VDD/2), the 20-80 % transition time, the differential slope
    S_d = d(LOP - LON)/dt where LOP and LON cross, the
    switch on-resistance (V(DP) - V(IFP))/I(M) in the flat part of each
    half-period, and the mean V(DP) with the LO running.

S5  .noise at the differential IF output, LO static with one switch of each
    pair on, at the LO's odd harmonics plus and minus 25 MHz (n = 1, 3, 5)
    and at the 25 MHz IF: each device's and resistor's output density,
    grouped as main devices, bias devices, switches, bleed, R_L, R_E, R_B
    and the source. The RF-side densities are referred to the current under
    the quad by dividing by the load's transfer at their own frequency (S3)
    and multiplying by its transfer at 25 MHz, because the IF load would
    otherwise attenuate them some 30 dB against the IF-side sources. A
    .noise of lunmix_lobuf at its idle bias gives the density at the quad
    gates. A resistor whose kit
    model is silent in .noise under the same header (below 10 % of its
    4kTR) gets 4kTR added at its own transfer, and the deck prints which.

S6  Load imbalance: the DC resistance of the two R_L and the two bleed
    output conductances, from S1 with the mode's currents.

S7  The IF side (the mismatch bench only): three two-tone transients of the
    whole IP in high-linearity mode with the LO running, started beside S1
    to S6 (section 3).

Every simulation output is parsed strictly: a missing file, a missing
vector, a NaN, a short sweep or a garbled number raises ModelError and the
bench exits non-zero with the deck's name.

2. Single-ended IIP2 and IIP3
-----------------------------

The two tones are built on a 100 ns frame, the 10 MHz grid (bins 240,
243, 244 and 1 carry the LO, the tones and IM2): per side EMF
e(t) of two -25 dBm tones at 2.43 and 2.44 GHz (available power of the
100 ohm source per tone), LO at 2.40 GHz. The frame is sampled at 2^14
points (6.1 ps), and every linear transfer is applied bin by bin from S3 on
the grid.

    v(t)    = D * e                                gate RF, side p; side n has -v
    vb(t)   = kappa * v + Zgb * iN                 bias gate RF and envelope
    iN(t)   = iB(vb_p) + iB(vb_n), less its a1 terms and above 1 GHz
                                                   nonlinear current into NB; the
                                                   odd orders cancel between sides
    ve(t)   = Zx * iN                              main gate envelope
    u(t)    = - Zdp * iM + iQ / |s1|               DP swing, static or LO running
    iQ(t)   = the static pair's series in u, less   LO static only, below 1 GHz
              its s1 term
    iM(t)   = M's series at (v + ve, u + U0)

The linear parts are solved bin by bin in closed form (the go term of M
through 1/(1 + go Zdp), the loop through Zx), and only the nonlinear rest is
iterated, at most 20 passes, to a change below 1e-4 of the IM2 bin; a run
that does not settle raises ModelError. U0 is 0 for the LO-static case and
V(DP, LO running) - V(DP, S1) for the LO-running case; the series is then
re-expanded about that drain level, which is how the DP to NB difference
of DR26 enters.

Single-ended IIP2 = P_in + (P_fund - P_IM2), read from iM at 2.43 and
2.44 GHz and at 10 MHz by model/spectrum.py, worse side and worse tone.
The row figure iip2_se_{hl,lp}_dbm is the LO-running case; the LO-static
case is printed beside it for the agreement bench.

IIP3 at the IF output: iM is commutated by the switching function of S4
(duty and transition time; a trapezoid of the S4 edges), each side's IF
current passes through the load's IF transfer from S3 (R_L, C_L, bleed,
2 pF and 10 kohm), and IIP3 = P_in + (P_fund - P_IM3)/2 from the IF tones
at 30 and 40 MHz and IM3 at 20 and 50 MHz, worse side. The envelope term
2 a2 v ve is in iM, so the loop's effect on IM3 is counted.

Printed beside each figure:

- the uncancelled IIP2 (Zx set to 0);
- the residual terms as fractions of the uncancelled IM2, each signed
  or with its phase, taken one at a time from the ideal (which has every
  term zero):

  - loop: 1/(1 + T(10 MHz)), complex, whose go_B part (the bias devices'
    output conductance, go_B / (kappa gm_B + go_B)) is printed beside it and
    not added again;
  - envelope transfer from gb to g: 1 - v(g)/v(gb) at 10 MHz, complex (R_E
    with the gate capacitance, R_B with Cb);
  - kappa: 1 - kappa(2.43 GHz) conj(kappa(2.44 GHz));
  - static Vds: 1 - (a2_B / a1_B) / (a2_M / a1_M), with M at the
    condition's drain level (S1's with the LO static, the running mean
    with the LO running);
  - DP swing: - c11 Re(a1_M Zdp) / a2_M, signed;
  - switch curvature, LO static only: go_M s2 |a1_M Zdp|^2 / (|s1| a2_M),
    where s1 and s2 are the slope and curvature of the static pair's
    current against DP, from the drain sweep's row at S1's level. The pair's
    nonlinear current lifts DP at the beat by s2 u^2 / |s1|, and the solver
    carries that lift on the envelope bins;
  - their sum beside the full model's residual, to show what the
    first-order split leaves out.

The terms are printed for the LO static and running, each on the worse
side of its own condition. The systematic in-phase sum is the real part of
the terms added up (loop, envelope, kappa, static Vds, DP swing, switch
curvature), and
the quadrature is the loop term's imaginary part. Both go into the project
rows inphase_sum_hl, inphase_sum and quadrature by their size, because a
negative sum fails as a positive one does.

3. Differential IIP2 over 1000 draws
------------------------------------

The mismatch bench gives, per copy, the main-to-bias gate offset of each
side, the gm imbalance, each R_L and each bleed current, the Cin imbalance,
each switch pair's offset and each LO phase's trip offset. Each side's
single-ended IM2 ratio is rho_s = rho + (d rho / d vos) w_s. Both bias
devices feed the shared NB, so each main gate gets the mean of their IM2,
and w_p = vos_p/2 + (vmm + vos_n)/2, w_n = vos_n/2 + (vos_p - vmm)/2, where
vos_s is side s's main-to-bias gate offset and vmm the main-to-main offset
(the difference of the main currents over gm). d rho / d vos comes from the
fitted series: an offset moves a2/a1 by (3 a1 a3 - 2 a2^2)/a1^2 per volt
(the paper's Section V, mismatch).

The differential IM2 is read at IFP - IFN, where the receiver reads it. On
transistors most of it is made after the transconductor, so the model takes
the IF side from three two-tone transients of the whole IP at the corner
(S7), high-linearity mode, LO running, mismatch off, each 50 ns of lead-in
and the 100 ns frame:

- the plain run gives the nominal circuit's own IM2 v_d0 (the drawn
  core's asymmetry among it), the common-mode IM2 at the IF pins v_cm0, the
  IF tones and each main device's IM2 current i2T_s on the same frame;
- a run with equal and opposite DC currents into IFP and IFN gives S_dc,
  the IM2 per volt of DC offset between the IF pins. The offset moves the
  quad's drains and the bleeds' Vsd apart, and both then turn the large
  common-mode IM2 into differential IM2;
- a run with a gate offset on pair p's LOP switch gives S_sw, the IM2 per
  volt of switch offset. A pair with an offset sends part of its own
  second-order response to the RF current (the RF at its common-source
  node moving its switching instants) to the IF difference. An offset
  common to the two pairs, such as an LO skew, cancels.

Per copy, on the frame of S7:

    v_IM2 = v_d0 + (h_IF / 2)(S_p - S_0) + S_dc dV_IF + (dR_L / R_L) v_cm0
            + S_sw (vsw_p - vsw_n)

with S_p = (2 d_p - 1) i2T_p r_p - (2 d_n - 1) i2T_n r_n, the pairs' shares
of the main devices' IM2 (r_s that side's IM2 over the nominal from the
offsets above, its RF amplitude and gm; d_s from the switch and trip
offsets), S_0 its value for the balanced copy, h_IF the load's
differential transfer at 10 MHz, and dV_IF the DC offset between the IF
pins that the copy's R_L pair, bleed currents, main currents and shares
give with the 10 kohm across the pins, less the same for the copy's mean
values. The wanted signal is the weaker IF tone of S7 scaled by the copy's
RF currents. The model prints iip2_diff_hl_dbm (the 10th worst of the
1000), the median, the nominal figure, S_dc and S_sw, and the
single-ended spread, against which the record "Two-tone runs under
mismatch" ranks its transistor samples. The record "Differential IIP2 on
transistors" sets the copies against fixed-seed transistor samples of the
whole IP.

4. Noise figure estimate
------------------------

ngspice has no periodic noise analysis, so nf_dsb_db is an estimate, and
every place that prints it says so. With the switching function of S4:

- RF-side sources (source, main devices, bias devices, R_E, R_B): their
  S5 density referred under the quad, at n LO plus and minus 25 MHz, each
  band weighted (2/(n pi))^2 for n = 1, 3, 5, which folds the white
  sources' harmonics as a square-wave LO does;
- IF-side sources (R_L, bleed): their S5 density at 25 MHz as it stands;
- switches: each pair adds, during the fraction 2 t_x / T_LO of the
  period in which both conduct, 8kT gamma gm_sw at the differential
  output (the two drains' noise currents are equal and opposite), and the
  LO buffer's density at the quad gates times gm_sw over the same window;

  NF_DSB = 10 log10(total / source), where the denominator is the source's
  noise in the two signal sidebands (n = 1) only and the numerator holds
  every source in every band, with each contributor's share printed.

5. The model bench and run time
-------------------------------

benches/model.py is the command bench ``model`` (cells lunmix_core,
lunmix_lobuf, lunmix_load, lunmix_bias). It runs S1 to S6 in both modes
and prints, per mode, iip2_se_{mode}_dbm, iip2_se_{mode}_static_dbm,
iip2_se_{mode}_dpquiet_dbm,
iip2_uncancelled_{mode}_dbm and the residual terms; iip3_hl_dbm; and
nf_dsb_db with the contributors. It aims at under a minute a corner, so
that a planted fault (which reruns its row at every corner) costs minutes.
The kit is loaded once per deck, and each deck holds both modes.

The mismatch bench keeps its 1000 copies in 20 decks of 50 and adds one
model run and the three S7 transients at tt with mismatch off, so that the
nominal is not one of the mismatched samples, then computes each copy's
differential IIP2 in Python. It prints iip2_diff_hl_dbm.

6. Checks
---------

- pytest with known answers: a square-law device gives IM2 as textbook
  (IIP2 = a1/a2 amplitude) and a cubic with known a1, a2, a3 gives IIP3 =
  sqrt(4 a1 / 3 |a3|), and a coefficient off by 2 or with its sign swapped
  fails; the differential IM2 of a balanced copy is the nominal's own, and
  an R_L, bleed or switch-pair offset alone adds its known term (the IF DC
  offset checked against the Thevenin answer); a missing,
  truncated or garbled simulation output raises ModelError; a silent
  resistor gets its 4kTR and no more.
- The agreement bench ``agree``: the model's LO-static single-ended IIP2
  at tt against the 100 ns two-tone transient of the extracted core at tt
  (50 ns lead-in, as the twotone bench), both modes, iip2_se_err_db the
  larger difference. The transient runs 150 ns and is read over its last
  100 ns, the model's own grid. The same comparison with the LO buffer
  driving the quad gives iip2_se_lo_err_db, the model's LO-running figure
  (the one that the binding rows take) against the transient with the LO
  running, both modes. In high-linearity mode the bench also holds DP quiet
  at RF by 20 pF from each drain to ground, the model reading Zdp with the
  same capacitance, and prints the model's change of IIP2 and the
  transistors' change, in sign and size, beside each other.
- The third planted fault: Cb taken from the RF pin side of Cin, drawn in
  the layout script and written in the core's schematic together; it must
  move model.iip2_se_hl out of its limit. The two-tone transient puts the
  faulted core at -15.1 dBm (high-linearity, tt), 13 dB under the
  uncancelled figure, because the bias gate then sees the pin's RF, 1.17
  times the gate's, and the loop overcorrects.
