* blellip MIM mismatch scale

* One unit and a group of 117 units as the core writes C_A, each on 1 V of AC
vunit unit 0 dc 0 ac 1
vgroup group 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xgroup group 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117 mult=117

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vunit)) / (2 * pi * 1meg) * 1e15
let group_ff = -imag(i(vgroup)) / (2 * pi * 1meg) * 1e15
print unit_ff group_ff
.endc
.end
