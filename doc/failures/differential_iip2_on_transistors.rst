Differential IIP2 under mismatch on transistors
===============================================

The specification's differential IIP2 row is judged on the model, and the
model gave +60.57 dBm at the worst 1 % of 1000 copies at tt. The whole IP
on transistors, with every device mismatched, gave less. ``make
twotone-diff`` on commit f8a97a5 ran the two-tone bench with the LO running
on 30 fixed-seed samples at tt in high-linearity mode:

- worst 1 % +42.36 dBm from a 2-D Gaussian fitted to the 30 IM2 phasors
  (6.7 % of the fit under +45 dBm), median +54.02 dBm, worst sample
  +39.78 dBm;
- +55.71 dBm without mismatch on the extracted core, +68.83 dBm on the
  schematic core.

The model was about 18 dB optimistic and would have passed a circuit that
fails.

Cause
-----

The model fed the mixer IIP2 expression with the transconductor's IM2
alone. Most of the differential IM2 is made after it.

- The drawn core was not symmetric. The quad's IFP and IFN tracks sat at
  different distances from the LO buses, the G2 bus crossed more wiring
  than G1, and the DP track sat near the gate pads while DN did not. The
  extracted capacitances of the two halves differed by up to 2.5 fF.
- The common-mode IM2 at the IF pins is large (633 uV, of which the quad's
  own current gives 272 uV). The bleeds make most of the rest from the IF
  tones through their output conductance, and VBP carries some back to
  both pins. A DC offset between the IF pins moves the quad's drains and
  the bleeds' Vsd apart, which turns this common mode differential: about
  3.8 uV of IM2 per mV of offset. A 1 % R_L imbalance makes about 3.8 mV of
  offset and a 1 mV bleed offset about 7 mV.
- A switch offset sends part of the pair's own second-order response to the
  RF current to the IF difference, 3.1 uV per mV at 64 um and L 0.15 um. The
  LO chains' mismatch moves both pairs alike and cancels.

Across the 30 samples the IF DC offset alone explained 71 % of the spread
of the differential IM2, and with the switch offsets 85 %. Switching off
the mismatch of one block at a time in the worst sample (the kit's
switch set to 0 on one subcircuit, the other draws kept) showed the LO
buffer's share to be small and the core's and the load's large.

Fix
---

- The model reads the IF side from three two-tone runs of the whole IP
  (the model note, section 3) and each copy's R_L pair, bleed currents and
  switch offsets.
- The core is drawn symmetric under the p and n swap. The extracted
  nominal went from +55.71 to +72.31 dBm.
- R_L is 8.55 by 18.68 um for the same value (0.19 % a sigma against
  0.72 %), the bleeds have 200 fingers, and the bleed reference drives a
  lower VBP impedance. The load's share fell from 12.6 to 5.9 uV a sigma.

Switches of 48 um at L 0.45 um halved each switch offset's share (2.8 uV
a sigma against 5.65 on the schematic core) and were tried on the whole
IP. They were not kept: DP stood 130 mV lower, the low-power gain fell to
2.80 dB at ss_hot against its 3 dB limit, the main current to 0.932 mA at
ss_cold against 0.95 mA, and the in-phase sum at tt in high-linearity mode
rose from 0.5 to 1.5 % (`signoff run signoff/lunmix.toml` on commit
b3d9218). The switches stay at 64 um and L 0.15 um.

The record "Differential IIP2 on transistors" holds the samples and copies
of the circuit as it is now.
