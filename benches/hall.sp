* blellip with a four-phase spinning Hall plate

.include fixture.spice

* Hall voltage: -80 mV, reversed to +80 mV at 100 us over 2 us
vfield field 0 pwl(0 -80m 100u -80m 102u 80m)

* Spinning: the plate's Hall polarity alternates with each phase of two clock periods
vspin spin 0 pulse(1 -1 373.5n 2n 2n 1.498u 3u)

* Plate offset, 20 mV, in the pattern + - - + over the four phases
voffset offset 0 pulse(20m -20m 1.8735u 2n 2n 2.998u 6u)

* Plate output and its demodulator
* Demodulation restores the Hall voltage and leaves the offset as 20 mV at fclk/8.
bplate plate 0 v = v(spin) * v(field) + v(offset)
bdemodp hp hcm v = 0.5 * v(spin) * v(plate)
bdemodn hn hcm v = -0.5 * v(spin) * v(plate)
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(field) v(hp) v(hn)
tran 5n 200u 0 20n
let vout = v(outp) - v(outn)
let vhall = v(field)
let vin = v(hp) - v(hn)
wrdata hall.txt vout v(clk) vhall vin
.endc
.end
