* blellip biquad core

* Transmission gate
* The 4 um NMOS and 8 um PMOS hold 3.4 kohm at worst over VREF +- 0.4 V at ss, 1.62 V, -40 C
.subckt tgate A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate

* Logic gates for the injection levels
* Minimum-length gates, PMOS twice as wide for equal edges; they switch only when INJ or TEST moves
.subckt inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inv

.subckt nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nor2

.subckt core XP XN VG1P VG1N O1P O1N VG2P VG2N O2P O2N TEST INJ VREF
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS
* Unit capacitor: cap_mim_m3_1 5 um x 5 um, 53 fF at tt
* INT1: C_A 118, K1 30, K4 6, injection 1; INT2: C_B 125, K5 16, K6 16, K3 7 (unit counts)
* K1/K4 = 30/6 sets the gain to exactly 5; K5 = K6 gives equal swing at both integrator outputs
* a = 2 - (30/118)(16/7) = 1.4190 places the zero pair at 0.1246 fclk

* INT1 integrating capacitors
xcap VG1N O1P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118
xcan VG1P O1N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118

* K1 input branches: sample XP/XN in phi1, dump into INT1 in phi2
xk1p K1LP S1P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=30
xk1n K1LN S1N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=30
xsk1pi XP K1LP PHI1 PHI1B VDD VSS tgate
xsk1ni XN K1LN PHI1 PHI1B VDD VSS tgate
xsk1pr K1LP VREF PHI2 PHI2B VDD VSS tgate
xsk1nr K1LN VREF PHI2 PHI2B VDD VSS tgate

* K4 feedback branches: sample the crossed INT2 outputs in phi1, dump into INT1 in phi2
xk4p K4LP S1P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6
xk4n K4LN S1N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6
xsk4pi O2N K4LP PHI1 PHI1B VDD VSS tgate
xsk4ni O2P K4LN PHI1 PHI1B VDD VSS tgate
xsk4pr K4LP VREF PHI2 PHI2B VDD VSS tgate
xsk4nr K4LN VREF PHI2 PHI2B VDD VSS tgate

* Test injection into INT1, switched like K1
xcip IJLP S1P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xcin IJLN S1N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
xsipi LEVP IJLP PHI1 PHI1B VDD VSS tgate
xsini LEVN IJLN PHI1 PHI1B VDD VSS tgate
xsipr IJLP VREF PHI2 PHI2B VDD VSS tgate
xsinr IJLN VREF PHI2 PHI2B VDD VSS tgate

* INT1 right plates, shared by K1, K4 and the injection pair
* Early phases open these first, so the sampled charge does not depend on the signal
xs1pr S1P VREF PHI1E PHI1EB VDD VSS tgate
xs1nr S1N VREF PHI1E PHI1EB VDD VSS tgate
xs1pv S1P VG1N PHI2E PHI2EB VDD VSS tgate
xs1nv S1N VG1P PHI2E PHI2EB VDD VSS tgate

* INT2 integrating capacitors
xcbp VG2N O2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125
xcbn VG2P O2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125

* K3 unswitched input, crossed for a non-inverting path
xk3p XN VG2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7
xk3n XP VG2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7

* Test injection into INT2, unswitched like K3
* One cap of 7/30 unit keeps the test path's zero pair on the unit circle; its ratio error only moves that pair
xcj3p LEVN VG2N sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1
xcj3n LEVP VG2P sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=1

* K5 branches: sample INT1 outputs in phi2, dump into INT2 at the start of phi1
xk5p K5LP S2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
xk5n K5LN S2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
xsk5pi O1P K5LP PHI2 PHI2B VDD VSS tgate
xsk5ni O1N K5LN PHI2 PHI2B VDD VSS tgate
xsk5pr K5LP VREF PHI1 PHI1B VDD VSS tgate
xsk5nr K5LN VREF PHI1 PHI1B VDD VSS tgate

* K6 damping: across INT2 in phi1, discharged in phi2
xk6p K6LP S2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
xk6n K6LN S2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16
xsk6po O2P K6LP PHI1 PHI1B VDD VSS tgate
xsk6no O2N K6LN PHI1 PHI1B VDD VSS tgate
xsk6pr K6LP VREF PHI2 PHI2B VDD VSS tgate
xsk6nr K6LN VREF PHI2 PHI2B VDD VSS tgate

* INT2 right plates, shared by K5 and K6
xs2pr S2P VREF PHI2E PHI2EB VDD VSS tgate
xs2nr S2N VREF PHI2E PHI2EB VDD VSS tgate
xs2pv S2P VG2N PHI1E PHI1EB VDD VSS tgate
xs2nv S2N VG2P PHI1E PHI1EB VDD VSS tgate

* Injection levels: VREF, or VSS on one side while TEST is high
* LEVP goes low for INJ low and LEVN for INJ high, so the step is (1/30) VREF at the input
xitest TEST TESTB VDD VSS inv
xiinj INJ INJB VDD VSS inv
xselp TESTB INJ SELP VDD VSS nor2
xseln TESTB INJB SELN VDD VSS nor2
xiselp SELP SELPB VDD VSS inv
xiseln SELN SELNB VDD VSS inv
xlpr LEVP VREF SELPB SELP VDD VSS tgate
xlnr LEVN VREF SELNB SELN VDD VSS tgate
xlpl LEVP SELP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl LEVN SELN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF decoupling, 10 pF
* The bench feeds VREF through 1 kohm, and each phase draws common-mode charge from it
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 m=1
.ends core
