* blellip step response

.include fixture.spice

* 40 mV differential step at 100 us
vstepp hp hcm pwl(0 0 100u 0 100.01u 20m)
vstepn hn hcm pwl(0 0 100u 0 100.01u -20m)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(hp) v(hn)
tran 5n 200u 0 20n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vin = v(hp) - v(hn)
wrdata step.txt vout v(clk) vcm vin
.endc
.end
