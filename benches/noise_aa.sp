* blellip anti-aliasing filter noise

.include ../circuits/aa_filter.spice

* Hall source, 500 ohm a side, common mode at VREF
vref ref 0 0.9
vinp sp ref dc 0 ac 0.5
vinn sn ref dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
xaa inp inn xp xn 0 aa_filter

* Next stage: the K1 branch through its resistor and closed input switch, and K3
* The switch is the core's wide gate, written out because the extracted core has no such subcircuit.
vsupply vdd 0 {vdd}
xk1rp xp k1rp 0 sky130_fd_pr__res_high_po w=0.69 l=3.8
xk1rn xn k1rn 0 sky130_fd_pr__res_high_po w=0.69 l=3.8
xk1n1p k1rp vdd k1p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n2p k1rp vdd k1p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n3p k1rp vdd k1p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n4p k1rp vdd k1p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n1n k1rn vdd k1n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n2n k1rn vdd k1n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n3n k1rn vdd k1n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1n4n k1rn vdd k1n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p1p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p2p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p3p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p4p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p5p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p6p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p7p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p8p k1rp 0 k1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p1n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p2n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p3n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p4n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p5n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p6n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p7n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p8n k1rn 0 k1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk1p k1p ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=30 mult=30
xk1n k1n ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=30 mult=30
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
