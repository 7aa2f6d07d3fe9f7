* blellip transmission-gate on-resistance

.include ../circuits/core.spice

* One gate, on, with 1 mV across it
vsupply vdd 0 {vdd}
vsignal a 0 0.9
vprobe b a 1m
xgate a b vdd 0 vdd 0 tgate

.control
set num_threads=1
dc vsignal 0.5 1.3 0.01
let ron_kohm = 1m / abs(i(vprobe)) / 1k
meas dc ron_max max ron_kohm
let ron_kohm = ron_max
print ron_kohm
.endc
.end
