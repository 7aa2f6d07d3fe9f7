* blellip comparator kick-back on the held output

.include fixture.spice

* DC input of +80 mV
vinputp hp hcm 40m
vinputn hn hcm -40m
vtestlow testdrive 0 0
vinjlow injdrive 0 0

* Kick-back source, four pulse trains in series
* From 30 us, 8 periods of pulses that rise 20 ns and fall 200 ns after CLK rises, while the hold tracks. From
* 36 us, 8 periods of pulses high from 20 ns after CLK falls to 20 ns after CLK rises, so the held output
* carries the charge through phi1. Each train is ended by its own copy of opposite sign.
.param kick=1
vtrackon kick1 0 pulse(0 {kick} 30.394u 1n 1n 179n 750n)
vtrackoff kick2 kick1 pulse(0 {-kick} 36.394u 1n 1n 179n 750n)
vholdon kick3 kick2 pulse(0 {kick} 36.019u 1n 1n 374n 750n)
vholdoff kick4 kick3 pulse(0 {-kick} 42.019u 1n 1n 374n 750n)

* Comparator input device, a 4 um x 4 um MIM of about 34 fF onto OUTP
rkick kick4 kickplate 200
xkick kickplate outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(kick4) i(vtrackon)
tran 2n 42.6u 0 20n
let vout = v(outp) - v(outn)
let ikick = -i(vtrackon)
wrdata kick.txt vout v(clk) ikick v(kick4)
.endc
.end
