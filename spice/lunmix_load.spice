* lunmix_load
.subckt lunmix_load IFP IFN VBP VDD VSS

* LOAD RESISTORS
* about 758 ohm typical, sized for low-power gain at slow and hot on the extracted core.
* 8.55 by 18.68 gives the value of 2.85 by 5.4 (665 ohm at ss_hot) with 9 times the
* area. A 1 % step of one R_L moves the differential IM2 by about 8 uV at tt, mostly
* through the IF level that the quad's drains see, so the kit's mismatch of 0.72 % a
* sigma at 2.85 by 5.4 is cut to 0.19 % (body 0.0206/sqrt(w*l), heads 0.063/sqrt(w)).
xrlp VDD IFP VSS sky130_fd_pr__res_high_po w=8.55 l=18.68
xrln VDD IFN VSS sky130_fd_pr__res_high_po w=8.55 l=18.68

* BLEED SOURCES
* 200 fingers of 8 um at L 0.5: small Vdsat, so the bleed stays saturated with R_L's drop
* across it. Its drain current bends with the IF swing, and its gate charge puts the
* same 10 MHz product on VBP, which its gm returns to both pins: at 100 fingers the two
* bleeds made 1.3 uA of common-mode IM2 against the quad's 0.76 uA. 200 fingers lower
* Vdsat by 23 mV (0.24 V of room at ff_cold) and, with VBP held stiffer by the bias
* (lunmix_bias), bring it to 0.85 uA. The vth mismatch falls from 0.293 to 0.207 mV a
* sigma; its current step moves one IF level and with it the IM2 of that side.
xmbp IFP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=200 ad=232 as=234.32 pd=1658 ps=1674.58
xmbn IFN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=200 ad=232 as=234.32 pd=1658 ps=1674.58

* FEEDTHROUGH FILTER
xclp IFP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcln IFN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* WIRE ESTIMATES
cwp IFP VSS 15f
cwn IFN VSS 15f
cwb VBP VSS 20f
.ends lunmix_load
