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

* Measure the mirror's margins above saturation, IB1 pin at 0.7 V
echo "bias: output steps"
op
let mirror_margin_mv = 1000*(abs(@m.xsweep.xmp5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsweep.xmp5a.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_margin_mv = 1000*(abs(@m.xsweep.xmp5ca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsweep.xmp5ca.msky130_fd_pr__pfet_01v8[vdsat]))
let i_mid = i(vpin)
print mirror_margin_mv cascode_margin_mv i_mid

* Step the IB1 pin from 0.4 V to vdd - 0.4 V
* Each step is an operating point of its own, because a dc sweep of the pin converged to a false state with the
* cascode bias line near 0 V. Shell variables carry the values across the plots that each op makes.
set mid = "$&i_mid"
let vtop = v(vdds) - 0.4
set top = "$&vtop"
set worst = 0
foreach pin 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6
  if $pin le $top
    alter vpin dc = $pin
    op
    let deviation = abs(i(vpin) - $mid) / $mid * 100
    if deviation gt $worst
      set worst = "$&deviation"
    end
  end
end
let ib1_reg_pct = $worst
print ib1_reg_pct
.endc
.end
