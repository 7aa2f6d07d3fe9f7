* blellip passband response

.include fixture.spice

* Sine of 5 mV a side from t = 0; the response command sets the frequency and the run's length
.param freq=5k
vtonep hp hcm sin(0 5m {freq} 0 0 0)
vtonen hn hcm sin(0 -5m {freq} 0 0 0)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 300u
save v(outp) v(outn) v(clk) v(hp) v(hn)
tran 5n $&stop 0 20n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata response.txt vout v(clk) vin
.endc
.end
