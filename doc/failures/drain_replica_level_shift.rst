Drain replicas with a resistor level shift
==========================================

One trial put a replica of each switch pair (two nfet_01v8_lvt of 13.7 um,
L 0.15 um, gated by LOP and LON) in series with each bias drain, so that the
bias devices see DP's level and swing. NB then stood near 1.38 V, and a
2.2 kohm res_high_po with a 250 uA sink from the IREF mirror returned it to
NR. The IB legs were resized for the core's 428 uA plus the sink, with a PMOS
cascode to keep their drain capacitance off NB, and the drain tracking was
removed.

The model and stability benches at tt on the schematic (scratch copy of
bba18f6) gave:

- main current 0.70 mA (HL) instead of 1.0 mA, because the IB source
  delivered 0.3 mA to the core with 0.42 V across it and its cascode
- T(10 MHz) 5.7 (HL) and 6.9 (LP), 2.5 and 2.4 at ss_cold
- loop term +13.7 % in phase, sum +14.0 %, iip2_se_hl +11.8 dBm

Cause
-----

The bias point was starved, so the trial does not judge the cure. The
0.55 V drop lay under the 0.56 V that DP plus one replica Vdsat needs above
NR at ff_cold, the cascode left the IB source too little headroom at tt, and
R_E + R_S of 2.9 kohm put the envelope pole with the 0.73 pF at the gate near
75 MHz, under the 100 MHz the specification asks. A fixed drop also moves
about 15 % with the resistor corner, the wrong way at both ends, while a drop
that tracks DP - NR leaves an open window at every corner.

Fix
---

None yet. The netlist is unchanged. A rerun needs a drop that tracks
DP - NR, R_E + R_S under 2.18 kohm (or R_S bypassed by a MIM capacitor), a
cascode only where each corner's window allows it, and the operating points
(main current, VDD - NB, NB - DP) checked before any term is read.
