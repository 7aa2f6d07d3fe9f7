* blellip ripple attenuation at fclk/8

.include fixture.spice

* 40 mV differential DC with 20 mV of clock-locked ripple at fclk/8
vripplep hp hcm dc 0 sin(20m 10m 166.6666667k 0 0 30)
vripplen hn hcm dc 0 sin(-20m -10m 166.6666667k 0 0 30)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(inp) v(inn) v(hp) v(hn)
tran 5n 172.5u 0 10n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata ripple.txt vout v(clk) vin
.endc
.end
