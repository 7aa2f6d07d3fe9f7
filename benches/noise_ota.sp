* blellip OTA noise in the integrator loops

.include ../circuits/ota.spice
.include ../circuits/bias.spice

* Supply and reference
vdd vdd 0 {vdd}
vref vref 0 0.9

* Bias from the filter's own reference
* One block feeds OTA1 and OTA2 as in the filter; a second one feeds case c, with a dummy sink on its other output.
xbiasab ib1 ib2 vdd 0 bias
xbiasc ib3 ibx vdd 0 bias
xother ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Case a, OTA1 in phi2, integrating
xampa inpa inna outpa outna cmca ib1 vdd 0 ota_amp
xcmfba outpa outna cmca ib1 vref 0 vdd vdd 0 0 vdd vdd 0 vdd 0 cmfb

* Feedback C_A, 117 Cu
* The DC feedback resistors and the CMC tie are noiseless, so the spectra hold only the OTA and its bias.
xfap outpa inna sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xfan outna inpa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
rfap outpa inna 1e9 noisy=0
rfan outna inpa 1e9 noisy=0

* Switched input, K1 + K4 + injection, 37 Cu
vsiga sigpa vref dc 0 ac 1
xcipa inpa sigpa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xcina inna vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37

* K5 sampling the outputs, 16 Cu
xcopa outpa vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xcona outna vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16

* Wire, 30 fF a node
cwipa inpa vref 30f
cwina inna vref 30f
cwopa outpa vref 30f
cwona outna vref 30f

* CMC operating point
* CMC floats at DC, so a noiseless 100 Mohm ties it to the value that the held CMFB charge sets.
bcma cmdca 0 v = v(ib1) + 0.5*(v(outpa)+v(outna)) - v(vref)
rcma cmdca cmca 1e8 noisy=0

* Case b, OTA2 in phi1, integrating
xampb inpb innb outpb outnb cmcb ib2 vdd 0 ota_amp
xcmfbb outpb outnb cmcb ib2 vref vdd 0 0 vdd vdd 0 0 vdd vdd 0 cmfb

* Feedback C_B and damping K6, 125 + 16 Cu
xfbp outpb innb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
xfbn outnb inpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
rfbp outpb innb 1e9 noisy=0
rfbn outnb inpb 1e9 noisy=0

* Switched input, K5 + K3, 23 Cu, and the INT2 injection cap
vsigb sigpb vref dc 0 ac 1
xcipb inpb sigpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23
xcinb innb vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23
xcjpb inpb sigpb sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xcjnb innb vref sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* K4 sampling the outputs, 6 Cu; the output hold is open
xcopb outpb vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xconb outnb vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6

* Wire, 30 fF a node
cwipb inpb vref 30f
cwinb innb vref 30f
cwopb outpb vref 30f
cwonb outnb vref 30f

* CMC operating point
bcmb cmdcb 0 v = v(ib2) + 0.5*(v(outpb)+v(outnb)) - v(vref)
rcmb cmdcb cmcb 1e8 noisy=0

* Case c, OTA2 in phi2, holding
* K3 floats and K5/K6 sit at VREF, so only C_B is on the summing node.
xampc inpc innc outpc outnc cmcc ib3 vdd 0 ota_amp
xcmfbc outpc outnc cmcc ib3 vref 0 vdd vdd 0 0 vdd vdd 0 vdd 0 cmfb

* Feedback C_B, 125 Cu
xfcp outpc innc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
xfcn outnc inpc sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
rfcp outpc innc 1e9 noisy=0
rfcn outnc inpc 1e9 noisy=0

* Output hold, closed, as the core's hold gate, with its 2 pF and the comparator
* The hold capacitors are read, so this case holds OTA2's noise and the hold gate's own.
xshnp outpc vdd holdpc 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshpp outpc 0 holdpc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshnn outnc vdd holdnc 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshpn outnc 0 holdnc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchp holdpc 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xchn holdnc 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcmpp holdpc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcmpn holdnc 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Wire, 30 fF a node; the P input's wire is driven so that the run has an input source
vsigc sigpc vref dc 0 ac 1
cwipc inpc sigpc 30f
cwinc innc vref 30f
cwopc outpc vref 30f
cwonc outnc vref 30f

* CMC operating point
bcmc cmdcc 0 v = v(ib3) + 0.5*(v(outpc)+v(outnc)) - v(vref)
rcmc cmdcc cmcc 1e8 noisy=0

* Solver
* KLU gives wrong noise, so the sparse solver is named even though it is the default.
.options sparse

.control
set num_threads=1

* Check the operating points
op
let cm_a_mv = 1000*(0.5*(v(outpa)+v(outna)) - 0.9)
let cm_b_mv = 1000*(0.5*(v(outpb)+v(outnb)) - 0.9)
let cm_c_mv = 1000*(0.5*(v(outpc)+v(outnc)) - 0.9)
let ibias_a_v = v(ib1)
print cm_a_mv cm_b_mv cm_c_mv ibias_a_v

* Integrate each case in pieces
* Every run ends exactly on its stop frequency only because that lies on the run's own grid of 20 points a
* decade; a run from 1 Hz to 15 kHz stops at 14.1 kHz. Each run leaves its spectrum in plot noise(2k-1) and its
* totals in noise(2k). The band runs start four decades below the band edge, at 1.5 Hz, and end a decade apart.

* Case a, over all frequencies and above half the clock
noise v(inpa, inna) vsiga dec 20 0.66667 666.67meg
let total_uv_a = 1e6*noise2.onoise_total
let total_last_hz_a = noise1.frequency[length(noise1.frequency) - 1]
print total_uv_a total_last_hz_a
noise v(inpa, inna) vsiga dec 20 666.67k 666.67meg
let above_uv_a = 1e6*noise4.onoise_total
let above_last_hz_a = noise3.frequency[length(noise3.frequency) - 1]
print above_uv_a above_last_hz_a
let density_hz_a = noise3.frequency[10]
let density_nv_a = 1e9*noise3.onoise_spectrum[10]
print density_hz_a density_nv_a

* Case a, from 1.5 Hz to 15 Hz, 150 Hz, 1.5 kHz and 15 kHz
noise v(inpa, inna) vsiga dec 20 1.5 15
let band1_uv_a = 1e6*noise6.onoise_total
let band1_last_hz_a = noise5.frequency[length(noise5.frequency) - 1]
print band1_uv_a band1_last_hz_a
noise v(inpa, inna) vsiga dec 20 1.5 150
let band2_uv_a = 1e6*noise8.onoise_total
let band2_last_hz_a = noise7.frequency[length(noise7.frequency) - 1]
print band2_uv_a band2_last_hz_a
noise v(inpa, inna) vsiga dec 20 1.5 1.5k
let band3_uv_a = 1e6*noise10.onoise_total
let band3_last_hz_a = noise9.frequency[length(noise9.frequency) - 1]
print band3_uv_a band3_last_hz_a
noise v(inpa, inna) vsiga dec 20 1.5 15k
let band4_uv_a = 1e6*noise12.onoise_total
let band4_last_hz_a = noise11.frequency[length(noise11.frequency) - 1]
print band4_uv_a band4_last_hz_a

* Case b, over all frequencies and above half the clock
noise v(inpb, innb) vsigb dec 20 0.66667 666.67meg
let total_uv_b = 1e6*noise14.onoise_total
let total_last_hz_b = noise13.frequency[length(noise13.frequency) - 1]
print total_uv_b total_last_hz_b
noise v(inpb, innb) vsigb dec 20 666.67k 666.67meg
let above_uv_b = 1e6*noise16.onoise_total
let above_last_hz_b = noise15.frequency[length(noise15.frequency) - 1]
print above_uv_b above_last_hz_b
let density_hz_b = noise15.frequency[10]
let density_nv_b = 1e9*noise15.onoise_spectrum[10]
print density_hz_b density_nv_b

* Case b, from 1.5 Hz to 15 Hz, 150 Hz, 1.5 kHz and 15 kHz
noise v(inpb, innb) vsigb dec 20 1.5 15
let band1_uv_b = 1e6*noise18.onoise_total
let band1_last_hz_b = noise17.frequency[length(noise17.frequency) - 1]
print band1_uv_b band1_last_hz_b
noise v(inpb, innb) vsigb dec 20 1.5 150
let band2_uv_b = 1e6*noise20.onoise_total
let band2_last_hz_b = noise19.frequency[length(noise19.frequency) - 1]
print band2_uv_b band2_last_hz_b
noise v(inpb, innb) vsigb dec 20 1.5 1.5k
let band3_uv_b = 1e6*noise22.onoise_total
let band3_last_hz_b = noise21.frequency[length(noise21.frequency) - 1]
print band3_uv_b band3_last_hz_b
noise v(inpb, innb) vsigb dec 20 1.5 15k
let band4_uv_b = 1e6*noise24.onoise_total
let band4_last_hz_b = noise23.frequency[length(noise23.frequency) - 1]
print band4_uv_b band4_last_hz_b

* Case c, over all frequencies and above half the clock
noise v(holdpc, holdnc) vsigc dec 20 0.66667 666.67meg
let total_uv_c = 1e6*noise26.onoise_total
let total_last_hz_c = noise25.frequency[length(noise25.frequency) - 1]
print total_uv_c total_last_hz_c
noise v(holdpc, holdnc) vsigc dec 20 666.67k 666.67meg
let above_uv_c = 1e6*noise28.onoise_total
let above_last_hz_c = noise27.frequency[length(noise27.frequency) - 1]
print above_uv_c above_last_hz_c
let density_hz_c = noise27.frequency[10]
let density_nv_c = 1e9*noise27.onoise_spectrum[10]
print density_hz_c density_nv_c

* Case c, from 1.5 Hz to 15 Hz, 150 Hz, 1.5 kHz and 15 kHz
noise v(holdpc, holdnc) vsigc dec 20 1.5 15
let band1_uv_c = 1e6*noise30.onoise_total
let band1_last_hz_c = noise29.frequency[length(noise29.frequency) - 1]
print band1_uv_c band1_last_hz_c
noise v(holdpc, holdnc) vsigc dec 20 1.5 150
let band2_uv_c = 1e6*noise32.onoise_total
let band2_last_hz_c = noise31.frequency[length(noise31.frequency) - 1]
print band2_uv_c band2_last_hz_c
noise v(holdpc, holdnc) vsigc dec 20 1.5 1.5k
let band3_uv_c = 1e6*noise34.onoise_total
let band3_last_hz_c = noise33.frequency[length(noise33.frequency) - 1]
print band3_uv_c band3_last_hz_c
noise v(holdpc, holdnc) vsigc dec 20 1.5 15k
let band4_uv_c = 1e6*noise36.onoise_total
let band4_last_hz_c = noise35.frequency[length(noise35.frequency) - 1]
print band4_uv_c band4_last_hz_c
.endc
.end
