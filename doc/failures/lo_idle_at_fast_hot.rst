LO buffer loses its idle state at fast, hot and low supply
==========================================================

The startup bench, run with 40 fixed-seed mismatch samples at the crossing
ff, 85 C, 1.71 V (crossings/lunmix_crossings.toml, corners ff_hot_lv_rclow and
ff_hot_lv_rchigh), left 36 of the 80 runs with LOP or LON under 0.9 VDD after
the supply ramp with the LO idle. In 4 of them both phases idled low, every
switch was off and the main devices carried under 0.1 uA, so the bench gave no
settling figure. The nominal runs at that crossing, and all 40 samples at
ss_hot, tt and ss_cold, kept both phases high. Those runs were on the
schematic core (Crossings of the ranges, commit 8ffdf30). On the extracted
core the same bench gave 15 of 40 samples with a phase low at ff_hot_lv_rclow
and 4 without a settling figure (`signoff sim` on commit c6c0531).

Cause
-----

An idle input leaves LOP and LON high only while the input inverter's output A
stays under the trip point of stage 2. What counts is therefore how far VB
stands above the input level that flips stage 2, not how far it stands above
the input inverter's own trip point. Stage 2, a standard-threshold pfet over a
low-threshold nfet, trips 106 to 176 mV under the input inverter, and the
input inverter's DC gain is only about 20, so 3 to 7 mV of the replica's skew
is lost to stage 2.

At ff, 85 C, 1.71 V the replica stood 10 mV above the trip point and only
2.8 mV above the flip level. With A at 0.74 V, B stood at 1.27 V in the
nominal run. The trip offset between replica and input inverter has a 3.8 mV
sigma, so about one phase in five idled low. In one failing sample A stood at
0.84 V, B at 0.54 V and LOP at 0 V.

The skew came from the replica pfet's length alone (0.35 um against 0.5 um in
the input inverter). That skew is largest cold and smallest hot, as the table
shows. The figures are from a DC sweep of the replica, input inverter and
stage 2 alone (schematic devices, a working deck outside benches/). The R and
C crossings share these figures with their locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - VB over the trip point
     - VB over the stage 2 flip level
   * - tt
     - 17.5 mV
     - 12.4 mV
   * - ss_cold
     - 31.3 mV
     - 28.4 mV
   * - ss_hot
     - 15.9 mV
     - 11.9 mV
   * - ff_cold
     - 18.6 mV
     - 12.6 mV
   * - ff, 85 C, 1.71 V
     - 10.0 mV
     - 2.8 mV

A larger skew of the same kind can't close this. The duty at small LO
amplitude rises by 0.2 to 0.4 % per mV of margin, two to four times what the
sine alone gives, because A is slow at 2.4 GHz and its mean moves about
4.5 mV for each mV of margin (ss_hot). At the same margin the chain also runs
about 4 % higher in duty at the hot corners than at ss_cold. The old skew,
largest cold, hid that spread, and the low end of the LO input range sat on
it: 0.375 V gave 55.8 % at ss_cold and 56.0 % at ss_cold_rclow on the
extracted core.

Fix
---

Attempt 1 (kept)
~~~~~~~~~~~~~~~~

We split the replica pfet's skew over two lengths whose drifts cancel: one
finger of 3/0.35 um, which gives more margin cold, and three fingers of
5.25/0.45 um, which give more margin hot. The four nfet fingers are unchanged.
VB now stands 15.4 to 18.2 mV above the stage 2 flip level at every corner
(same DC sweep):

.. list-table::
   :header-rows: 1

   * - Corner
     - VB over the trip point
     - VB over the stage 2 flip level
   * - tt
     - 22.2 mV
     - 17.1 mV
   * - ss_cold
     - 20.0 mV
     - 17.1 mV
   * - ss_hot
     - 19.5 mV
     - 15.4 mV
   * - ff_cold
     - 24.2 mV
     - 18.2 mV
   * - ff, 85 C, 1.71 V
     - 23.1 mV
     - 16.0 mV

The larger margin at the hot corners raised the duty there, so the stage 3
nfet went from 10.8 to 9.8 um, which takes about 1 % of duty back at every
corner. The sizes were chosen with short lorange decks (three amplitudes,
working copies outside benches/) before the recorded runs. The same commit
adds the 20 fF wire estimate on each of LOP and LON for the route to the core.

The recorded runs below are `signoff sim` on the extracted core with the
buffer, load and bias as schematic transistors. "Before" is commit c6c0531 and
"after" is commit 203a48b.

Start-up with the LO idle, 40 mismatch samples, both modes (the rows
startup_idle_mismatch and startup_mismatch). A sample without a settling
figure has a final device current more than 10 % off nominal.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase low before
     - No settling figure before
     - Phase low after
     - No settling figure after
   * - ss_hot
     - 0 of 40
     - 1 of 40
     - 0 of 40
     - 0 of 40
   * - ff_hot_lv_rclow
     - 15 of 40
     - 4 of 40
     - 0 of 40
     - 0 of 40
   * - ff_hot_lv_rchigh
     - 15 of 40
     - 4 of 40
     - 0 of 40
     - 0 of 40

Before, 3 of the 4 samples at each ff, 85 C crossing without a settling
figure had both phases low and the fourth left one switch pair part on. The
one at ss_hot idled high and missed on a main device current of 0.91 mA,
which is the bias spread and not the buffer. The added replica device moves
the mismatch draw of the devices after it, so sample numbers before and after
are different draws.

The same bench after this attempt at the other locked corners and crossings
(40 samples each, not run before the change on the extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase low after
     - No settling figure after
   * - tt
     - 0 of 40
     - 0 of 40
   * - ss_cold
     - 0 of 40
     - 19 of 40
   * - ff_cold
     - 0 of 40
     - 13 of 40
   * - ss_cold_rclow
     - 0 of 40
     - 19 of 40
   * - ss_hot_rchigh
     - 0 of 40
     - 2 of 40
   * - ff_cold_rchigh
     - 0 of 40
     - 10 of 40

Every sample without a settling figure there idled with both phases high and
missed on a final main device current of 0.85 to 0.91 mA or 1.09 to 1.12 mA.
That is the spread of the bias (rows imain_hl and imain_lp), which the
crossings run of commit 8ffdf30 already showed at ss_cold_rclow and
ff_cold_rchigh.

The LO input range from the lorange bench (both phases, 0.375 to 0.75 V EMF
per pin). Every corner stays sound from 0.35 V or less up to 0.75 V or more,
against 0.375 V before. The low end moved from 0.375 to 0.3 V at ss_cold and
ss_cold_rclow, and up from 0.2 to 0.35 V at ff, 85 C, 1.71 V, which now sets
it. The upper ends at tt and ss_hot fell one step because
VB rose by 3.6 to 4.7 mV and the input gates pass the supply one step earlier.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range before
     - Range after
     - Duty from 0.375 to 0.75 V before
     - Duty from 0.375 to 0.75 V after
   * - tt
     - 0.3 to 0.9 V
     - 0.3 to 0.85 V
     - 52.5 to 53.4 %
     - 52.1 to 53.6 %
   * - ss_cold
     - 0.375 to 0.85 V
     - 0.3 to 0.9 V
     - 52.9 to 55.8 %
     - 50.5 to 51.2 %
   * - ss_hot
     - 0.3 to 0.85 V
     - 0.325 to 0.8 V
     - 53.0 to 54.0 %
     - 52.5 to 54.4 %
   * - ff_cold
     - 0.2 to 0.9 V
     - 0.25 to 0.9 V
     - 51.7 to 52.4 %
     - 51.5 to 52.7 %
   * - ss_cold_rclow
     - 0.375 to 0.9 V
     - 0.3 to 0.9 V
     - 52.8 to 56.0 %
     - 50.5 to 51.1 %
   * - ss_hot_rchigh
     - 0.3 to 0.8 V
     - 0.325 to 0.8 V
     - 53.0 to 54.0 %
     - 52.4 to 54.3 %
   * - ff_hot_lv_rclow
     - 0.2 to 0.8 V
     - 0.35 to 0.8 V
     - 52.5 to 53.1 %
     - 52.9 to 55.2 %
   * - ff_hot_lv_rchigh
     - 0.2 to 0.75 V
     - 0.35 to 0.75 V
     - 52.5 to 53.2 %
     - 52.9 to 55.1 %
   * - ff_cold_rchigh
     - 0.2 to 0.9 V
     - 0.25 to 0.9 V
     - 51.8 to 52.5 %
     - 51.5 to 52.6 %

Conversion gain and power from the conv bench at the locked corners. The
power rises 0.2 to 0.3 mW, nearly all of it the gate charge of the new
route estimate.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_hl before / after
     - gain_lp before / after
     - power_hl before / after
   * - tt
     - 9.69 / 9.68 dB
     - 6.02 / 6.00 dB
     - 10.77 / 11.07 mW
   * - ss_cold
     - 10.84 / 10.75 dB
     - 7.37 / 7.27 dB
     - 9.15 / 9.37 mW
   * - ss_hot
     - 7.28 / 7.26 dB
     - 3.59 / 3.57 dB
     - 9.63 / 9.89 mW
   * - ff_cold
     - 10.02 / 10.01 dB
     - 6.53 / 6.52 dB
     - 12.05 / 12.38 mW

The mismatch bench at tt (1000 copies each for seeds 1 and 2) gives a trip
offset of 3.4 to 3.7 mV sigma against 3.8 mV before, with the mean moved from
17.5 to 22.2 mV. The least replica margin over the 2000 copies rose from 3.7
to 10.9 mV, and no copy idles low in either run.

The buffer's own power was read from a transient with the buffer on its own
supply, loaded by the extracted core, at 0.4 V EMF (a working deck outside
benches/). It is 6.31 mW at tt and 7.15 mW at ff_cold before, 6.28 and
7.12 mW with this attempt's devices alone, and 6.61 and 7.48 mW with the
route estimate. The buffer was already over its 6 mW budget on the extracted
core before this change, mostly from the quad's gate charge.

Open
~~~~

- The margin at the bottom of the duty window is thin at ss_cold, where the
  duty falls to 50.5 % between 0.45 and 0.5 V EMF.
- The buffer's power stands over the 6 mW budget, as above.
- The crossings report (Crossings of the ranges) and the LO input section
  of the README still give the run of commit 8ffdf30 and wait for the next
  `make crossings`.
