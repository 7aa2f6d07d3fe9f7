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

* Next stage: the K1 branch through its resistor and closed input switch, and K3
vsupply vdd 0 {vdd}
xk1rp xp k1rp 0 sky130_fd_pr__res_high_po w=0.69 l=3.8
xk1rn xn k1rn 0 sky130_fd_pr__res_high_po w=0.69 l=3.8
xk1gatep k1rp k1p vdd 0 vdd 0 widegate
xk1gaten k1rn k1n vdd 0 vdd 0 widegate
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
