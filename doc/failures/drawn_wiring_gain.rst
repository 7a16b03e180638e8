Gain lost to the drawn wiring
=============================

The first extraction of the drawn core gave 8.91 dB (high-linearity) and
5.23 dB (low-power) of conversion gain at tt, and 6.43 and 2.74 dB at ss_hot.
The schematic with its wire estimates gave 9.45 and 5.84 dB at tt and 7.04 and
3.45 dB at ss_hot. Both are conv runs, one corner each, on the extracted core.

Cause
-----

- The gate buses of the two sides ran next to each other along the input
  row, and so did the DP and DN tracks and the drain tracks of the switch
  pairs. G1 to G2 came to 5.8 fF and DP to DN to 7.0 fF, and a coupling
  between the sides counts twice for the differential signal.
- Each drain node carries about 55 fF against the 10 fF estimate. Most of it
  is the devices' own source and drain strips (about 23 fF in the two
  switches, 13 fF in M1) and the neighbouring M2 source strips (6 fF).
- Each main gate has 27 fF to ground, mostly the Cb bottom plates.

Scratch conv runs of low-power mode at ss_hot on the extracted netlist that
gave 2.94 dB (second cut below), outside signoff but with its start-up file,
show what each group of wiring capacitance costs. With every coupling of DP
and DN taken out the gain rose from 2.94 to 3.23 dB, with those of the main
gates taken out to 3.34 dB, and with all of the core's wiring capacitance
taken out to 3.76 dB.

Fix
---

- The gate buses run G1, GB1, GB2, G2 with a gap between the sides, DP is the
  top track of the row and DN the bottom one, and each switch pair sits on its
  own drain track. G1 to G2 fell to 3.2 fF and DP to DN under 2.5 fF.
- conv on the extracted core then gave 9.08 and 5.41 dB at tt and 6.60 and
  2.94 dB at ss_hot.
- Each side's two Cb then moved onto one shared bottom plate, the metal3 strap
  along their top edge gave way to the generator's via columns, and the bias
  gate climbs straight onto the inner top plate. Gate to ground fell by about
  1.5 fF and bias gate to ground by 2 fF. With the two sides' capacitors
  further apart, the full run gave 9.12 and 5.45 dB at tt and 6.65 and
  2.98 dB at ss_hot.
- What is left is the devices' own strips and the Cb plates, which the
  layout can't remove at the present sizes. R_L in the load, which stays
  schematic, went from about 674 to 740 ohm (res_high_po 2.85 by 5.4 um).
  conv on the extracted core then gave 7.29 dB (high-linearity) and 3.59 dB
  (low-power) at ss_hot, so both rows keep 0.5 dB over their limits.
