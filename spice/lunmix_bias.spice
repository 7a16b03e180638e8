* lunmix_bias
.subckt lunmix_bias IREF MODE NB VBP VDD VSS

* REFERENCE MIRROR
* 2 um fingers at L 2 for matching; the 50 uA reference and its copy are equal
xmnref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmncopy pgate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* IB SOURCE
* Ten 4 um PMOS fingers at L 4 carry the 50 uA copy, 1.25 uA per um. The low-power
* leg (188 um and a 4 um trim finger, about 240 uA) is always on and the high-linearity
* leg adds 206.5 um (about 258 uA). Low-power sits 1 % under the middle of its corner
* range, because with the LO idle the current stands 2 % higher than with it running. The drain tracking below draws 40 to 130 uA of this
* back out of NB.
xmpref pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmplp NB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=188 l=4 nf=47 ad=27.84 as=27.84 pd=200.96 ps=200.96
xmplpt NB pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HIGH-LINEARITY LEG
* The leg mirrors a reference of its own, biased in both modes, and MODE switches
* its drain. A gate switched between VDD and pgate shared about 10 pC with pgate at
* each rise of MODE and left the main devices all but off for tens of ns.
* Reference and copy are sized as for the low-power leg, so the ratio stays 206.5 to 40.
xmncopyhl pgatehl IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmprefhl pgatehl pgatehl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xmphl hld pgatehl VDD VDD sky130_fd_pr__pfet_01v8 w=206.5 l=4 nf=46 ad=29.94 as=31.24 pd=220.3 ps=229.8
* The switch has a low threshold and 80 um, because NB stands near 0.86 V at ss_cold
* in mode 1. At 20 um the switch left triode there, its source at NB loaded the loop,
* and T(10 MHz) fell from 22.8 to 8.6 in high-linearity mode. The 60 fF across it
* gives NB back, as hld rises at turn-off, the charge that the switch takes out of NB.
xmhlsw NB MODE hld VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=84.64 ps=93.36
xchlsw hld NB sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* BLEED REFERENCE
* 180 uA into a diode of 64 fingers matching the bleed's 200 at 0.5 mA. The diode and
* its sink stay biased in mode 0, and only VBP is cut off and pulled to VDD. A sink
* switched off at its drain pulled charge out of IREF and dipped the main current.
* The bleed gates' charge turns the IF swing into a 10 MHz IM2 voltage on VBP, which
* the bleeds' gm gives back to both IF pins. At 45 uA and a 4 um switch VBP stood
* 2.3 kohm high (about 0.55 kohm of it the switch); four times the diode current and a
* 16 um switch bring it to 0.53 kohm and VBP's IM2 from 43 to 15 uV, and VBP slews
* twice as fast onto the doubled bleed gates at a MODE rise. The sink keeps the 1.8 um
* fingers of the 45 uA one, 32 of them.
xmnbl blref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=57.6 l=2 nf=32 ad=8.352 as=8.874 pd=66.88 ps=71.06
xmpbl blref blref VDD VDD sky130_fd_pr__pfet_01v8 w=512 l=0.5 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14
xmnblsw VBP MODE blref VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* The pull-up is 4 um for the doubled bleed gates: at 2 um VBP rose half as fast after
* a MODE fall, and the main current ran 0.2 % under its low-power value at ff_cold.
xmbloff VBP MODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRAIN TRACKING
* The main devices sit at DP, one switch Vgs under the rail, and the bias devices at
* their own gate level, so the mirror ratio grows with DP - NB (0.46 mA/V per main device).
* A replica switch (trx) and a diode near the bias gate level (try) turn DP - NB into
* a current through R_T, about 10 kohm, and the sink legs mirror it out of NB, so IB
* falls as DP - NB rises. The diode and legs run at L 0.5, because at L 0.18 their
* output conductance on NB cut the loop gain at 10 MHz by 9 %.
xmtrsw VDD VDD trx VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrx trx IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xrtr trx try VSS sky130_fd_pr__res_high_po w=0.69 l=21.6
xmtry try pgate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xmtrb try try VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The low-power leg is always on. The high-linearity leg adds 0.8 of it and sinks from
* hld, so it switches together with its IB leg. A MODE switch of its own turned on
* earlier in the edge and dipped NB.
xmtrlp NB try VSS VSS sky130_fd_pr__nfet_01v8 w=4.28 l=0.5 nf=1 ad=1.241 as=1.241 pd=9.14 ps=9.14
xmtrhl hld try VSS VSS sky130_fd_pr__nfet_01v8 w=3.42 l=0.5 nf=1 ad=0.992 as=0.992 pd=7.42 ps=7.42

* WIRE ESTIMATES
cwnb NB VSS 10f
cwref IREF VSS 20f
cwgate pgate VSS 15f
cwgatehl pgatehl VSS 15f
cwhld hld VSS 10f
cwvbp VBP VSS 20f
cwblref blref VSS 5f
cwtr try VSS 10f
cwtrx trx VSS 10f
.ends lunmix_bias
