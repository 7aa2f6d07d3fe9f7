* blellip step response off the VREF common mode

.include fixture.spice

* 40 mV differential step at 40 us on a common-mode offset from VREF
.param offset=0
vstepp hp hcm pwl(0 {offset} 40u {offset} 40.01u {offset+20m})
vstepn hn hcm pwl(0 {offset} 40u {offset} 40.01u {offset-20m})
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Set the VREF source resistance
let vref_ohm = 1k
alter rref = $&vref_ohm

save v(outp) v(outn) v(clk) v(hp) v(hn) v(vref) v(xdut.vg1p) v(xdut.vg1n) v(xdut.o2p) v(xdut.o2n)
tran 5n 140u 0 20n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vin = v(hp) - v(hn)
let vgcm = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
let vint = v(xdut.o2p) - v(xdut.o2n)
wrdata step.txt vout v(clk) vcm vin vint vgcm v(vref)
.endc
.end
