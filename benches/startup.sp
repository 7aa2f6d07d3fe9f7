* blellip start-up

.include ../circuits/blellip.spice

* Bias alone: supply ramp, and steady supply from the zero-current state
vfast vdda 0 pwl(0 0 5u 0 15u {vdd})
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

* Clock, running from t = 0 in both whole-filter cases
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)

* Whole filter with VREF first
* VREF and the input common mode stand at 0.9 V for 5 us before the 10 us supply ramp starts.
vfirst vddf 0 pwl(0 0 5u 0 15u {vdd})
vreffirst vrefsf 0 0.9
rreffirst vrefsf vreff 1k
rclockfirst clocks clkf 200
vcmfirst cmf 0 0.9
rsourcepf cmf inpf 500
rsourcenf cmf innf 500
xfirst inpf innf outpf outnf vreff clkf 0 0 vddf 0 blellip
xloadpf outpf 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadnf outnf 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Whole filter with VREF ramping with the supply
vtogether vddt 0 pwl(0 0 5u 0 15u {vdd})
vreftogether vrefst 0 pwl(0 0 5u 0 15u 0.9)
rreftogether vrefst vreft 1k
rclocktogether clocks clkt 200
vcmtogether cmt 0 pwl(0 0 5u 0 15u 0.9)
rsourcept cmt inpt 500
rsourcent cmt innt 500
xtogether inpt innt outpt outnt vreft clkt 0 0 vddt 0 blellip
xloadpt outpt 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadnt outnt 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
* Use Gear integration: trapezoidal steps ring point to point on a steady
* copy while another copy's supply ramps.
option method=gear
save i(vpa) i(vpc) i(vreffirst) v(clkf) v(clkt)
save v(xfirst.ib1) v(xfirst.ib2) v(outpf) v(outnf) v(xfirst.o1p) v(xfirst.o1n)
save v(xtogether.ib1) v(xtogether.ib2) v(outpt) v(outnt) v(xtogether.o1p) v(xtogether.o1n)
tran 20n 65u 0 20n

* Measure each bias copy from the end of its ramp until it stays settled
* A bias whose IB1 ends below 2 uA has not started, so its figure is set to
* the whole window and the row fails.
echo "startup: bias alone, 10 us ramp"
let ib = i(vpa)
let ifinal = ib[length(ib) - 1]
let outside = abs(ib - ifinal) gt 0.02 * ifinal
let time_us = (vecmax(outside * time) - 15u) / 1u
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

* Write each whole-filter case for its settling time and offsets
set wr_singlescale
set wr_vecnames
let clk = v(clkf)
let ib1 = v(xfirst.ib1)
let ib2 = v(xfirst.ib2)
let vout = v(outpf) - v(outnf)
let outcm = (v(outpf) + v(outnf)) / 2
let firstcm = (v(xfirst.o1p) + v(xfirst.o1n)) / 2
let iref = -i(vreffirst)
wrdata startup_vref_first.txt clk ib1 ib2 outcm firstcm vout iref
let clk = v(clkt)
let ib1 = v(xtogether.ib1)
let ib2 = v(xtogether.ib2)
let vout = v(outpt) - v(outnt)
let outcm = (v(outpt) + v(outnt)) / 2
let firstcm = (v(xtogether.o1p) + v(xtogether.o1n)) / 2
wrdata startup_together.txt clk ib1 ib2 outcm firstcm vout
.endc
.end
