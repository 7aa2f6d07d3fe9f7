* blellip ripple attenuation at fclk/8

.include fixture.spice

* Ripple case, one a run
* 0: a sine on +40 mV. 1: the Hall plate's square with its edges on the strobe, on -40 mV, the default. 2: the
* square with its edges in mid-phi2, on +40 mV.
* 3: the square on +40 mV with its edges at worst_edge after phi1 starts, the phase of the clock period
* that the model's sweep of 16 phases finds worst at slow_cold.
.param ripple_case=1
.param worst_edge=328.125n
.param level={ripple_case == 1 ? -20m : 20m}
.param sine={ripple_case == 0 ? 10m : 0}
.param square={ripple_case == 0 ? 0 : 10m}
.param edge={ripple_case == 2 ? 562n : (ripple_case == 3 ? worst_edge : 374.5n)}

* Source per side: DC, a sine at fclk/8, and the Hall plate's +-20 mV differential square pattern
vdcp dcp hcm {level}
vsinep sinep dcp dc 0 sin(0 {sine} 166.6666667k 0 0 30)
vsquarep hp sinep pulse({-square} {square} {edge} 2n 2n 2.998u 6u)
vdcn dcn hcm {-level}
vsinen sinen dcn dc 0 sin(0 {-sine} 166.6666667k 0 0 30)
vsquaren hn sinen pulse({square} {-square} {edge} 2n 2n 2.998u 6u)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(hp) v(hn)
tran 5n 172.5u 0 10n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata ripple.txt vout v(clk) vin
.endc
.end
