* blellip biquad core

* Transmission gate
* The 4 um NMOS and 8 um PMOS hold 3.4 kohm at worst over VREF +- 0.4 V at ss, 1.62 V, -40 C
.subckt tgate A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate

* Output hold gate
* Its channel charge at opening follows the output level, so it is a gain error. A 2 um PMOS gave 0.19% at
* fast_hot; 1 um gives 0.05 to 0.11% into 2 pF (bench hold). Up to 28 kohm at ss, 1.62 V, -40 C over
* VREF +- 0.2 V, which the hold may have because INT2 is frozen while it tracks.
.subckt holdgate A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends holdgate

* Wide transmission gate for the K1 branch's sampling instant
* Eight times the tgate, in 8 um fingers, so that the switches' share of K1's lag (12 ns at slow_cold with
* the tgate) falls near 2 ns, under the corner-stable share of the K1A resistor.
.subckt widegate A B G GB VDD VSS
xn1 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp6 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp7 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp8 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends widegate

.subckt core XP XN VG1P VG1N O1P O1N VG2P VG2N O2P O2N OUTP OUTN LEVP LEVN LEV2P LEV2N VREF
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS
* Unit capacitor: cap_mim_m3_1 5 um x 5 um, 53 fF at tt
* The top plate (first terminal) faces the summing node or the switched node that joins it.
* mult equals m on every group, because the kit scales a MIM's mismatch by mult.

* INT1 integrating capacitors, C_A of 117 units
* a = 2 - (30/117)(16/7) = 1.41392 against 2 cos(pi/4) puts the zero pair at 166.71 kHz with ideal units. C_A
* carries 0.11% more charge per unit than K1, K3 and K5 in the extracted core, which brings it to fclk/8.
xcap VG1N O1P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xcan VG1P O1N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117

* K1 input branches, 30 units: sample XP/XN in phi1, dump into INT1 in phi2
* K1/K4 = 30/6 sets the gain to exactly 5.
* K3's sample lags the input by about 5.6 ns at tt through OTA2's summing node, and that lag builds up with
* OTA2's closed-loop time constant of about 12 ns. K1 copies both: 14 of its units (K1A) sample through a
* 10.9 kohm poly resistor, 11 ns with their switch, and 16 (K1B) through a wide gate, so K1's lag is 14/30 of
* 11 ns and builds up in 11 ns. Poly and MIM follow the corners by about the factor that OTA2's speed does.
xk1ap S1P K1ALP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1an S1N K1ALN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1bp S1P K1BLP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk1bn S1N K1BLN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xrk1p XP K1RP VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrk1n XN K1RN VSS sky130_fd_pr__res_high_po w=0.35 l=10
xsk1pa K1RP K1ALP PHI1 PHI1B VDD VSS tgate
xsk1na K1RN K1ALN PHI1 PHI1B VDD VSS tgate
xsk1pb XP K1BLP PHI1 PHI1B VDD VSS widegate
xsk1nb XN K1BLN PHI1 PHI1B VDD VSS widegate
xsk1par K1ALP VREF PHI2 PHI2B VDD VSS tgate
xsk1nar K1ALN VREF PHI2 PHI2B VDD VSS tgate
xsk1pbr K1BLP VREF PHI2 PHI2B VDD VSS tgate
xsk1nbr K1BLN VREF PHI2 PHI2B VDD VSS tgate

* K4 feedback branches, 6 units: sample the crossed INT2 outputs in phi1, dump into INT1 in phi2
xk4p S1P K4LP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xk4n S1N K4LN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xsk4pi O2N K4LP PHI1 PHI1B VDD VSS tgate
xsk4ni O2P K4LN PHI1 PHI1B VDD VSS tgate
xsk4pr K4LP VREF PHI2 PHI2B VDD VSS tgate
xsk4nr K4LN VREF PHI2 PHI2B VDD VSS tgate

* Test injection into INT1, 1 unit, switched like K1
xcip S1P IJLP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin S1N IJLN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsipi LEVP IJLP PHI1 PHI1B VDD VSS tgate
xsini LEVN IJLN PHI1 PHI1B VDD VSS tgate
xsipr IJLP VREF PHI2 PHI2B VDD VSS tgate
xsinr IJLN VREF PHI2 PHI2B VDD VSS tgate

* INT1 right plates, shared by K1, K4 and the injection pair
* Early phases open these first, so the sampled charge does not depend on the signal
xs1pr S1P VREF PHI1E PHI1EB VDD VSS widegate
xs1nr S1N VREF PHI1E PHI1EB VDD VSS widegate
xs1pv S1P VG1N PHI2E PHI2EB VDD VSS tgate
xs1nv S1N VG1P PHI2E PHI2EB VDD VSS tgate

* INT2 integrating capacitors, C_B of 125 units
xcbp VG2N O2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
xcbn VG2P O2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125

* K3 input, 7 units, crossed for a non-inverting path
* Its left plate follows the input, and its right plate joins INT2 only in phi1. In phi2 the right plate
* floats, so INT2 is frozen for the hold, and the charge over a period is still K3 (x(k) - x(k-1)).
xk3p S3P XN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7
xk3n S3N XP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7

* Test injection into INT2, 1 unit, switched like K3
* Its own levels step by 7/30 of the INT1 injection's, so the test path keeps K1:K3
xcj3p S3P LEV2N sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcj3n S3N LEV2P sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* K3 right plates to INT2
* The early phase opens them, on the summing-node side, so their charge does not follow the input
xs3pv S3P VG2N PHI1E PHI1EB VDD VSS tgate
xs3nv S3N VG2P PHI1E PHI1EB VDD VSS tgate

* K5 branches, 16 units: sample INT1 outputs in phi2, dump into INT2 at the start of phi1
* K5 = K6 gives equal swing at both integrator outputs.
xk5p S2P K5LP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk5n S2N K5LN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xsk5pi O1P K5LP PHI2 PHI2B VDD VSS tgate
xsk5ni O1N K5LN PHI2 PHI2B VDD VSS tgate
xsk5pr K5LP VREF PHI1 PHI1B VDD VSS tgate
xsk5nr K5LN VREF PHI1 PHI1B VDD VSS tgate

* K6 damping, 16 units: across INT2 in phi1, discharged in phi2
xk6p S2P K6LP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk6n S2N K6LN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xsk6po O2P K6LP PHI1 PHI1B VDD VSS tgate
xsk6no O2N K6LN PHI1 PHI1B VDD VSS tgate
xsk6pr K6LP VREF PHI2 PHI2B VDD VSS tgate
xsk6nr K6LN VREF PHI2 PHI2B VDD VSS tgate

* INT2 right plates, shared by K5 and K6
xs2pr S2P VREF PHI2E PHI2EB VDD VSS tgate
xs2nr S2N VREF PHI2E PHI2EB VDD VSS tgate
xs2pv S2P VG2N PHI1E PHI1EB VDD VSS tgate
xs2nv S2N VG2P PHI1E PHI1EB VDD VSS tgate

* Output track-and-hold, closed in phi2 while INT2 is frozen
* 2 pF against the hold gate's charge; the comparator load sits beside it on OUTP/OUTN
xshp O2P OUTP PHI2 PHI2B VDD VSS holdgate
xshn O2N OUTN PHI2 PHI2B VDD VSS holdgate
xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* VREF decoupling, 10 pF
* The bench feeds VREF through 1 kohm, and each phase draws common-mode charge from it
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends core
