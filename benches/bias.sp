* blellip bias reference bench

.include ../circuits/bias.spice

* Supply ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
xbias ib1 ib2 vdd 0 bias

* OTA bias diodes, each behind a current probe
vprobe1 ib1 d1 0
vprobe2 ib2 d2 0
xload1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second copy for the output sweep, on a steady supply
vdds vdds 0 {vdd}
vpin pin 0 0.7
xsweep pin ib2s vdds 0 bias
xload3 ib2s ib2s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vdd) i(vprobe1) i(vprobe2) v(vdd) v(ib1) v(ib2) v(vdds) i(vpin)

* Take the currents from the end of a transient
echo "bias: transient, 10 us ramp and 10 us settling"
tran 10n 20u 0 20n
meas tran ib1_a avg i(vprobe1) from=18u to=20u
meas tran ib2_a avg i(vprobe2) from=18u to=20u
meas tran idd_a avg i(vdd) from=18u to=20u
let ib1_ua = ib1_a * 1e6
let ib2_ua = ib2_a * 1e6
let idd_core_ua = (-idd_a - ib1_a - ib2_a) * 1e6
print ib1_ua ib2_ua idd_core_ua

* Sweep the IB1 pin from 0.4 V to vdd - 0.4 V
echo "bias: output sweep"
op
let vtop = v(vdds) - 0.4
dc vpin 0.4 $&vtop 0.01
let iout = i(vpin)
meas dc i_mid find iout at=0.7
let deviation = abs(iout - i_mid) / i_mid * 100
let ib1_reg_pct = vecmax(deviation)
print ib1_reg_pct
.endc
.end
