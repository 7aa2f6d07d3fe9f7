* blellip overload and recovery

.include fixture.spice

* Input from 0 to the overload level at 2 us and back to 0 at 47 us
.param level=300m
vinputp hp hcm pwl(0 0 2u 0 2.01u {level/2} 47u {level/2} 47.01u 0)
vinputn hn hcm pwl(0 0 2u 0 2.01u {-level/2} 47u {-level/2} 47.01u 0)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(hp) v(hn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 5n 137u 0 20n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
let int1 = v(xdut.o1p) - v(xdut.o1n)
let int2 = v(xdut.o2p) - v(xdut.o2n)
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let vcm = (v(outp) + v(outn)) / 2
wrdata overload.txt vout v(clk) vin int1 int2 cm1 cm2 vcm
.endc
.end
