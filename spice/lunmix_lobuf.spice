* lunmix_lobuf
.subckt lunmix_lobuf LOINP LOINN LOP LON VDD VSS

* REPLICA BIAS
* One replica serves both phases, so the two chains see the same bias and the LO currents cancel at VB.
* The replica pfet is stronger than the input inverter pfet, so VB stands above the input inverter
* trip point and an idle input leaves LOP and LON high. Its skew is split over two lengths because
* each alone drifts with temperature: the 0.35 um finger gives more margin cold, the 0.45 um fingers
* more margin hot. Together they hold VB 15 to 18 mV above the level that flips stage 2 at every
* corner and crossing. More skew raises the duty at small LO amplitude, about 0.4 % per mV at ss_hot.
* Four fingers on each side hold the trip offset near 3.5 mV sigma (mismatch bench, tt).
xmr1 VB VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94
xmr2 VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmr3 VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15.75 l=0.45 nf=3 ad=3.045 as=3.045 pd=22.16 ps=22.16

* INPUT COUPLING
* 0.4 pF against about 45 fF at the gate: 0.9 of the pin swing reaches the inverter
* Bottom plate (c1) faces the LO pin.
xcac1 G1 LOINP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcac2 G2 LOINN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* BIAS RESISTORS
* about 5.2 kohm: time constant near 2.5 ns with Cac, corner well under 100 MHz
xrb1 VB G1 VSS sky130_fd_pr__res_high_po w=0.69 l=10.4
xrb2 VB G2 VSS sky130_fd_pr__res_high_po w=0.69 l=10.4

* INPUT INVERTERS
* Both devices are low-threshold and 0.5 um long, so the rising and falling edges at A stay matched
* from ss_cold to ff_cold. Two fingers of the replica nfet, about 110 uA at the trip point.
xmi1 A1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
xmi2 A1 G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16
xmi3 A2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
xmi4 A2 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16

* DRIVER CHAIN
* The p to n ratios set the duty near 53 % and are tuned together with the replica skew.
* Low-threshold nfets track the input inverter and keep the duty within 52 to 55 % over the corners.
* stage 2: 2.6 n, 7.8 p, light load on A
xmd1 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmd2 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76
xmd3 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmd4 B2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76

* stage 3: fan-out near 3 from stage 2
* nfet at 9.8 um, not 10.8, to take back the 1 % of duty that the replica skew adds at hot corners
xmd5 C1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.8 l=0.15 nf=4 ad=1.421 as=2.132 pd=10.96 ps=16.44
xmd6 C1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=20.4 l=0.15 nf=6 ad=2.958 as=3.944 pd=22.14 ps=29.52
xmd7 C2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.8 l=0.15 nf=4 ad=1.421 as=2.132 pd=10.96 ps=16.44
xmd8 C2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=20.4 l=0.15 nf=6 ad=2.958 as=3.944 pd=22.14 ps=29.52

* stage 4: 16 x 4 um p and 15 um n, about 39 ps rise and fall into the quad gates at tt
* Wider devices push the stage 3 gate charge past the 6 mW budget.
xmd9 LOP C1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
xmd10 LOP C1 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmd11 LON C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
xmd12 LON C2 VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* WIRE ESTIMATES
cwvb VB VSS 5f
cwg1 G1 VSS 3f
cwg2 G2 VSS 3f
cwa1 A1 VSS 2f
cwa2 A2 VSS 2f
cwb1 B1 VSS 3f
cwb2 B2 VSS 3f
cwc1 C1 VSS 8f
cwc2 C2 VSS 8f
* route to the core
cwlop LOP VSS 20f
cwlon LON VSS 20f
.ends lunmix_lobuf
