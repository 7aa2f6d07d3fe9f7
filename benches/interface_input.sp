* blellip input and VREF currents

.include fixture.spice

* DC of 40 mV a side and a 5 mV tone at fclk/32, from t = 0
* The tone's period is 32 clock periods, so the clock-rate charge of the switched branches falls outside its bin.
.param level=40m tone=5m
vinputp hp hcm sin({level} {tone} 41.66666667k 0 0 0)
vinputn hn hcm sin({-level} {-tone} 41.66666667k 0 0 0)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vinputp) i(vinputn) i(vrefsource) v(inp) v(inn) v(vref) v(clk)
tran 2n 35u 0 5n

* Write the currents that the filter draws from each source
let iinp = -i(vinputp)
let iinn = -i(vinputn)
let iref = -i(vrefsource)
wrdata input.txt iinp iinn iref v(inp) v(inn) v(vref) v(clk)
.endc
.end
