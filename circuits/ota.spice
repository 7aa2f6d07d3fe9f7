* blellip folded-cascode OTA

.subckt ota_amp INP INN OUTP OUTN CMC IBIAS VDD VSS
* A unit carries a quarter of IBIAS, 2.65 uA at tt (2.2 uA at slow_cold, 3.2 uA at fast_hot).
* Every mirror device sits at the sinks' drain voltage, so the branch currents add up and V(IBIAS) is the gate
* voltage that the sinks need, whatever the diode's own drain voltage.

* Reference, 4 sink units
* gm/ID 16.5, also the CMFB reference
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode biases, one unit each
* Each diode sits on a drop of n+ diffusion, the loop resistor's material and width, so the drops follow the
* reference current at either end of the kit's resistor spread, whatever the poly sheet does.
xmb2 vbp2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 16, the PMOS cascodes' density, so the sources sit the drop below VDD. The pair shares its resistor,
* which carries two units.
xpb2 vbp2 vbp2 ps2 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb4 vbn2 vbp2 ps2 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Puts the sources 63 mV above saturation at slow_cold, where they sit closest. An n+ diffusion drop grows about
* in proportion to absolute temperature, so the margin reaches 112 mV at 1.62 V and 125 C (127 mV at
* fast_hot), and the PMOS cascodes keep at least 93 mV there.
xrp VDD ps2 VSS sky130_fd_pr__res_generic_nd w=1 l=270
* gm/ID 12, four times the cascode density, which flattens the sinks' margin over temperature
xmb3 vbn2 vbn2 ns2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the sinks 75 to 85 mV above saturation at every corner and at 1.62 V, 125 C
xrn ns2 VSS VSS sky130_fd_pr__res_generic_nd w=1 l=330

* PMOS source bias, one unit
* Cascoded on both sides, so the diode copies the sources at their own drain voltage
xmb1 nb1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1c vbp1 vbn2 nb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1c vbp1 vbp2 pb1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb1 pb1 vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Tail, 18 sink units
xmt tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
* gm/ID 18 (22 at slow_cold). The standard device has twice the output resistance of the LVT one and still
* leaves the tail 0.1 V above saturation at slow_cold.
* INP drives the fold node of OUTN, so OUTP = +A (INP - INN).
xm1 fn INP tail VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm2 fp INN tail VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* PMOS sources, 15 units a side
* gm/ID 16. L = 1.5 trades output resistance against the fold node's capacitance.
xmp1a fp vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.5 m=15 mult=15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp1b fn vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.5 m=15 mult=15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS cascodes, 6 units a side
* gm/ID 16 (13 at 125 C)
xmp2a OUTP vbp2 fp VDD sky130_fd_pr__pfet_01v8 w=12 l=1 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2b OUTN vbp2 fn VDD sky130_fd_pr__pfet_01v8 w=12 l=1 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS cascodes, 6 units a side
* gm/ID 19
xmn2a OUTP vbn2 sp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b OUTN vbn2 sn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bottom sinks, 6 units a side, gates on CMC from the CMFB
xmn1a sp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1b sn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Differential compensation, 6 Cu
* Sets the margin where the feedback factor is near 1 and the load light (OTA1 in phi1)
xcc OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
.ends ota_amp

.subckt cmfb OUTP OUTN CMC IBIAS VREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB VDD VSS
* Sense capacitors, 2 Cu
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2

* Switched capacitors, 4 Cu
* Each is charged to VREF - V(IBIAS) in PHI2 and placed between an output and CMC in PHI1. An error falls to a
* third each clock period.
xcrp rpa rpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
xcrn rna rnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4

* Switches on the IBIAS and CMC side
* The early phases open these first, so the output-side switches' charge stays on the floating plates and never
* reaches CMC. At CMC an NMOS with a half-size dummy on the complement cancels its own channel charge over the
* supply range, which leaves the output common mode within 1.3 mV of VREF at every corner.
xs2pn rpb PHI2E IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pp rpb PHI2EB IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2nn rnb PHI2E IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2np rnb PHI2EB IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6pn rpb PHI1E CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs6nn rnb PHI1E CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd6pn CMC PHI1EB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6nn CMC PHI1EB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Switches on the VREF and output side, LVT transmission gates
* They pass the whole output swing, so both devices are needed here.
xs1pn rpa PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1pp rpa PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nn rna PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1np rna PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5pn rpa PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5pp rpa PHI1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5nn rna PHI1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5np rna PHI1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb

.subckt ota INP INN OUTP OUTN IBIAS VREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB VDD VSS
* Amplifier and CMFB
xamp INP INN OUTP OUTN cmc IBIAS VDD VSS ota_amp
xcmfb OUTP OUTN cmc IBIAS VREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB VDD VSS cmfb
.ends ota
