* lunmix_quad
.subckt lunmix_quad DP DN LOP LON IFP IFN VSS

* SWITCH PAIRS
* Low-threshold devices lift DP close to NB, so M1 and its bias device see about the same Vds.
* With standard devices DP sat 80 mV under NB at ss_cold and cost 4 dB of IIP2.
* 16 x 4 um: about 12 mS at 1 mA with the gate at the rail
xs1 IFP LOP DP VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22
xs2 IFN LON DP VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22
xs3 IFN LOP DN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22
xs4 IFP LON DN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22

.ends lunmix_quad
