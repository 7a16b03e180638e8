Model weighs the DP swing twice
===============================

With the LO static, the model's single-ended IIP2 at tt was 2.49 dB over the
two-tone run of the extracted core in high-linearity mode (+31.11 against
+28.62 dBm) and 0.55 dB over it in low-power mode. With DP and DN held quiet
by 20 pF each, the two agreed within 0.15 dB. Going from DP free to DP quiet
cost the model 5.39 dB (high-linearity) and 1.72 dB (low-power), and the
transistors 2.78 and 1.04 dB (agree at tt, commit bba18f6). The DP swing
itself agreed within 3 % (10.86 mV in the model, 11.19 mV in the transient).

Cause
-----

The model had one DP-swing term, -c11 Re(a1 Zdp) / a2, which was -3.15 % of
the uncancelled IM2 (high-linearity, tt). Its c11 is right: the fitted value
(2.32 mS/V) is within 3 % of the local slope of gm against the DP step in the
sweep, 2.39 mS/V. The transistors' in-phase residual falls by only about
1.6 % from DP quiet to DP free, so a term of about +1.6 % was missing.

It is the curvature of the static quad pair. With LOP and LON at VDD, both
switches of a pair conduct in saturation, and their current bends with
their source (DP): from the drain sweep at the operating level, 0.145 A/V^2
against a slope of 20.0 mS (1/|s1| = 50 ohm) in high-linearity mode, and
0.109 A/V^2 against 11.4 mS in low-power mode. Under the DP swing the pair
draws an extra current at the beat, s2 u^2, which lifts DP by s2 u^2 / |s1|
and reaches the main current through its go. The term is
go s2 |a1 Zdp|^2 / (|s1| a2), +1.69 % (high-linearity) and +1.56 %
(low-power), the size of what was missing.

Fix
---

The model fits the static pair's current against DP from the drain sweep's
row at the operating level (about +-12 mV at DP), and its solver lifts DP
on the envelope bins by the pair's nonlinear current over |s1| in the LO
static conditions. The term is printed as switch_curve and counts in the
in-phase sum. The model now gives +28.49 and +22.62 dBm with the LO static,
0.14 and 0.02 dB under the transient, and a DP-quiet change of -2.78 dB in
high-linearity mode, the transistors' figure (agree at tt, commit 487efe8).
The uncancelled IIP2 moves from -0.98 to -1.13 dBm, the transient's figure.
At the five crossings the LO-static figures lie within 0.25 dB of the
two-tone record (Model at the crossings, commit 108e4d3).

With the LO running, the pair is not in the state that the sweep measures,
and the model is left without the term. Its LO-running figure at tt,
+31.10 dBm, lies 0.27 dB under the transient with the LO running, and
within 1.12 dB of the record at the crossings. A scratch DC sweep with one
switch of the pair on (LOP low) gives the same size of term, +1.69 % and
+1.56 % at tt, so adding it would cost the LO-running figure about 2 dB of
agreement. The running quad is not the one-switch picture in detail: the
transient's DP swing at 2.43 GHz is 20.2 mV with the LO running against the
model's 13.3 mV (agree at tt, commit 487efe8). The reason is not found, and
the agreement bench's LO-running row (model_agreement_lo) watches it.
