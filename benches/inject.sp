* blellip injection levels settling into the core

.include ../circuits/nogen.spice
.include ../circuits/core.spice
.include ../circuits/inject.spice

* Supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefs 0 0.9
rref vrefs vref 1k

* Summing nodes and integrator outputs held at VREF
vsum sum 0 0.9
vvg1p sum vg1p 0
vvg1n sum vg1n 0
vvg2p sum vg2p 0
vvg2n sum vg2n 0
vo1p sum o1p 0
vo1n sum o1n 0
vo2p sum o2p 0
vo2n sum o2n 0

* Clock, low for the first half period so that phi1 comes first
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clk 200
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen

* TEST high from 100 ns; INJ up and down on the CLK falling edges that start the fourth and sixth phi1
vtest tests 0 pwl(0 0 100n 0 101n {vdd})
rtest tests test 200
vinj injs 0 pulse(0 {vdd} 2250n 1n 1n 1499n 3000n)
rinj injs inj 200

xinject test inj levp levn lev2p lev2n vref vdd 0 inject
xcore xp xn vg1p vg1n o1p o1n vg2p vg2n o2p o2n outp outn levp levn lev2p lev2n vref
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 core

* Input through the anti-aliasing resistance, at VREF
rxp vref xp 800
rxn vref xn 800

* Comparator load, 200 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Estimated wire loads of the phase and level lines, as at the top level
cw1 phi1 0 20f
cw2 phi1b 0 20f
cw3 phi1e 0 10f
cw4 phi1eb 0 10f
cw5 phi2 0 20f
cw6 phi2b 0 20f
cw7 phi2e 0 10f
cw8 phi2eb 0 10f
cw23 levp 0 15f
cw24 levn 0 15f
cw25 lev2p 0 15f
cw26 lev2n 0 15f

.control
set num_threads=1
save v(lev2p) v(lev2n) v(vref) v(levp) v(levn) vrefsource#branch
tran 0.1n 5250n 0 1n
linearize v(lev2p) v(lev2n) v(vref) v(levp) v(levn) vrefsource#branch
let failed = length(v(lev2p)) ne 52501
let index = vector(length(v(lev2p)))

* Settling band of each level against VREF, 0.1% of the tap's 0.21 V step
* VREF itself moves by up to 2 mV at every phase edge, through its 1 kohm, and every level follows it.
let band = 0.21m
let rel2n = v(lev2n) - v(vref)
let rel2p = v(lev2p) - v(vref)

* Last point outside the band in the phi1 that follows each toggle, against the value at its end
* The toggles fall at 22500 and 37500 on the 0.1 ns grid, and those phi1 phases end near 26240 and 41240.
let first = (index ge 22500) * (index le 26200)
let second = (index ge 37500) * (index le 41200)
let out2n_first = first * (abs(rel2n - rel2n[26200]) gt band)
let out2p_first = first * (abs(rel2p - rel2p[26200]) gt band)
let out2n_second = second * (abs(rel2n - rel2n[41200]) gt band)
let out2p_second = second * (abs(rel2p - rel2p[41200]) gt band)
let settle_2n_first = 0.1 * (vecmax(out2n_first * index) - 22500)
let settle_2p_first = 0.1 * (vecmax(out2p_first * index) - 22500)
let settle_2n_second = 0.1 * (vecmax(out2n_second * index) - 37500)
let settle_2p_second = 0.1 * (vecmax(out2p_second * index) - 37500)

* Every level must have moved by the tap's step
let step_2n = rel2n[22400] - rel2n[37400]
let step_2p = rel2p[37400] - rel2p[52400]
let failed = failed + (abs(step_2n) lt 0.1) + (abs(step_2p) lt 0.1)
let failed = failed + (settle_2n_first lt 0) + (settle_2p_first lt 0) + (settle_2n_second lt 0) + (settle_2p_second lt 0)

* Tap against 7/30 of VREF, and the reference's drop while the divider draws
let tap_error_pct = 100 * ((v(vref)[37400] - v(lev2n)[37400]) / v(vref)[37400] * 30 / 7 - 1)
let vref_drop_mv = 1e3 * (v(vref)[500] - v(vref)[37400])

if failed gt 0
  echo "error: $&failed checks of the level run failed"
else
  let settle_ns = settle_2n_first
  if settle_2p_first gt settle_ns
    let settle_ns = settle_2p_first
  end
  if settle_2n_second gt settle_ns
    let settle_ns = settle_2n_second
  end
  if settle_2p_second gt settle_ns
    let settle_ns = settle_2p_second
  end
  print settle_2n_first settle_2p_first settle_2n_second settle_2p_second
  print settle_ns tap_error_pct vref_drop_mv step_2n step_2p
end
.endc
.end
