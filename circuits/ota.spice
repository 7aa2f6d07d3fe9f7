* blellip fully differential folded-cascode OTA with switched-capacitor CMFB
*
* Ports: INP INN OUTP OUTN IBIAS VREF PHI1 PHI1B PHI2 PHI2B VDD VSS
*   IBIAS  10 uA sourced into the pin by the bias block; sinks into the NMOS diode xmb0
*   VREF   0.9 V, the output common-mode target
*   PHI1/PHI2 non-overlapping phases, PHI1B/PHI2B their complements
*   OUTP = +A (INP - INN)
*
* Currents (IBIAS = 10 uA, all mirrored from it): tail 24 uA, PMOS sources
* 24 uA a side, output branches 12 uA a side, three bias branches of 4 uA:
* 68 uA from VDD at tt including the 10 uA of IBIAS (66 to 70 uA over corners).
*
* Devices: input pair nfet_01v8_lvt W=12 L=0.5 (gm/ID about 20); NMOS current
* unit nfet_01v8 W=2 L=2 (2 uA) for the IBIAS diode, the tail, the bottom sinks
* and the bias sinks; PMOS sources pfet_01v8 W=12 L=2 (4 uA a unit); PMOS
* cascodes pfet_01v8 W=10.6 L=1, NMOS cascodes nfet_01v8 W=2 L=1 (4 uA a unit).
* The cascode gates come from Sooch cells (a diode at the cascode's density over
* a triode device of the same gate), which keep the sources and sinks about
* 0.1 V above their saturation voltage at every corner.
*
* CMFB: the sense capacitors xcsp/xcsn (2 Cu, 100 fF) tie OUTP/OUTN to cmc,
* the gate node of the bottom sinks xmn1a/b. The switched capacitors xcrp/xcrn
* (4 Cu, 200 fF) are charged to VREF - V(IBIAS) in PHI2 and put across
* OUTP-cmc and OUTN-cmc in PHI1. V(IBIAS) is the gate voltage of a sink at its
* nominal current density, so the charge balance holds the output common mode
* at VREF (within a few mV); an error shrinks to a third each clock period.
* Switches: transmission gates nfet_01v8_lvt W=0.5 L=0.15 + pfet_01v8_lvt
* W=1 L=0.35.
*
* xcc (3 Cu between OUTP and OUTN) compensates the differential loop where the
* feedback factor is near 1 and the load light (OTA1 in phi1).
*
* vbrkp/vbrkn: 0 V loop-break probes between the output devices and the
* output pins (the CMFB sense, the compensation and all loads are on the pin
* side), used by benches/loop.sp for Tian's injection; no signal otherwise.

.subckt ota INP INN OUTP OUTN IBIAS VREF PHI1 PHI1B PHI2 PHI2B VDD VSS

* ---- bias ----------------------------------------------------------------
* IBIAS diode: 5 NMOS units (2 uA each); V(IBIAS) also biases the tail and is
* the CMFB reference
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbp1: PMOS diode at the density of xmp1 (4 uA a unit)
xmb1 vbp1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 vbp1 vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* vbp2: PMOS cascode bias, diode at the density of xmp2 over a triode PMOS (Sooch)
xmb2 vbp2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 vbp2 vbp2 ps2 VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 ad=3.074 as=3.074 pd=21.78 ps=21.78
xpb3 ps2 vbp2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
* vbn2: NMOS cascode bias, diode at the density of xmn2 over a triode NMOS (Sooch)
xpb4 vbn2 vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmb3 vbn2 vbn2 ns2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 ns2 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- input pair and tail ---------------------------------------------------
xmt tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INP drives the fold node of OUTN, INN that of OUTP
xm1 fn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 fp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- folded cascode -------------------------------------------------------
xmp1a fp vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp1b fn vbp1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2a op vbp2 fp VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 m=3 mult=3 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmp2b on vbp2 fn VDD sky130_fd_pr__pfet_01v8 w=10.6 l=1 m=3 mult=3 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmn2a op vbn2 sp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b on vbn2 sn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom sinks: their gates are the CMFB control node
xmn1a sp cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1b sn cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop-break probes
vbrkp op OUTP dc 0 ac 0
vbrkn on OUTN dc 0 ac 0

* differential compensation capacitor
xcc OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3

* ---- switched-capacitor CMFB ----------------------------------------------
xcsp OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xcsn OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2
xcrp rpa rpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
xcrn rna rnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
* PHI2: refresh to VREF and V(IBIAS)
xs1n rpa PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs1p rpa PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs2n rpb PHI2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs2p rpb PHI2B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs3n rna PHI2 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs3p rna PHI2B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs4n rnb PHI2 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs4p rnb PHI2B IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* PHI1: across the outputs and cmc
xs5n rpa PHI1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs5p rpa PHI1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs6n rpb PHI1 cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs6p rpb PHI1B cmc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs7n rna PHI1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs7p rna PHI1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xs8n rnb PHI1 cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
xs8p rnb PHI1B cmc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends ota
