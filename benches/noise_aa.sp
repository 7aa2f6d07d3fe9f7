* blellip anti-aliasing filter noise

.include ../circuits/aa_filter.spice

* Hall source, 500 ohm a side, common mode at VREF
vref ref 0 0.9
vinp sp ref dc 0 ac 0.5
vinn sn ref dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
xaa inp inn xp xn 0 aa_filter

* Next stage: the K1 branch's two groups through their closed input switches, K1A behind its resistor, and K3
* The switches are the core's gates, written out because the extracted core has no such subcircuits.
vsupply vdd 0 {vdd}
xk1rp xp k1rp 0 sky130_fd_pr__res_high_po w=0.35 l=10
xk1rn xn k1rn 0 sky130_fd_pr__res_high_po w=0.35 l=10
xk1anp k1rp vdd k1ap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1app k1rp 0 k1ap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1ann k1rn vdd k1an 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1apn k1rn 0 k1an vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn1p xp vdd k1bp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn2p xp vdd k1bp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn3p xp vdd k1bp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn4p xp vdd k1bp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp1p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp2p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp3p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp4p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp5p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp6p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp7p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp8p xp 0 k1bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn1n xn vdd k1bn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn2n xn vdd k1bn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn3n xn vdd k1bn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bn4n xn vdd k1bn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp1n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp2n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp3n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp4n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp5n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp6n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp7n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1bp8n xn 0 k1bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1ap k1ap ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1bp k1bp ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk1an k1an ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1bn k1bn ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk3p xp ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7
xk3n xn ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7

* Resistance probe: a second copy driven by 10 mV
vprobe probe 0 0.91
vmid mid 0 0.9
xprobe probe mid mp mn 0 aa_filter
vshort mp mid 0
vshortn mn mid 0

* Solver
* KLU gives wrong noise, so the sparse solver is named even though it is the default.
.options sparse

.control
set num_threads=1

* Measure one resistor's value
op
let r_side_ohm = 0.01 / abs(i(vprobe))
print r_side_ohm

* Integrate above half the clock and over the band, from 1.5 Hz
* Each stop lies on its run's own grid of 20 points a decade, so the run ends on it. The last argument asks for
* every device's share in the totals, which are printed whole between the marker lines.
noise v(xp, xn) vinp dec 20 666.67k 666.67meg 1
echo "noise totals above"
setplot noise2
print all
echo "noise totals end"
let above_last_hz = noise1.frequency[length(noise1.frequency) - 1]
print above_last_hz

noise v(xp, xn) vinp dec 20 1.5 15k 1
echo "noise totals band"
setplot noise4
print all
echo "noise totals end"
let band_last_hz = noise3.frequency[length(noise3.frequency) - 1]
print band_last_hz
.endc
.end
