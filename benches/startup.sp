* blellip start-up

.include ../circuits/blellip.spice

* Bias alone: fast ramp, and steady supply from the zero-current state
vfast vdda 0 pwl(0 0 10u {vdd})
vsteady vddc 0 {vdd}
xa oa1 oa2 vdda 0 bias
xc oc1 oc2 vddc 0 bias

* OTA bias diodes, IB1 behind a current probe
vpa oa1 la 0
vpc oc1 lc 0
xla1 la la 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla2 oa2 oa2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 lc lc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc2 oc2 oc2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the steady copy's loop in its zero-current state
* The operating point keeps these nodes and the transient releases them at
* t = 0. With uic instead, the kit's MOSFET charges start from zero terminal
* voltages, so the supply steps under the loop and kicks nb 0.8 V above VDD.
.ic v(xc.na)=0 v(xc.nb)={vdd}

* Whole filter: 10 us supply ramp with the clock running, inputs at rest
vwhole vddw 0 pwl(0 0 10u {vdd})
vrefsource vrefs 0 0.9
rref vrefs vrefw 1k
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clkw 200
vhallcm hcm 0 0.9
rsourcep hcm inpw 500
rsourcen hcm innw 500
xdut inpw innw outpw outnw vrefw clkw 0 0 vddw 0 blellip
xloadp outpw 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outnw 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
* Use Gear integration: trapezoidal steps ring point to point on a steady
* copy while another copy's supply ramps.
option method=gear
save i(vpa) i(vpc) v(clkw) v(xdut.ib1) v(xdut.ib2) v(outpw) v(outnw) v(xdut.o1p) v(xdut.o1n)
tran 20n 60u 0 20n

* Measure each copy from the end of its ramp until it stays settled
* A bias whose IB1 ends below 2 uA has not started, so its figure is set to
* the whole window and the row fails.
echo "startup: bias alone, 10 us ramp"
let ib = i(vpa)
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = (vecmax(outside * time) - 10u) / 1u
if time_us < 0
  let time_us = 0
end
if ifinal < 2u
  let time_us = 100
end
echo "startup: IB1 ends at $&ifinal A"
print time_us

echo "startup: bias alone, steady supply from the zero-current state"
let ib = i(vpc)
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = vecmax(outside * time) / 1u
if ifinal < 2u
  let time_us = 100
end
echo "startup: IB1 ends at $&ifinal A"
print time_us

* Write the whole filter's record for its settling time
set wr_singlescale
set wr_vecnames
let vout = v(outpw) - v(outnw)
let outcm = (v(outpw) + v(outnw)) / 2
let firstcm = (v(xdut.o1p) + v(xdut.o1n)) / 2
wrdata startup.txt v(clkw) v(xdut.ib1) v(xdut.ib2) outcm firstcm vout
.endc
.end
