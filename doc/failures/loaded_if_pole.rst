Loaded IF pole under 60 MHz
===========================

The project's own target holds the IF pole at 60 MHz or more with the
specified 2 pF and 10 kohm on the output. It has not been met in three
attempts, and the pole of the RC load alone (338 MHz at ss_cold, row
if_pole_rc), the fallback that the architecture allows, is met.

Attempts
--------

1. R_L about 690 ohm, sized for gain at ss_hot before the core was drawn.
   The drawn wiring then cost about 0.5 dB of gain, and low-power gain fell
   to 2.98 dB at ss_hot, under its 3 dB limit.
2. R_L raised to about 740 ohm to win that gain back. The loaded pole reads
   48.9 MHz at ss_cold in low-power mode (ifpole bench on the extracted
   core, commit 5a71b6d). This is the design as kept.
3. C_L (the 8 um square MIM on each output) taken out, to see what the
   block's own capacitance costs. The pole rose to 50.6 MHz at ss_cold
   (`signoff sim signoff/lunmix.toml ifpole --corner ss_cold` on a scratch
   copy of commit 19468ea). Not kept, because C_L filters the common-mode LO
   ripple on the outputs, which the differential 2 pF does not.

Cause
-----

At ss_cold each output sees R_L of about 830 ohm (high resistor corner)
parallel to half of the 10 kohm, 710 ohm in all, as the ifpole bench reads
at 1 MHz. The 2 pF differential load alone puts 4 pF on each side, so even
with no capacitance of the block's own the pole would sit at 56 MHz. The
60 MHz figure needs R_L under about 760 ohm at ss_cold, which is under
680 ohm typical, and that loses low-power gain at ss_hot (attempt 1). The
row stays in the pending list with its best figure.
