* blellip OTA open-loop bench

.include ../circuits/ota.spice
.include ../circuits/bias.spice

* Set each resistor material's sheet apart
* The kit's resistor corner moves poly and n+ diffusion together. poly_end and diffusion_end (-1 low, 0 nominal,
* 1 high) put each material's sheet at one end of the kit's spread, and diffusion_scale moves the diffusion sheet
* beyond it. By default both follow the corner, which is read from the metal-5 sheet, the one resistor parameter
* of the corner files without a random term.
* Each override repeats the kit's random term, because ngspice sets the parameters that hold one after the plain
* ones, so a plain override would be lost.
.param poly_low = 277 poly_nominal = 325 poly_high = 370
.param head_low = 0.875 head_nominal = 1 head_high = 1.125
.param diffusion_low = 108 diffusion_nominal = 120 diffusion_high = 132
.param metal5_above = 0.028 metal5_below = 0.027
.param res_end = {sw_sky130_fd_pr__res_generic_m5_rs>metal5_above ? 1 : sw_sky130_fd_pr__res_generic_m5_rs<metal5_below ? -1 : 0}
.param poly_end = {res_end}
.param diffusion_end = {res_end}
.param diffusion_scale = 1
.param poly_sheet = {poly_end>0 ? poly_high : poly_end<0 ? poly_low : poly_nominal}
.param head_scale = {poly_end>0 ? head_high : poly_end<0 ? head_low : head_nominal}
.param diffusion_sheet = {diffusion_end>0 ? diffusion_high : diffusion_end<0 ? diffusion_low : diffusion_nominal}
.param sw_sky130_fd_pr__res_high_po_rs = {poly_sheet} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_poly_head_res = {head_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rdn = {diffusion_sheet*diffusion_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.csparam poly_sheet_ohm = {sw_sky130_fd_pr__res_high_po_rs}
.csparam diffusion_sheet_ohm = {sw_rdn}

* Supply and reference
vdd vdd 0 {vdd}
vref vref 0 0.9

* Bias from the filter's own reference
* Its current follows the corner (about 8.7 uA at slow_cold, 13 uA at fast_hot), so the figures are the filter's.
xbias ibias ib2 vdd 0 bias
xother ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clock phases, held in phi2 at t = 0
vphi1  phi1  0 pulse(0 {vdd} 375n 1n 1n 369n 750n)
vphi1b phi1b 0 pulse({vdd} 0 375n 1n 1n 369n 750n)
vphi2  phi2  0 pulse({vdd} 0 370n 1n 1n 379n 750n)
vphi2b phi2b 0 pulse(0 {vdd} 370n 1n 1n 379n 750n)

* OTA as its two halves
xamp inp inn outp outn cmc ibias vdd 0 ota_amp
xcmfb outp outn cmc ibias vref phi1 phi1b phi2 phi2b phi1 phi1b phi2 phi2b vdd 0 cmfb

* DC feedback, AC drive
* The 1e12 H chokes close the loop at DC only, and vshp/vshn later move the outputs to VREF -+ 0.28 V.
lfp outp shp 1e12
lfn outn shn 1e12
vshp inn shp 0
vshn inp shn 0
vacp acp vref dc 0 ac 0.5
vacn acn vref dc 0 ac -0.5
ccp acp inp 1
ccn acn inn 1

* OTA1 load in phi2, a side (Cu = 50 fF)
* K5 samples the output, and C_A = 117 Cu loads it in series with its summing node (37 Cu).
xcsmp outp vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xcsmn outn vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xcap outp mp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xcan outn mn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117
xcip mp vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xcin mn vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
rmp mp vref 1e9
rmn mn vref 1e9

* Wiring of the extracted core in phi2, the larger side
* The output counts K5's plate, which it joins in phi2, and the summing node counts K1's and K4's right plates.
* Every other net is at a fixed voltage in that phase.
cwop outp vref 600f
cwon outn vref 600f
cwo outp outn 25f
cwap outp mp 310f
cwan outn mn 310f
cwmp mp vref 290f
cwmn mn vref 290f
cwm mp mn 105f
cwip inp vref 30f
cwin inn vref 30f

* CMC operating point
* CMC floats at DC, so 100 Mohm ties it to the value that the held CMFB charge sets.
* A weaker tie lets the junction leakage of the CMFB switches shift the output common mode by 10 mV at fast_hot.
bcm cmdc 0 v = v(ibias) + 0.5*(v(outp)+v(outn)) - v(vref)
rcm cmdc cmc 1e8

.control
set num_threads=1

* Check the output common mode
op
let vocm_mv = 1000*(0.5*(v(outp)+v(outn)) - 0.9)
print vocm_mv

* Measure gain and unity-gain frequency
ac dec 40 0.1 1g
let gain = v(outp,outn)/v(inp,inn)
let gdb = db(gain)
meas ac low_gain find gdb at=1
meas ac fu when gdb=0
let a0_db = low_gain
let gbw_mhz = fu/1e6
print a0_db
print gbw_mhz

* Measure gain at full swing, +-0.28 V a side
* OUTP sits low and OUTN high, and symmetry covers the opposite swing. A point whose differential output misses
* 0.56 V by more than 5 mV, or whose common mode is more than 20 mV off VREF, reads 0 dB, so the row fails.
alter vshp dc = 0.28
alter vshn dc = -0.28
op
let swing_outp_v = v(outp)
let swing_outn_v = v(outn)
print swing_outp_v swing_outn_v
set swing_missed = 0
if abs(swing_outn_v - swing_outp_v - 0.56) > 5m
  set swing_missed = 1
end
if abs(swing_outn_v + swing_outp_v - 1.8) > 40m
  set swing_missed = 1
end
ac dec 10 0.1 100
let g = db(v(outp,outn)/v(inp,inn))
meas ac swing_gain find g at=1
let a0_swing_db = swing_gain
if $swing_missed
  let a0_swing_db = 0
end
print a0_swing_db

* Measure margins above saturation at the swing point
* Each margin is |vds| less the model's vdsat. OUTN sits high, so its PMOS source and cascode have the least
* headroom, and OUTP's NMOS sink and cascode.
op
let pmos_source_margin_mv = 1000*(abs(@m.xamp.xmp1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xmp1b.msky130_fd_pr__pfet_01v8[vdsat]))
let pmos_cascode_margin_mv = 1000*(abs(@m.xamp.xmp2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xmp2b.msky130_fd_pr__pfet_01v8[vdsat]))
let nmos_cascode_margin_mv = 1000*(@m.xamp.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmn2a.msky130_fd_pr__nfet_01v8[vdsat])
let nmos_sink_margin_mv = 1000*(@m.xamp.xmn1a.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmn1a.msky130_fd_pr__nfet_01v8[vdsat])
print pmos_source_margin_mv pmos_cascode_margin_mv nmos_cascode_margin_mv nmos_sink_margin_mv
print poly_sheet_ohm diffusion_sheet_ohm
alter vshp dc = 0
alter vshn dc = 0

* Measure supply current with the CMFB switching
* Average over the third and fourth clock periods, including the bias block. The 1 F drive capacitors become 1 nF,
* because with 1 F Gear runs stopped with a timestep too small within 90 ns of the start, before any phase edge,
* at corners that an option change only moved; 1 nF holds the inputs over the 3 us and gives the same current to
* seven digits where both run. Gear integration, because one mismatch seed stopped the trapezoidal run with a
* timestep too small at a phi1 edge.
alter ccp = 1n
alter ccn = 1n
option method=gear
tran 0.5n 3u
meas tran iavg avg i(vdd) from=1.5u to=3u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
