* blellip OTA DC gain at VREF common mode

.include ../circuits/ota.spice
.include ../circuits/bias.spice

* Supply, reference and phases
* phi2 is held high, as at the start of the open-loop bench of the OTA
vdd vdd 0 {vdd}
vref vref 0 0.9
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* One open-loop OTA with its CMFB and phi2 load
* The 1e12 H chokes close the loop at DC only, and the 1 F capacitors carry the AC drive.
.subckt openloop VDD VREF PHI1 PHI1B PHI2 PHI2B ibias
xamp inp inn outp outn cmc ibias VDD 0 ota_amp
xcmfb outp outn cmc ibias VREF PHI1 PHI1B PHI2 PHI2B PHI1 PHI1B PHI2 PHI2B VDD 0 cmfb
lfp outp inn 1e12
lfn outn inp 1e12
vacp acp VREF dc 0 ac 0.5
vacn acn VREF dc 0 ac -0.5
ccp acp inp 1
ccn acn inn 1

* OTA1 load in phi2, a side (Cu = 50 fF)
xcsmp outp VREF sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xcsmn outn VREF sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
cwop outp VREF 30f
cwon outn VREF 30f
xcap outp mp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xcan outn mn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xcip mp VREF sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xcin mn VREF sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
cwmp mp VREF 30f
cwmn mn VREF 30f
rmp mp VREF 1e9
rmn mn VREF 1e9
cwip inp VREF 30f
cwin inn VREF 30f

* CMC operating point
* CMC floats at DC, so 100 Mohm ties it to the value that the held CMFB charge sets.
bcm cmdc 0 v = v(ibias) + 0.5*(v(outp)+v(outn)) - v(VREF)
rcm cmdc cmc 1e8
.ends openloop

* OTA1 and OTA2, separate mismatch samples, biased from the filter's own reference
xbias ib1 ib2 vdd 0 bias
xfirst vdd vref phi1 phi1b phi2 phi2b ib1 openloop
xsecond vdd vref phi1 phi1b phi2 phi2b ib2 openloop

* Allow more operating-point iterations
* With the default 100, one mismatch seed at slow_cold ran out of gmin and source steps and fell back to a
* transient operating point, which the 1e12 H chokes leave unsettled.
.options itl1=500

.control
set num_threads=1

* Check the output common mode
op
let first_cm_mv = 1000 * (0.5 * (v(xfirst.outp) + v(xfirst.outn)) - 0.9)
let second_cm_mv = 1000 * (0.5 * (v(xsecond.outp) + v(xsecond.outn)) - 0.9)
print first_cm_mv second_cm_mv

* Gain at 1 Hz
ac lin 1 1 1
let a0_first_db = db(v(xfirst.outp, xfirst.outn) / v(xfirst.inp, xfirst.inn))
let a0_second_db = db(v(xsecond.outp, xsecond.outn) / v(xsecond.inp, xsecond.inn))
print a0_first_db a0_second_db
.endc
.end
