* blellip anti-aliasing filter bench

.include ../circuits/aa_filter.spice
.include ../circuits/core.spice

* Hall source, 500 ohm a side, common mode at VREF
vref ref 0 0.9
vinp sp ref dc 0 ac 0.5
vinn sn ref dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
xaa inp inn xp xn 0 aa_filter

* Next stage: the K1 branch's two groups through their closed input switches, K1A behind its resistor, and K3
vsupply vdd 0 {vdd}
xk1rp xp k1rp 0 sky130_fd_pr__res_high_po w=0.35 l=10
xk1rn xn k1rn 0 sky130_fd_pr__res_high_po w=0.35 l=10
xk1agatep k1rp k1ap vdd 0 vdd 0 tgate
xk1agaten k1rn k1an vdd 0 vdd 0 tgate
xk1bgatep xp k1bp vdd 0 vdd 0 widegate
xk1bgaten xn k1bn vdd 0 vdd 0 widegate
xk1ap k1ap ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1an k1an ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=14 mult=14
xk1bp k1bp ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk1bn k1bn ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
xk3p xp ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7
xk3n xn ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=7 mult=7

* Resistance probe: a second copy driven by 10 mV
vprobe probe 0 0.91
vmid mid 0 0.9
xprobe probe mid mp mn 0 aa_filter
vshort mp mid 0
vshortn mn mid 0

.control
set num_threads=1
op
let r_side_ohm = 0.01 / abs(i(vprobe))
print r_side_ohm
ac dec 50 1k 10meg
let gain = vdb(xp, xn)
meas ac dc_db find gain at=1k
let rel = gain - dc_db
meas ac f3db when rel=-3
let f3db_khz = f3db / 1000
print f3db_khz
.endc
.end
