* blellip two-phase clock generator

* Static inverter
.subckt nogen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nogen_inv

* Static NOR2, input A nearest the output
.subckt nogen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa Y A S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb S B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nogen_nor2

* Delay for falling edges, rising edges pass quickly
* Only the long-channel NMOS discharging the MIM plate sets the delay, because its
* spread over the corners (about 1.6 times) is half that of a long-channel PMOS.
.subckt nogen_delay A Y VDD VSS l=4 c=4
xi1 A M1 VDD VSS nogen_inv wn=0.42 wp=0.84
xmn M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc M2 VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
xi3 M2 M3 VDD VSS nogen_inv wn=0.42 wp=0.84
xi4 M3 Y VDD VSS nogen_inv wn=0.42 wp=0.84
.ends nogen_delay

* Complementary output pair from an active-low node
.subckt nogen_pair NB P PB VDD VSS
* PB path: one weak pre-driver, so its delay matches the two stages of the P path
xib NB XB VDD VSS nogen_inv wn=0.42 wp=0.84
xdb XB PB VDD VSS nogen_inv wn=2 wp=4
xi1 NB X1 VDD VSS nogen_inv wn=0.42 wp=0.84
xi2 X1 X2 VDD VSS nogen_inv wn=0.42 wp=0.84
xdp X2 P VDD VSS nogen_inv wn=2 wp=4
.ends nogen_pair

* One phase: early and late outputs from the phase node N
.subckt nogen_phase N P PB PE PEB VDD VSS
xdl N ND VDD VSS nogen_delay l=4 c=3.6
xnl N ND LB VDD VSS nogen_nor2
xne N VSS EB VDD VSS nogen_nor2
xpl LB P PB VDD VSS nogen_pair
xpe EB PE PEB VDD VSS nogen_pair
.ends nogen_phase

.subckt nogen CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS
* Clock input buffer
xib CLK CKB VDD VSS nogen_inv wn=0.42 wp=0.84
xic CKB CK VDD VSS nogen_inv wn=0.42 wp=0.84

* Cross-coupled NOR pair, fed back from the late true outputs
xn1 CK F2 N1 VDD VSS nogen_nor2
xn2 CKB F1 N2 VDD VSS nogen_nor2
xf1 PHI1 F1 VDD VSS nogen_delay l=4 c=5.4
xf2 PHI2 F2 VDD VSS nogen_delay l=4 c=5.4

* Phase outputs
xp1 N1 PHI1 PHI1B PHI1E PHI1EB VDD VSS nogen_phase
xp2 N2 PHI2 PHI2B PHI2E PHI2EB VDD VSS nogen_phase
.ends nogen
