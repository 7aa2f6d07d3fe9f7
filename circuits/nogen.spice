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
* Only a long-channel NMOS discharging a MIM plate sets the delay. Its delay grows with
* temperature, which offsets process and supply at the sign-off corners (1.65 times from
* fast_hot to slow_cold, against 2.6 times for a plain inverter chain).
.subckt nogen_delay A Y VDD VSS l=4 c=4
xi1 A M1 VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, drives one gate
xmn M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down sets the delay
xmp M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast reset of the plate
xc M2 VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
xi3 M2 M3 VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, squares the slow ramp
xi4 M3 Y VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, drives one NOR input
.ends nogen_delay

* RC delay for falling edges, rising edges pass quickly
* A poly resistor and a MIM plate set the delay, so it spreads with the resistor and capacitor
* corners rather than with the transistors. The squaring inverter's PMOS is low-threshold so that
* it conducts as well as the NMOS at half the supply in every corner, keeping the trip point there.
.subckt nogen_rcdelay A Y VDD VSS rl=110 c=6
xi1 A M1 VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, drives the two plate switches
xmn M0 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1.5 fully on, under 2.3 kohm at slow_cold, 4% of the resistor
xr M2 M0 VSS sky130_fd_pr__res_high_po w=0.69 l={rl} $ 52 kohm at typical
xmp M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ resets the plate within a few ns
xc M2 VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
xsn M3 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gm/ID 3.8 to 17.6 at half the supply, 3.2 uA at slow_cold
xsp M3 M2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gm/ID 2.1 to 7 at half the supply, 7 uA at slow_cold where a standard PMOS gives 0.06 uA
xi4 M3 Y VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, drives one NOR input
.ends nogen_rcdelay

* Complementary switch drivers from an active-low node
.subckt nogen_pair NB P PB VDD VSS
xib NB XB VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, fan-out of 5 into the driver
xdb XB PB VDD VSS nogen_inv wn=2 wp=4 $ drives 0.2 pF in about 1 ns at slow_cold
xi1 NB X1 VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, fan-out of 1
xi2 X1 X2 VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, fan-out of 5 into the driver
xdp X2 P VDD VSS nogen_inv wn=2 wp=4 $ drives 0.16 pF in about 1 ns at slow_cold
.ends nogen_pair

* One phase, early and late outputs from the phase node N
.subckt nogen_phase N P PB PE PEB VDD VSS
* Hold the late phase high for the lead time after N falls
xdl N ND VDD VSS nogen_rcdelay rl=110 c=6 $ RC of 4.0 ns at typical, 52 kohm and 76 fF
xnl N ND LB VDD VSS nogen_nor2 wn=0.42 wp=1.68 $ series PMOS four times wider for equal edges

* Tie the second input to VSS so that both phases rise together
xne N VSS EB VDD VSS nogen_nor2 wn=0.42 wp=1.68 $ copy of the late NOR

* Drive the switches
xpl LB P PB VDD VSS nogen_pair
xpe EB PE PEB VDD VSS nogen_pair
.ends nogen_phase

.subckt nogen CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS
* Buffer the clock
xib CLK CKB VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, light load on the 200 ohm input
xic CKB CK VDD VSS nogen_inv wn=0.42 wp=0.84 $ minimum, drives one NOR input

* Cross-couple the phases through the late true outputs
* The feedback delay also covers the skew of up to 0.2 ns between each true output
* and its complement, so a phase opens only after the other's switches are all off.
xn1 CK F2 N1 VDD VSS nogen_nor2 wn=0.42 wp=1.68 $ series PMOS four times wider for equal edges
xn2 CKB F1 N2 VDD VSS nogen_nor2 wn=0.42 wp=1.68 $ series PMOS four times wider for equal edges
xf1 PHI1 F1 VDD VSS nogen_delay l=4 c=6.2 $ non-overlap of 3.8 ns at fast, 1.98 V, -40 C
xf2 PHI2 F2 VDD VSS nogen_delay l=4 c=6.2 $ non-overlap of 3.8 ns at fast, 1.98 V, -40 C

* Build the phases
xp1 N1 PHI1 PHI1B PHI1E PHI1EB VDD VSS nogen_phase
xp2 N2 PHI2 PHI2B PHI2E PHI2EB VDD VSS nogen_phase
.ends nogen
