* blellip folded-cascode OTA

.subckt ota_amp INP INN OUTP OUTN CMC IBIAS VDD VSS
* IBIAS diode, 4 units of 2.5 uA
* gm/ID 13. The bias block sources 10 uA into IBIAS at tt but only 7 uA at slow_cold, where 5 units
* left 9.0 MHz of unity-gain frequency. V(IBIAS) is also the CMFB reference.
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS source bias, 5 uA
* gm/ID 13, one sink unit
xmb1 vbp1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 11, one source unit
xpb1 vbp1 vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascode bias, 5 uA
* A diode at the cascode density over a triode device (Sooch cell) holds the sources about 0.1 V above saturation at every corner.
* gm/ID 13, one sink unit
xmb2 vbp2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 13, one cascode unit
xpb2 vbp2 vbp2 ps2 VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 ad=3.074 as=3.074 pd=21.78 ps=21.78
* Triode, 0.23 V under the diode
xpb3 ps2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18

* NMOS cascode bias, 5 uA
* Same Sooch cell, for the bottom sinks
* gm/ID 11, one source unit
xpb4 vbn2 vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/ID 13, one cascode unit
xmb3 vbn2 vbn2 ns2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Triode, 0.28 V under the diode
xmb4 ns2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Tail, 30 uA
* gm/ID 13, 12 sink units
xmt tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* gm/ID 19. LVT gives the tail 0.1 V more headroom at VREF common mode.
* INP drives the fold node of OUTN, so OUTP = +A (INP - INN).
xm1 fn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 fp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS sources, 30 uA a side
* gm/ID 11, 6 source units
xmp1a fp vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1b fn vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes, 15 uA a side
* gm/ID 13, 3 cascode units
xmp2a OUTP vbp2 fp VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 m=3 mult=3 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmp2b OUTN vbp2 fn VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 m=3 mult=3 ad=3.074 as=3.074 pd=21.78 ps=21.78

* NMOS cascodes, 15 uA a side
* gm/ID 13, 3 cascode units
xmn2a OUTP vbn2 sp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b OUTN vbn2 sn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bottom sinks, 15 uA a side
* gm/ID 13, 6 sink units, gates on CMC from the CMFB
xmn1a sp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1b sn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Differential compensation
* 3 Cu sets the margin where the feedback factor is near 1 and the load light (OTA1 in phi1).
xcc OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3
.ends ota_amp

.subckt cmfb OUTP OUTN CMC IBIAS VREF PHI1 PHI1B PHI2 PHI2B VDD VSS
* Sense capacitors, 2 Cu
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2

* Switched capacitors, 4 Cu
* Each is charged to VREF - V(IBIAS) in PHI2 and placed between an output and CMC in PHI1. V(IBIAS) is the gate voltage of a sink at its nominal density, which puts the output common mode at VREF within a few mV. An error falls to a third each clock period.
xcrp rpa rpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
xcrn rna rnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4

* Switches
* LVT transmission gates, NMOS 0.5/0.15 and PMOS 1/0.35 on the VREF and output side.
* On the IBIAS and CMC side, NMOS 1/0.15 and PMOS 0.42/0.35: their channel charges nearly cancel near
* 0.7 V, so the charge left on CMC when the transfer ends moves the output common mode by at most
* about 6 mV in the other phase (12 mV with the output side's sizes, bench startup).

* Refresh in PHI2
xs1n rpa PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p rpa PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n rpb PHI2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p rpb PHI2B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3n rna PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p rna PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n rnb PHI2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p rnb PHI2B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Transfer in PHI1
xs5n rpa PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5p rpa PHI1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n rpb PHI1 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p rpb PHI1B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7n rna PHI1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7p rna PHI1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8n rnb PHI1 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8p rnb PHI1B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb

.subckt ota INP INN OUTP OUTN IBIAS VREF PHI1 PHI1B PHI2 PHI2B VDD VSS
* Amplifier and CMFB
xamp INP INN OUTP OUTN cmc IBIAS VDD VSS ota_amp
xcmfb OUTP OUTN cmc IBIAS VREF PHI1 PHI1B PHI2 PHI2B VDD VSS cmfb
.ends ota
