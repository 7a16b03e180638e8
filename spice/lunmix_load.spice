* lunmix_load
.subckt lunmix_load IFP IFN VBP VDD VSS

* LOAD RESISTORS
* about 740 ohm typical, sized for low-power gain at slow and hot on the extracted core
xrlp VDD IFP VSS sky130_fd_pr__res_high_po w=2.85 l=5.4
xrln VDD IFN VSS sky130_fd_pr__res_high_po w=2.85 l=5.4

* BLEED SOURCES
* 100 fingers of 8 um at L 0.5: small Vdsat, so the bleed stays saturated with R_L's drop across it
xmbp IFP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=118.3 pd=829 ps=845.6
xmbn IFN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=118.3 pd=829 ps=845.6

* FEEDTHROUGH FILTER
xclp IFP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcln IFN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* WIRE ESTIMATES
cwp IFP VSS 15f
cwn IFN VSS 15f
cwb VBP VSS 20f
.ends lunmix_load
