* blellip bias start-up bench

.include ../circuits/bias.spice

* Three copies, one for each run: fast ramp, slow ramp, steady supply
vfast vdda 0 pwl(0 0 10u {vdd})
vslow vddb 0 pwl(0 0 10m {vdd})
vsteady vddc 0 {vdd}
xa oa1 oa2 vdda 0 bias
xb ob1 ob2 vddb 0 bias
xc oc1 oc2 vddc 0 bias

* OTA bias diodes, IB1 behind a current probe
vpa oa1 la 0
vpb ob1 lb 0
vpc oc1 lc 0
xla1 la la 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla2 oa2 oa2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb1 lb lb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 ob2 ob2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 lc lc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc2 oc2 oc2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the third copy's loop in its zero-current state
* The operating point keeps these nodes and the transient releases them at
* t = 0. With uic instead, the kit's MOSFET charges start from zero terminal
* voltages, so the supply steps under the loop and kicks nb 0.8 V above VDD.
.ic v(xc.na)=0 v(xc.nb)={vdd}

.control
set num_threads=1
* Use Gear integration: trapezoidal steps ring point to point on a steady
* copy while another copy's supply ramps.
option method=gear
save i(vpa) i(vpb) i(vpc) v(vdda) v(vddb) v(xc.na) v(xc.nb) v(xc.st)

* Measure from the end of the ramp until IB1 stays within 2 % of its last
* value. A copy that ends below 2 uA has not started: its figure is set to the
* whole window after the ramp, so that the row fails.
echo "startup: run a, 10 us ramp"
tran 20n 110u 0 50n
let ib = i(vpa)
let tend = 10u
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = (vecmax(outside * time) - tend) / 1u
if time_us < 0
  let time_us = 0
end
if ifinal < 2u
  let time_us = 100
end
echo "startup: IB1 ends at $&ifinal A"
print time_us

echo "startup: run b, 10 ms ramp"
tran 1u 10.1m 0 2u
let ib = i(vpb)
let tend = 10m
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = (vecmax(outside * time) - tend) / 1u
if time_us < 0
  let time_us = 0
end
if ifinal < 2u
  let time_us = 100
end
echo "startup: IB1 ends at $&ifinal A"
print time_us

echo "startup: run c, steady supply from the zero-current state"
tran 20n 100u 0 50n
let ib = i(vpc)
let tend = 0
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = (vecmax(outside * time) - tend) / 1u
if time_us < 0
  let time_us = 0
end
if ifinal < 2u
  let time_us = 100
end
echo "startup: IB1 ends at $&ifinal A"
print time_us
.endc
.end
