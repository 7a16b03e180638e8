LO buffer loses its idle state at fast, hot and low supply
==========================================================

The startup bench, run with 40 fixed-seed mismatch samples at the crossing
ff, 85 C, 1.71 V (crossings/lunmix_crossings.toml, corners ff_hot_lv_rclow and
ff_hot_lv_rchigh), left 36 of the 80 runs with LOP or LON under 0.9 VDD after
the supply ramp with the LO idle. In 4 of them both phases idled low, every
switch was off and the main devices carried under 0.1 uA, so the bench gave no
settling figure. The nominal runs at that crossing, and all 40 samples at
ss_hot, tt and ss_cold, kept both phases high.

Cause
-----

The replica stands only about 10 mV above the input inverter's trip point at
that crossing, against 16 to 32 mV at the locked corners. The input inverter
has little gain there, so its idle output A sits near 0.74 V. The second
stage, a standard-threshold pfet over a low-threshold nfet, trips about 0.2 V
under the input inverter, just above that level: with A at 0.74 V its output
B stood at 1.27 V in the nominal run, short of the rail. The spread of A, the
input stage's trip offset (3.6 mV sigma in the mismatch bench) times its gain,
is larger than that gap. In one failing sample A stood at 0.84 V, B at 0.54 V
and LOP at 0 V.

Fix
---

None is made yet. A larger replica skew would also raise the duty at small LO
amplitude at ss_cold, where the LO input range already starts at 0.375 V. A
low-threshold pfet in the second stage was tried in a scratch copy, but the
kit has no pfet_01v8_lvt model at 0.15 um. The candidates are a second stage
that trips with the input inverter (low-threshold devices at 0.35 um or more,
with the duty set again in the later stages), or a replica skew with a flatter
temperature dependence. Either must be rerun through startup with samples at
the crossing, lorange and conv.
