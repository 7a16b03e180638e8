* lunmix_quad
.subckt lunmix_quad DP DN LOP LON IFP IFN VSS

* SWITCH PAIRS
* Low-threshold devices lift DP close to NB, so M1 and its bias device see about the same Vds.
* With standard devices DP sat 80 mV under NB at ss_cold and cost 4 dB of IIP2.
* 12 x 4 um at L 0.45. An offset between the two switches of a pair turns the pair's own
* second-order response to the RF tail current into differential IM2 at the IF. At 64 / 0.15
* each switch gave 5.6 uV per sigma of its offset at IFP - IFN (3.2 uV/mV, sigma 1.76 mV; 6.3 on
* the extracted core). The response grows with the width, through the capacitance at DP and the
* slower LO edges, and hardly with the length, while sigma falls as 1 / sqrt(W L): 48 / 0.45
* gives 2.8 uV per sigma (2.4 uV/mV, sigma 1.17 mV; 3.2 extracted). Longer still costs gain
* and sinks DP further (843 mV at tt, from 972).
xs1 IFP LOP DP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xs2 IFN LON DP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xs3 IFN LOP DN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xs4 IFP LON DN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

.ends lunmix_quad
