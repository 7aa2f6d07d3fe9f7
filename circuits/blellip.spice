* blellip top level

.include aa_filter.spice
.include nogen.spice
.include bias.spice
.include ota.spice
.include core.spice
.include inject.spice

.subckt blellip INP INN OUTP OUTN VREF CLK TEST INJ VDD VSS
xaa INP INN XP XN VSS aa_filter
xclock CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS nogen
xbias IB1 IB2 VDD VSS bias
xota1 VG1P VG1N O1P O1N IB1 VREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB VDD VSS ota
* OTA2's CMFB capacitors go across its outputs in phi1, while the output hold is open
xota2 VG2P VG2N O2P O2N IB2 VREF PHI1 PHI1B PHI2 PHI2B PHI1E PHI1EB PHI2E PHI2EB VDD VSS ota
xcore XP XN VG1P VG1N O1P O1N VG2P VG2N O2P O2N OUTP OUTN LEVP LEVN LEV2P LEV2N VREF
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS core
xinject TEST INJ LEVP LEVN LEV2P LEV2N VREF VDD VSS inject

* Estimated wire loads between blocks
* The phase lines inside the core are in its extracted netlist; these are the hops from the clock
* generator to the core and on to both CMFBs.
cw1 PHI1 VSS 20f
cw2 PHI1B VSS 20f
cw3 PHI1E VSS 20f
cw4 PHI1EB VSS 20f
cw5 PHI2 VSS 20f
cw6 PHI2B VSS 20f
cw7 PHI2E VSS 20f
cw8 PHI2EB VSS 20f
cw9 VG1P VSS 15f
cw10 VG1N VSS 15f
cw11 VG2P VSS 15f
cw12 VG2N VSS 15f
cw13 O1P VSS 25f
cw14 O1N VSS 25f
cw15 O2P VSS 25f
cw16 O2N VSS 25f
cw21 OUTP VSS 25f
cw22 OUTN VSS 25f
cw23 LEVP VSS 15f
cw24 LEVN VSS 15f
cw25 LEV2P VSS 15f
cw26 LEV2N VSS 15f
cw17 XP VSS 20f
cw18 XN VSS 20f
cw19 IB1 VSS 20f
cw20 IB2 VSS 20f
.ends blellip
