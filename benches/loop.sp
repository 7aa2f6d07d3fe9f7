* blellip OTA loop-gain bench

.include ../circuits/ota.spice
.include ../circuits/core.spice
.include ../circuits/bias.spice

* Supply and reference
vdd vdd 0 {vdd}
vref vref 0 0.9

* Injection amplitudes, set for each AC run
.param dv=0 di=0 cv=0 ci=0

* Bias from the filter's own reference, one output a case
xbias12 ib1 ib2 vdd 0 bias
xbias34 ib3 ib4 vdd 0 bias

* Case 1, OTA1 in phi1
xamp1 inp1 inn1 outp1 outn1 cmc1 ib1 vdd 0 ota_amp
xcmfb1 loadp1 loadn1 cmfb1 ib1 vref vdd 0 0 vdd vdd 0 0 vdd vdd 0 cmfb

* Break both loops
* Each source has its driving side on the + node, and each current goes into the load side.
vdmp1 outp1 loadp1 dc 0 ac {dv}
vdmn1 outn1 loadn1 dc 0 ac {-dv}
idmp1 0 loadp1 dc 0 ac {di}
idmn1 0 loadn1 dc 0 ac {-di}
vcm1 cmfb1 cmc1 dc 0 ac {cv}
icm1 0 cmc1 dc 0 ac {ci}

* Feedback C_A, 117 Cu
* 1 Gohm across each feedback capacitor sets the DC point only.
xf1p loadp1 inn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xf1n loadn1 inp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
rf1p loadp1 inn1 1e9
rf1n loadn1 inp1 1e9

* Wiring of the extracted core in phi1
cwi1p inp1 vref 445f
cwi1n inn1 vref 445f
cwi1 inp1 inn1 22f
cwo1p loadp1 vref 365f
cwo1n loadn1 vref 365f
cwo1 loadp1 loadn1 25f
cwf1p loadp1 inn1 300f
cwf1n loadn1 inp1 300f

* CMC operating point
* CMC floats at DC, so 100 Mohm ties it to the value that the held CMFB charge sets.
* A weaker tie lets the junction leakage of the CMFB switches shift the output common mode by 10 mV at fast_hot.
bcm1 cmdc1 0 v = v(ib1) + 0.5*(v(loadp1)+v(loadn1)) - v(vref)
rcm1 cmdc1 cmfb1 1e8

* Case 2, OTA1 in phi2
xamp2 inp2 inn2 outp2 outn2 cmc2 ib2 vdd 0 ota_amp
xcmfb2 loadp2 loadn2 cmfb2 ib2 vref 0 vdd vdd 0 0 vdd vdd 0 vdd 0 cmfb

* Break both loops
vdmp2 outp2 loadp2 dc 0 ac {dv}
vdmn2 outn2 loadn2 dc 0 ac {-dv}
idmp2 0 loadp2 dc 0 ac {di}
idmn2 0 loadn2 dc 0 ac {-di}
vcm2 cmfb2 cmc2 dc 0 ac {cv}
icm2 0 cmc2 dc 0 ac {ci}

* Feedback C_A, 117 Cu
xf2p loadp2 inn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xf2n loadn2 inp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
rf2p loadp2 inn2 1e9
rf2n loadn2 inp2 1e9

* Switched input, 37 Cu
xci2p inp2 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xci2n inn2 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37

* Sampling capacitor, 16 Cu
xco2p loadp2 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xco2n loadn2 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16

* Wiring of the extracted core in phi2
cwi2p inp2 vref 290f
cwi2n inn2 vref 290f
cwi2 inp2 inn2 105f
cwo2p loadp2 vref 600f
cwo2n loadn2 vref 600f
cwo2 loadp2 loadn2 25f
cwf2p loadp2 inn2 310f
cwf2n loadn2 inp2 310f

* CMC operating point
bcm2 cmdc2 0 v = v(ib2) + 0.5*(v(loadp2)+v(loadn2)) - v(vref)
rcm2 cmdc2 cmfb2 1e8

* Case 3, OTA2 in phi1
* OTA2's CMFB moves its switched capacitors across the outputs in phi1.
xamp3 inp3 inn3 outp3 outn3 cmc3 ib3 vdd 0 ota_amp
xcmfb3 loadp3 loadn3 cmfb3 ib3 vref vdd 0 0 vdd vdd 0 0 vdd vdd 0 cmfb

* Break both loops
vdmp3 outp3 loadp3 dc 0 ac {dv}
vdmn3 outn3 loadn3 dc 0 ac {-dv}
idmp3 0 loadp3 dc 0 ac {di}
idmn3 0 loadn3 dc 0 ac {-di}
vcm3 cmfb3 cmc3 dc 0 ac {cv}
icm3 0 cmc3 dc 0 ac {ci}

* Feedback C_B and damping, 125 + 16 Cu
xf3p loadp3 inn3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
xf3n loadn3 inp3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
rf3p loadp3 inn3 1e9
rf3n loadn3 inp3 1e9

* Switched input, K5 and K3, 16 + 7 Cu
xci3p inp3 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23
xci3n inn3 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23

* K4 sampling capacitor; the output hold is open
xco3p loadp3 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xco3n loadn3 vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6

* Wiring of the extracted core in phi1
cwi3p inp3 vref 255f
cwi3n inn3 vref 255f
cwi3 inp3 inn3 106f
cwo3p loadp3 vref 570f
cwo3n loadn3 vref 570f
cwo3 loadp3 loadn3 50f
cwf3p loadp3 inn3 370f
cwf3n loadn3 inp3 370f

* CMC operating point
bcm3 cmdc3 0 v = v(ib3) + 0.5*(v(loadp3)+v(loadn3)) - v(vref)
rcm3 cmdc3 cmfb3 1e8

* Case 4, OTA2 in phi2
* K3 floats, so the feedback factor is near 1, and the output hold loads the outputs through its gate.
xamp4 inp4 inn4 outp4 outn4 cmc4 ib4 vdd 0 ota_amp
xcmfb4 loadp4 loadn4 cmfb4 ib4 vref 0 vdd vdd 0 0 vdd vdd 0 vdd 0 cmfb

* Break both loops
vdmp4 outp4 loadp4 dc 0 ac {dv}
vdmn4 outn4 loadn4 dc 0 ac {-dv}
idmp4 0 loadp4 dc 0 ac {di}
idmn4 0 loadn4 dc 0 ac {-di}
vcm4 cmfb4 cmc4 dc 0 ac {cv}
icm4 0 cmc4 dc 0 ac {ci}

* Feedback C_B, 125 Cu
xf4p loadp4 inn4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
xf4n loadn4 inp4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
rf4p loadp4 inn4 1e9
rf4n loadn4 inp4 1e9

* Output hold, closed, with the comparator
xsh4p loadp4 hold4p vdd 0 vdd 0 holdgate
xsh4n loadn4 hold4n vdd 0 vdd 0 holdgate
xch4p hold4p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xch4n hold4n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcmp4p hold4p 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcmp4n hold4n 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Wiring of the extracted core in phi2
cwi4p inp4 vref 415f
cwi4n inn4 vref 415f
cwi4 inp4 inn4 33f
cwo4p loadp4 vref 390f
cwo4n loadn4 vref 390f
cwo4 loadp4 loadn4 33f
cwf4p loadp4 inn4 316f
cwf4n loadn4 inp4 316f
cwh4p hold4p 0 90f
cwh4n hold4n 0 90f

* CMC operating point
bcm4 cmdc4 0 v = v(ib4) + 0.5*(v(loadp4)+v(loadn4)) - v(vref)
rcm4 cmdc4 cmfb4 1e8

* Start the operating point at VREF
* Without it, the operating point of the four loops at slow_cold failed gmin and source stepping.
.nodeset v(inp1)=0.9 v(inn1)=0.9 v(outp1)=0.9 v(outn1)=0.9 v(loadp1)=0.9 v(loadn1)=0.9
.nodeset v(inp2)=0.9 v(inn2)=0.9 v(outp2)=0.9 v(outn2)=0.9 v(loadp2)=0.9 v(loadn2)=0.9
.nodeset v(inp3)=0.9 v(inn3)=0.9 v(outp3)=0.9 v(outn3)=0.9 v(loadp3)=0.9 v(loadn3)=0.9
.nodeset v(inp4)=0.9 v(inn4)=0.9 v(outp4)=0.9 v(outn4)=0.9 v(loadp4)=0.9 v(loadn4)=0.9

.control
set num_threads=1

* Inject differential voltage
alterparam dv=1
reset
ac dec 40 1k 3g
foreach k 1 2 3 4
  let dm_tv$k = -(v(outp$k) - v(outn$k))/(v(loadp$k) - v(loadn$k))
end

* Inject differential current
alterparam dv=0
alterparam di=1
reset
ac dec 40 1k 3g
foreach k 1 2 3 4
  let ib = i(vdmp$k) - i(vdmn$k)
  let dm_ti$k = -ib/(ib + 2)
end

* Inject at CMC, voltage
alterparam di=0
alterparam cv=1
reset
ac dec 40 1k 3g
foreach k 1 2 3 4
  let cm_tv$k = -v(cmfb$k)/v(cmc$k)
end

* Inject at CMC, current
alterparam cv=0
alterparam ci=1
reset
ac dec 40 1k 3g
foreach k 1 2 3 4
  let ib = i(vcm$k)
  let cm_ti$k = -ib/(ib + 1)
end

* Combine each pair by Tian's formula
* A loop whose crossing is not found reads 0 degrees, so its row fails.
foreach k 1 2 3 4
  let tv = ac1.dm_tv$k
  let ti = ac2.dm_ti$k
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fc_dm$k = 0
  let ph_dm$k = -180
  meas ac fc_dm$k when mag=0
  meas ac ph_dm$k find ph at=fc_dm$k
  let pm_deg = 180 + ph_dm$k
  let fc_mhz = fc_dm$k/1e6
  echo case $k differential
  print pm_deg fc_mhz
end
foreach k 1 2 3 4
  let tv = ac3.cm_tv$k
  let ti = ac4.cm_ti$k
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fc_cm$k = 0
  let ph_cm$k = -180
  meas ac fc_cm$k when mag=0
  meas ac ph_cm$k find ph at=fc_cm$k
  let cm_pm_deg = 180 + ph_cm$k
  let fc_mhz = fc_cm$k/1e6
  echo case $k common mode
  print cm_pm_deg fc_mhz
end
.endc
.end
