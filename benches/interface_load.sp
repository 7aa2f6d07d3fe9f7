* blellip step response with a heavier comparator load

.include fixture.spice

* 40 mV differential step at 40 us
vstepp hp hcm pwl(0 0 40u 0 40.01u 20m)
vstepn hn hcm pwl(0 0 40u 0 40.01u -20m)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

* Load beside the fixture's 200 fF, a square MIM of side w a side
* w = 19.85 um adds 0.8 pF at nominal capacitance, for 1 pF in all.
.param side=19.85
xextrap outp 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xextran outn 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(hp) v(hn) v(vref) v(xdut.vg1p) v(xdut.vg1n) v(xdut.o2p) v(xdut.o2n)
tran 5n 140u 0 20n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vin = v(hp) - v(hn)
let vint = v(xdut.o2p) - v(xdut.o2n)
let vgcm = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
wrdata step.txt vout v(clk) vcm vin vint vgcm v(vref)
.endc
.end
