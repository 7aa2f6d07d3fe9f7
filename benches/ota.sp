* blellip OTA: open-loop gain, unity-gain frequency and supply current

.include ../circuits/ota.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 0.9
* IBIAS: in the filter the bias block sources 10 uA into the pin from a PMOS
* mirror; here a 10 uA bench current source from VDD stands in for it
ibias vdd ibias 10u

* Clock phases, non-overlapping bench pulses at 1.333 MHz (750 ns), 1 ns edges,
* 4 ns gaps: PHI2 high from 0 to 370 ns, PHI1 high from 376 ns to 745 ns.
* The operating point and .ac take the values at t = 0, i.e. held in phi2.
vphi1  phi1  0 pulse(0 {vdd} 375n 1n 1n 369n 750n)
vphi1b phi1b 0 pulse({vdd} 0 375n 1n 1n 369n 750n)
vphi2  phi2  0 pulse({vdd} 0 370n 1n 1n 379n 750n)
vphi2b phi2b 0 pulse(0 {vdd} 370n 1n 1n 379n 750n)

xota inp inn outp outn ibias vref phi1 phi1b phi2 phi2b vdd 0 ota

* Differential loop broken for AC: 1e12 H from each output to the opposite
* input closes the loop at DC only (inputs and outputs at VREF), 1 F couples
* the differential AC source to the inputs. vshp/vshn (0 V, then +-0.35 V)
* move the outputs to VREF +- 0.35 V with the inputs still at VREF.
lfp outp shp 1e12
lfn outn shn 1e12
vshp inn shp 0
vshn inp shn 0
vacp acp vref dc 0 ac 0.5
vacn acn vref dc 0 ac -0.5
ccp acp inp 1
ccn acn inn 1

* OTA1 phase-2 load, a side (Cu = 50 fF, 5 um x 5 um cap_mim_m3_1):
* 16 Cu sampling capacitor to VREF, 30 fF of wire, and the feedback
* capacitor C_A = 118 Cu in series with what its input node carries
* (37 Cu of switched input capacitors and 30 fF of wire): in the closed loop
* the output sees C_A (1 - beta) = C_A C_in / (C_A + C_in) through it
xcsmp outp vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xcsmn outn vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
cwop outp vref 30f
cwon outn vref 30f
xcap outp mp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
xcan outn mn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=118 mult=118
xcip mp vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
xcin mn vref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=37 mult=37
cwmp mp vref 30f
cwmn mn vref 30f
rmp mp vref 1e9
rmn mn vref 1e9
cwip inp vref 30f
cwin inn vref 30f

* The CMFB keeps the charge that sets cmc - V(IBIAS) = Vocm - VREF; with the
* switches held, 1 Gohm from that value fixes the DC point of the floating
* cmc node (corner far below 1 kHz, no effect at the frequencies measured)
bcm cmdc 0 v = v(ibias) + 0.5*(v(outp)+v(outn)) - v(vref)
rcm cmdc xota.cmc 1e9

.control
set num_threads=1
op
let vocm_mv = 1000*(0.5*(v(outp)+v(outn)) - 0.9)
print vocm_mv
ac dec 40 0.1 1g
let gain = v(outp,outn)/v(inp,inn)
let gdb = db(gain)
meas ac a0_db find gdb at=1
meas ac fu when gdb=0
let gbw_mhz = fu/1e6
print a0_db
print gbw_mhz
* gain with the outputs at VREF -+ 0.35 V (OUTP 0.55 V, OUTN 1.25 V); the
* circuit is symmetric, so this also covers OUTP high and OUTN low
alter vshp dc = 0.35
alter vshn dc = -0.35
op
let swing_outp_v = v(outp)
let swing_outn_v = v(outn)
print swing_outp_v swing_outn_v
ac dec 10 0.1 100
let g = db(v(outp,outn)/v(inp,inn))
meas ac a0_swing_db find g at=1
alter vshp dc = 0
alter vshn dc = 0
* supply current with the CMFB switching: average over the third and
* fourth clock periods (the 10 uA of IBIAS is drawn from VDD by the bench
* source and counts)
tran 0.5n 3u
meas tran iavg avg i(vdd) from=1.5u to=3u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
