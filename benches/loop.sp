* blellip OTA: differential and common-mode loop gains in the closed loop (Tian's method)
*
* Each OTA of the biquad in each phase, with the switches of its CMFB held in
* that phase. The loop is broken at the OTA's own loop-break probes vbrkp/vbrkn
* (0 V sources between the output devices and the output pins, inside the
* cell): every loop, the differential one through the feedback capacitors and
* the common-mode one through the CMFB sense capacitors, passes there.
* Tian's method (voltage then current injection) keeps the DC point and
* accounts for the loading on both sides of the break:
*   Tv = -v(driver side)/v(load side) with the voltage injected,
*   Ti = i(into driver side)/i(into load side) with the current injected,
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* Differential: +1/-1 on the two sides; common mode: +1/+1.
* Cu = 50 fF, a 5 um x 5 um cap_mim_m3_1; loads are per side; 30 fF of
* estimated wire at every OTA input and output.

.include ../circuits/ota.spice

vdd vdd 0 {vdd}
vref vref 0 0.9

* ---- case 1: OTA1 (INT1) in phi1: C_A = 118 Cu; input node only C_A and wire; output only the CMFB, C_A and wire
* IBIAS: 10 uA bench current source from VDD (the bias block's PMOS mirror in the filter)
ib1 vdd ib1 10u
* switches held in phi1: PHI1 PHI1B PHI2 PHI2B = vdd 0 0 vdd
xo1 i1p i1n o1p o1n ib1 vref vdd 0 0 vdd vdd 0 ota
* feedback, output to the opposite input; 1 Gohm across it sets the DC point only
xf1p o1p i1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
xf1n o1n i1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
rf1p o1p i1n 1e9
rf1n o1n i1p 1e9
cwi1p i1p vref 30f
cwi1n i1n vref 30f
cwo1p o1p vref 30f
cwo1n o1n vref 30f
* current injection at the output pins (off until its run)
iin1p 0 o1p dc 0 ac 0
iin1n 0 o1n dc 0 ac 0
* DC point of the held CMFB: the charge sets cmc - V(IBIAS) = Vocm - VREF
bcm1 cmdc1 0 v = v(ib1) + 0.5*(v(o1p)+v(o1n)) - v(vref)
rcm1 cmdc1 xo1.cmc 1e9

* ---- case 2: OTA1 (INT1) in phi2: C_A = 118 Cu; input node + 37 Cu switched input capacitors; output + 16 Cu sampling capacitor
* IBIAS: 10 uA bench current source from VDD (the bias block's PMOS mirror in the filter)
ib2 vdd ib2 10u
* switches held in phi2: PHI1 PHI1B PHI2 PHI2B = 0 vdd vdd 0
xo2 i2p i2n o2p o2n ib2 vref 0 vdd vdd 0 vdd 0 ota
* feedback, output to the opposite input; 1 Gohm across it sets the DC point only
xf2p o2p i2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
xf2n o2n i2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
rf2p o2p i2n 1e9
rf2n o2n i2p 1e9
cwi2p i2p vref 30f
cwi2n i2n vref 30f
cwo2p o2p vref 30f
cwo2n o2n vref 30f
xci2p i2p vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xci2n i2n vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xco2p o2p vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xco2n o2n vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
* current injection at the output pins (off until its run)
iin2p 0 o2p dc 0 ac 0
iin2n 0 o2n dc 0 ac 0
* DC point of the held CMFB: the charge sets cmc - V(IBIAS) = Vocm - VREF
bcm2 cmdc2 0 v = v(ib2) + 0.5*(v(o2p)+v(o2n)) - v(vref)
rcm2 cmdc2 xo2.cmc 1e9

* ---- case 3: OTA2 (INT2) in phi1: C_B = 125 Cu + damping 16 Cu in the feedback; input node + 16 Cu + 7 Cu; output + 6 Cu sampling + 200 fF comparator
* IBIAS: 10 uA bench current source from VDD (the bias block's PMOS mirror in the filter)
ib3 vdd ib3 10u
* switches held in phi1: PHI1 PHI1B PHI2 PHI2B = vdd 0 0 vdd
xo3 i3p i3n o3p o3n ib3 vref vdd 0 0 vdd vdd 0 ota
* feedback, output to the opposite input; 1 Gohm across it sets the DC point only
xf3p o3p i3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
xf3n o3n i3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=141 mult=141
rf3p o3p i3n 1e9
rf3n o3n i3p 1e9
cwi3p i3p vref 30f
cwi3n i3n vref 30f
cwo3p o3p vref 30f
cwo3n o3n vref 30f
xci3p i3p vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23
xci3n i3n vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=23 mult=23
xco3p o3p vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xco3n o3n vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
ccmp3p o3p vref 200f
ccmp3n o3n vref 200f
* current injection at the output pins (off until its run)
iin3p 0 o3p dc 0 ac 0
iin3n 0 o3n dc 0 ac 0
* DC point of the held CMFB: the charge sets cmc - V(IBIAS) = Vocm - VREF
bcm3 cmdc3 0 v = v(ib3) + 0.5*(v(o3p)+v(o3n)) - v(vref)
rcm3 cmdc3 xo3.cmc 1e9

* ---- case 4: OTA2 (INT2) in phi2: C_B = 125 Cu; input node + 7 Cu; output + 200 fF comparator
* IBIAS: 10 uA bench current source from VDD (the bias block's PMOS mirror in the filter)
ib4 vdd ib4 10u
* switches held in phi2: PHI1 PHI1B PHI2 PHI2B = 0 vdd vdd 0
xo4 i4p i4n o4p o4n ib4 vref 0 vdd vdd 0 vdd 0 ota
* feedback, output to the opposite input; 1 Gohm across it sets the DC point only
xf4p o4p i4n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
xf4n o4n i4p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=125 mult=125
rf4p o4p i4n 1e9
rf4n o4n i4p 1e9
cwi4p i4p vref 30f
cwi4n i4n vref 30f
cwo4p o4p vref 30f
cwo4n o4n vref 30f
xci4p i4p vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7
xci4n i4n vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7
ccmp4p o4p vref 200f
ccmp4n o4n vref 200f
* current injection at the output pins (off until its run)
iin4p 0 o4p dc 0 ac 0
iin4n 0 o4n dc 0 ac 0
* DC point of the held CMFB: the charge sets cmc - V(IBIAS) = Vocm - VREF
bcm4 cmdc4 0 v = v(ib4) + 0.5*(v(o4p)+v(o4n)) - v(vref)
rcm4 cmdc4 xo4.cmc 1e9

.control
set num_threads=1
op
* voltage injection (v) then current injection (i), differential (dm) then common mode (cm)
alter @v.xo1.vbrkp[acmag] = 1
alter @v.xo1.vbrkn[acmag] = 1
alter @v.xo1.vbrkn[acphase] = 180
alter @iin1p[acmag] = 0
alter @iin1n[acmag] = 0
alter @iin1n[acphase] = 180
alter @v.xo2.vbrkp[acmag] = 1
alter @v.xo2.vbrkn[acmag] = 1
alter @v.xo2.vbrkn[acphase] = 180
alter @iin2p[acmag] = 0
alter @iin2n[acmag] = 0
alter @iin2n[acphase] = 180
alter @v.xo3.vbrkp[acmag] = 1
alter @v.xo3.vbrkn[acmag] = 1
alter @v.xo3.vbrkn[acphase] = 180
alter @iin3p[acmag] = 0
alter @iin3n[acmag] = 0
alter @iin3n[acphase] = 180
alter @v.xo4.vbrkp[acmag] = 1
alter @v.xo4.vbrkn[acmag] = 1
alter @v.xo4.vbrkn[acphase] = 180
alter @iin4p[acmag] = 0
alter @iin4n[acmag] = 0
alter @iin4n[acphase] = 180
ac dec 40 1k 3g
let dm_tv1 = -(v(xo1.op) - v(xo1.on))/(v(o1p) - v(o1n))
let dm_tv2 = -(v(xo2.op) - v(xo2.on))/(v(o2p) - v(o2n))
let dm_tv3 = -(v(xo3.op) - v(xo3.on))/(v(o3p) - v(o3n))
let dm_tv4 = -(v(xo4.op) - v(xo4.on))/(v(o4p) - v(o4n))
alter @v.xo1.vbrkp[acmag] = 0
alter @v.xo1.vbrkn[acmag] = 0
alter @v.xo1.vbrkn[acphase] = 180
alter @iin1p[acmag] = 1
alter @iin1n[acmag] = 1
alter @iin1n[acphase] = 180
alter @v.xo2.vbrkp[acmag] = 0
alter @v.xo2.vbrkn[acmag] = 0
alter @v.xo2.vbrkn[acphase] = 180
alter @iin2p[acmag] = 1
alter @iin2n[acmag] = 1
alter @iin2n[acphase] = 180
alter @v.xo3.vbrkp[acmag] = 0
alter @v.xo3.vbrkn[acmag] = 0
alter @v.xo3.vbrkn[acphase] = 180
alter @iin3p[acmag] = 1
alter @iin3n[acmag] = 1
alter @iin3n[acphase] = 180
alter @v.xo4.vbrkp[acmag] = 0
alter @v.xo4.vbrkn[acmag] = 0
alter @v.xo4.vbrkn[acphase] = 180
alter @iin4p[acmag] = 1
alter @iin4n[acmag] = 1
alter @iin4n[acphase] = 180
ac dec 40 1k 3g
let ib = v.xo1.vbrkp#branch - v.xo1.vbrkn#branch
let dm_ti1 = -ib/(ib + 2)
let ib = v.xo2.vbrkp#branch - v.xo2.vbrkn#branch
let dm_ti2 = -ib/(ib + 2)
let ib = v.xo3.vbrkp#branch - v.xo3.vbrkn#branch
let dm_ti3 = -ib/(ib + 2)
let ib = v.xo4.vbrkp#branch - v.xo4.vbrkn#branch
let dm_ti4 = -ib/(ib + 2)
alter @v.xo1.vbrkp[acmag] = 1
alter @v.xo1.vbrkn[acmag] = 1
alter @v.xo1.vbrkn[acphase] = 0
alter @iin1p[acmag] = 0
alter @iin1n[acmag] = 0
alter @iin1n[acphase] = 0
alter @v.xo2.vbrkp[acmag] = 1
alter @v.xo2.vbrkn[acmag] = 1
alter @v.xo2.vbrkn[acphase] = 0
alter @iin2p[acmag] = 0
alter @iin2n[acmag] = 0
alter @iin2n[acphase] = 0
alter @v.xo3.vbrkp[acmag] = 1
alter @v.xo3.vbrkn[acmag] = 1
alter @v.xo3.vbrkn[acphase] = 0
alter @iin3p[acmag] = 0
alter @iin3n[acmag] = 0
alter @iin3n[acphase] = 0
alter @v.xo4.vbrkp[acmag] = 1
alter @v.xo4.vbrkn[acmag] = 1
alter @v.xo4.vbrkn[acphase] = 0
alter @iin4p[acmag] = 0
alter @iin4n[acmag] = 0
alter @iin4n[acphase] = 0
ac dec 40 1k 3g
let cm_tv1 = -(v(xo1.op) + v(xo1.on))/(v(o1p) + v(o1n))
let cm_tv2 = -(v(xo2.op) + v(xo2.on))/(v(o2p) + v(o2n))
let cm_tv3 = -(v(xo3.op) + v(xo3.on))/(v(o3p) + v(o3n))
let cm_tv4 = -(v(xo4.op) + v(xo4.on))/(v(o4p) + v(o4n))
alter @v.xo1.vbrkp[acmag] = 0
alter @v.xo1.vbrkn[acmag] = 0
alter @v.xo1.vbrkn[acphase] = 0
alter @iin1p[acmag] = 1
alter @iin1n[acmag] = 1
alter @iin1n[acphase] = 0
alter @v.xo2.vbrkp[acmag] = 0
alter @v.xo2.vbrkn[acmag] = 0
alter @v.xo2.vbrkn[acphase] = 0
alter @iin2p[acmag] = 1
alter @iin2n[acmag] = 1
alter @iin2n[acphase] = 0
alter @v.xo3.vbrkp[acmag] = 0
alter @v.xo3.vbrkn[acmag] = 0
alter @v.xo3.vbrkn[acphase] = 0
alter @iin3p[acmag] = 1
alter @iin3n[acmag] = 1
alter @iin3n[acphase] = 0
alter @v.xo4.vbrkp[acmag] = 0
alter @v.xo4.vbrkn[acmag] = 0
alter @v.xo4.vbrkn[acphase] = 0
alter @iin4p[acmag] = 1
alter @iin4n[acmag] = 1
alter @iin4n[acphase] = 0
ac dec 40 1k 3g
let ib = v.xo1.vbrkp#branch + v.xo1.vbrkn#branch
let cm_ti1 = -ib/(ib + 2)
let ib = v.xo2.vbrkp#branch + v.xo2.vbrkn#branch
let cm_ti2 = -ib/(ib + 2)
let ib = v.xo3.vbrkp#branch + v.xo3.vbrkn#branch
let cm_ti3 = -ib/(ib + 2)
let ib = v.xo4.vbrkp#branch + v.xo4.vbrkn#branch
let cm_ti4 = -ib/(ib + 2)
* loop gains and phase margins
* the four AC runs are the plots ac1 (dm, v), ac2 (dm, i), ac3 (cm, v), ac4 (cm, i)

let tv = ac1.dm_tv1
let ti = ac2.dm_ti1
let tdm1 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tdm1)
let ph = 180/pi*cph(tdm1)
meas ac fc_dm1 when mag=0
meas ac ph_dm1 find ph at=fc_dm1
let pm_deg = 180 + ph_dm1
let fc_mhz = fc_dm1/1e6
echo case 1 dm
print pm_deg fc_mhz
let tv = ac1.dm_tv2
let ti = ac2.dm_ti2
let tdm2 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tdm2)
let ph = 180/pi*cph(tdm2)
meas ac fc_dm2 when mag=0
meas ac ph_dm2 find ph at=fc_dm2
let pm_deg = 180 + ph_dm2
let fc_mhz = fc_dm2/1e6
echo case 2 dm
print pm_deg fc_mhz
let tv = ac1.dm_tv3
let ti = ac2.dm_ti3
let tdm3 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tdm3)
let ph = 180/pi*cph(tdm3)
meas ac fc_dm3 when mag=0
meas ac ph_dm3 find ph at=fc_dm3
let pm_deg = 180 + ph_dm3
let fc_mhz = fc_dm3/1e6
echo case 3 dm
print pm_deg fc_mhz
let tv = ac1.dm_tv4
let ti = ac2.dm_ti4
let tdm4 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tdm4)
let ph = 180/pi*cph(tdm4)
meas ac fc_dm4 when mag=0
meas ac ph_dm4 find ph at=fc_dm4
let pm_deg = 180 + ph_dm4
let fc_mhz = fc_dm4/1e6
echo case 4 dm
print pm_deg fc_mhz
let tv = ac3.cm_tv1
let ti = ac4.cm_ti1
let tcm1 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tcm1)
let ph = 180/pi*cph(tcm1)
meas ac fc_cm1 when mag=0
meas ac ph_cm1 find ph at=fc_cm1
let cm_pm_deg = 180 + ph_cm1
let fc_mhz = fc_cm1/1e6
echo case 1 cm
print cm_pm_deg fc_mhz
let tv = ac3.cm_tv2
let ti = ac4.cm_ti2
let tcm2 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tcm2)
let ph = 180/pi*cph(tcm2)
meas ac fc_cm2 when mag=0
meas ac ph_cm2 find ph at=fc_cm2
let cm_pm_deg = 180 + ph_cm2
let fc_mhz = fc_cm2/1e6
echo case 2 cm
print cm_pm_deg fc_mhz
let tv = ac3.cm_tv3
let ti = ac4.cm_ti3
let tcm3 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tcm3)
let ph = 180/pi*cph(tcm3)
meas ac fc_cm3 when mag=0
meas ac ph_cm3 find ph at=fc_cm3
let cm_pm_deg = 180 + ph_cm3
let fc_mhz = fc_cm3/1e6
echo case 3 cm
print cm_pm_deg fc_mhz
let tv = ac3.cm_tv4
let ti = ac4.cm_ti4
let tcm4 = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tcm4)
let ph = 180/pi*cph(tcm4)
meas ac fc_cm4 when mag=0
meas ac ph_cm4 find ph at=fc_cm4
let cm_pm_deg = 180 + ph_cm4
let fc_mhz = fc_cm4/1e6
echo case 4 cm
print cm_pm_deg fc_mhz
.endc
.end
