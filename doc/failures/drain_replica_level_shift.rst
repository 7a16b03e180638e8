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

The level shift has two conditions that a fixed resistor drop can't meet
together. Its drop must stay between 0.56 V (DP plus one replica Vdsat
against NR, ff_cold, LP) and 0.60 V (VDD less the IB source's headroom,
ss_cold, HL), and a resistor fed by a fixed current moves about 15 % with
the resistor corner, the wrong way at both ends. The IB source's drain
capacitance also grows with the sink current it must now carry, so the pole
of R_E + R_S with NB's capacitance stays near 340 MHz or lower for any sink,
under the loop's unity-gain frequency.

Fix
---

None yet. The netlist is unchanged. A drop that tracks DP - NR, and an IB
source of higher current density at NB, are what the cure would need.
