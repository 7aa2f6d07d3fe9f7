* blellip ripple attenuation at fclk/8

.include fixture.spice

* Ripple cases, one transient each
* The sine rides on +40 mV, the square with edges on the strobe on -40 mV, and the square with edges
* in mid-phi2 on +40 mV, so that two cases of opposite DC give the DC gain free of the filter's offset.
.param level=20m sine=10m square=0 edge=374.5n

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

echo "ripple: sine on +40 mV"
tran 5n 172.5u 0 10n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata ripple_sine.txt vout v(clk) vin

echo "ripple: square with its edges on the strobe, on -40 mV"
alterparam level=-20m
alterparam sine=0
alterparam square=10m
alterparam edge=374.5n
reset
tran 5n 172.5u 0 10n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata ripple_strobe_edge.txt vout v(clk) vin

echo "ripple: square with its edges in mid-phi2, on +40 mV"
alterparam level=20m
alterparam edge=562n
reset
tran 5n 172.5u 0 10n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata ripple_phi2_edge.txt vout v(clk) vin
.endc
.end
