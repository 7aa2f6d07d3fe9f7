* blellip output track-and-hold charge

.include ../circuits/nogen.spice
.include ../circuits/core.spice

* Supply and clock, phi1 first
vsupply vdd 0 {vdd}
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clk 200
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen

* OTA2 output at VREF +- 0.2 V
* 2 kohm and 1 pF stand for OTA2's closed-loop output in phi2 and the capacitors on its output.
vtop top 0 1.1
vbottom bottom 0 0.7
rtop top o2p 2k
rbottom bottom o2n 2k
co2p o2p 0 1p
co2n o2n 0 1p

* Hold gates and capacitors as in the core, with the comparator load
xshp o2p outp phi2 phi2b vdd 0 holdgate
xshn o2n outn phi2 phi2b vdd 0 holdgate
xchp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xchn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Estimated loads of the phase lines
cphi1 phi1 0 300f
cphi1b phi1b 0 300f
cphi1e phi1e 0 200f
cphi1eb phi1eb 0 200f
cphi2 phi2 0 300f
cphi2b phi2b 0 300f
cphi2e phi2e 0 200f
cphi2eb phi2eb 0 200f

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(phi2)
tran 0.2n 3.5u 0 0.2n

* Tracked value at the end of the fourth phi2, held value at the end of the next phi1
meas tran tracked_p find v(outp) at=2.98u
meas tran tracked_n find v(outn) at=2.98u
meas tran held_p find v(outp) at=3.37u
meas tran held_n find v(outn) at=3.37u
let gain_error_pct = 100 * ((held_p - held_n) / (tracked_p - tracked_n) - 1)
let offset_mv = 500 * (held_p + held_n - tracked_p - tracked_n)
print gain_error_pct
print offset_mv
.endc
.end
