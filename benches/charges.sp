* blellip core branch charges

.include ../circuits/nogen.spice
.include ../circuits/core.spice

* Step sizes a side, step times and the pair now stepped
.param dx=0.05 dout=0.1 dlev=0.1 jump=2100n back=3940n
.param stepx=1 stepo1=0 stepo2=0 steplev=0

* Supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefs 0 0.9
rref vrefs vref 1k

* Summing nodes held at VREF
* Each 0 V source stands for an OTA's virtual ground, and its current is the charge into the node.
vsum sum 0 0.9
vvg1p sum vg1p 0
vvg1n sum vg1n 0
vvg2p sum vg2p 0
vvg2n sum vg2n 0

* Charge meters, 1 V for 1 pC
* Integrate each current on a capacitor, because meas integ misses the first-order steps after each edge and
* was 0.15 to 0.9% off. A switch holds every meter at zero through the operating point, where junction
* leakage would otherwise charge it.
fmeter1p 0 q1p vvg1p 1
fmeter1n 0 q1n vvg1n 1
fmeter2p 0 q2p vvg2p 1
fmeter2n 0 q2n vvg2n 1
cmeter1p q1p 0 1p
cmeter1n q1n 0 1p
cmeter2p q2p 0 1p
cmeter2n q2n 0 1p
smeter1p q1p 0 clear 0 meterclear
smeter1n q1n 0 clear 0 meterclear
smeter2p q2p 0 clear 0 meterclear
smeter2n q2n 0 clear 0 meterclear
vclear clear 0 pwl(0 1 500n 1 501n 0)
.model meterclear sw vt=0.5 vh=0 ron=1k roff=1e18

* Clock, low for the first half period so that phi1 comes first
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clk 200
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen

* Inputs, integrator outputs and injection levels
* The stepped pair moves in mid-phi2 of the third period, P side up and N side down. The input steps back in
* mid-phi1 of the sixth period, which gives K3 with its gate closed.
vxp xp 0 pwl(0 {0.9-dx*stepx} {jump} {0.9-dx*stepx} {jump+10n} {0.9+dx*stepx} {back} {0.9+dx*stepx} {back+10n} {0.9-dx*stepx})
vxn xn 0 pwl(0 {0.9+dx*stepx} {jump} {0.9+dx*stepx} {jump+10n} {0.9-dx*stepx} {back} {0.9-dx*stepx} {back+10n} {0.9+dx*stepx})
vo1p o1p 0 pwl(0 {0.9-dout*stepo1} {jump} {0.9-dout*stepo1} {jump+10n} {0.9+dout*stepo1})
vo1n o1n 0 pwl(0 {0.9+dout*stepo1} {jump} {0.9+dout*stepo1} {jump+10n} {0.9-dout*stepo1})
vo2p o2p 0 pwl(0 {0.9-dout*stepo2} {jump} {0.9-dout*stepo2} {jump+10n} {0.9+dout*stepo2})
vo2n o2n 0 pwl(0 {0.9+dout*stepo2} {jump} {0.9+dout*stepo2} {jump+10n} {0.9-dout*stepo2})
vlevp levp 0 pwl(0 {0.9-dlev*steplev} {jump} {0.9-dlev*steplev} {jump+10n} {0.9+dlev*steplev})
vlevn levn 0 pwl(0 {0.9+dlev*steplev} {jump} {0.9+dlev*steplev} {jump+10n} {0.9-dlev*steplev})

xcore xp xn vg1p vg1n o1p o1n vg2p vg2n o2p o2n outp outn levp levn vref
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 core

* Comparator load, 200 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Estimated wire loads of the phase lines, as at the top level
cw1 phi1 0 20f
cw2 phi1b 0 20f
cw3 phi1e 0 10f
cw4 phi1eb 0 10f
cw5 phi2 0 20f
cw6 phi2b 0 20f
cw7 phi2e 0 10f
cw8 phi2eb 0 10f

* Tighten the tolerance
* At the default reltol of 1e-3 the switch charge varied from period to period, and one side's K1, K3 and
* injection charges were up to 1% off at slow_cold. At 1e-4 with steps of at most 2 ns every branch lies within
* 0.01% of a run at 1e-5 with 0.5 ns steps, and the INT2 injection within 0.2%.
.option reltol=1e-4

.control
set num_threads=1

* Figures, kept in the constant plot across runs
let k1p_ff = 0
let k1n_ff = 0
let k3p_ff = 0
let k3n_ff = 0
let k3p_period_ff = 0
let k3n_period_ff = 0
let k3p_phi2_ff = 0
let k3n_phi2_ff = 0
let k4p_ff = 0
let k4n_ff = 0
let k5p_ff = 0
let k5n_ff = 0
let k6p_ff = 0
let k6n_ff = 0
let inj1p_ff = 0
let inj1n_ff = 0
let inj2p_ff = 0
let inj2n_ff = 0
let ca_p_ff = 0
let ca_n_ff = 0
let cb_p_ff = 0
let cb_n_ff = 0
let failed = 0

* Windows of one period, as indices of the 0.5 ns grid
* INT1 takes its charge in phi2, so its windows start in mid-phi1 (937.5 ns); INT2 takes its charge at the start
* of phi1, so its windows start in mid-phi2 (1312.5 ns). The first step falls in the second window of each.
let int1_start = 1875
let int2_start = 2625
let period = 1500

* phi2 window from just before the first step to just before CLK falls, so before PHI2 opens the hold
let phi2_start = 4180
let phi2_end = 4496

* Step X, O2, O1 and LEV in turn
foreach pair 1 2 3 4
  if $pair eq 1
    alterparam stepx=1
  else
    alterparam stepx=0
  end
  if $pair eq 2
    alterparam stepo2=1
  else
    alterparam stepo2=0
  end
  if $pair eq 3
    alterparam stepo1=1
  else
    alterparam stepo1=0
  end
  if $pair eq 4
    alterparam steplev=1
  else
    alterparam steplev=0
  end
  reset

  * Run two periods longer for the input, to take the step back in phi1
  if $pair eq 1
    tran 0.5n 5070n 0 2n
    set points = 10141
  else
    tran 0.5n 3600n 0 2n
    set points = 7201
  end
  linearize v(q1p) v(q1n) v(q2p) v(q2n) v(xp) v(xn) v(o1p) v(o1n) v(o2p) v(o2n) v(levp) v(levn)
  let failed = failed + (length(v(q1p)) ne $points)

  * Charge in fC over each window, from the meters
  let first1p = 1e3 * (v(q1p)[int1_start + period] - v(q1p)[int1_start])
  let first1n = 1e3 * (v(q1n)[int1_start + period] - v(q1n)[int1_start])
  let middle1p = 1e3 * (v(q1p)[int1_start + 2 * period] - v(q1p)[int1_start + period])
  let middle1n = 1e3 * (v(q1n)[int1_start + 2 * period] - v(q1n)[int1_start + period])
  let last1p = 1e3 * (v(q1p)[int1_start + 3 * period] - v(q1p)[int1_start + 2 * period])
  let last1n = 1e3 * (v(q1n)[int1_start + 3 * period] - v(q1n)[int1_start + 2 * period])
  let first2p = 1e3 * (v(q2p)[int2_start + period] - v(q2p)[int2_start])
  let first2n = 1e3 * (v(q2n)[int2_start + period] - v(q2n)[int2_start])
  let middle2p = 1e3 * (v(q2p)[int2_start + 2 * period] - v(q2p)[int2_start + period])
  let middle2n = 1e3 * (v(q2n)[int2_start + 2 * period] - v(q2n)[int2_start + period])
  let last2p = 1e3 * (v(q2p)[int2_start + 3 * period] - v(q2p)[int2_start + 2 * period])
  let last2n = 1e3 * (v(q2n)[int2_start + 3 * period] - v(q2n)[int2_start + 2 * period])

  * Per-period change once settled, and the single charge of the step
  * INT1's second window still holds the old per-period charge, INT2's already the new one.
  let period1p = last1p - first1p
  let period1n = last1n - first1n
  let period2p = last2p - first2p
  let period2n = last2n - first2n
  let once2p = middle2p - last2p
  let once2n = middle2n - last2n
  let once1p = middle1p - first1p
  let once1n = middle1n - first1n

  * INT2's charge in phi2 after the step, less that of the same stretch a period before
  let early2p = 1e3 * (v(q2p)[phi2_end] - v(q2p)[phi2_start] - v(q2p)[phi2_end - period] + v(q2p)[phi2_start - period])
  let early2n = 1e3 * (v(q2n)[phi2_end] - v(q2n)[phi2_start] - v(q2n)[phi2_end - period] + v(q2n)[phi2_start - period])

  * Step of each driven node, between the first and the last window
  let step_xp = v(xp)[6900] - v(xp)[2000]
  let step_xn = v(xn)[6900] - v(xn)[2000]
  let step_o1p = v(o1p)[6900] - v(o1p)[2000]
  let step_o1n = v(o1n)[6900] - v(o1n)[2000]
  let step_o2p = v(o2p)[6900] - v(o2p)[2000]
  let step_o2n = v(o2n)[6900] - v(o2n)[2000]
  let step_levp = v(levp)[6900] - v(levp)[2000]
  let step_levn = v(levn)[6900] - v(levn)[2000]

  * Divide each node's charge by the step of the node that drives it
  * VG1N takes K1 from XP, K4 from O2N and the INT1 injection from LEVP, and C_A ties it to O1P. VG2N takes
  * K5 from O1P, K6 from O2P, K3 from XN and the INT2 injection from LEVN, and C_B ties it to O2P. Sampled
  * branches (K1, K4, K5, INT1 injection) move charge with their driver, the others against it.
  if $pair eq 1
    let failed = failed + (abs(step_xp) lt 10m) + (abs(step_xn) lt 10m)
    let k1p_ff = period1n / step_xp
    let k1n_ff = period1p / step_xn
    let k3p_period_ff = -once2n / step_xn
    let k3n_period_ff = -once2p / step_xp
    let k3p_phi2_ff = -early2n / step_xn
    let k3n_phi2_ff = -early2p / step_xp

    * Step back in phi1, in the fourth INT2 window, against the fifth
    let back_xp = v(xp)[10000] - v(xp)[6900]
    let back_xn = v(xn)[10000] - v(xn)[6900]
    let failed = failed + (abs(back_xp) lt 10m) + (abs(back_xn) lt 10m)
    let fourth2p = 1e3 * (v(q2p)[int2_start + 4 * period] - v(q2p)[int2_start + 3 * period])
    let fourth2n = 1e3 * (v(q2n)[int2_start + 4 * period] - v(q2n)[int2_start + 3 * period])
    let fifth2p = 1e3 * (v(q2p)[int2_start + 5 * period] - v(q2p)[int2_start + 4 * period])
    let fifth2n = 1e3 * (v(q2n)[int2_start + 5 * period] - v(q2n)[int2_start + 4 * period])
    let k3p_ff = -(fourth2n - fifth2n) / back_xn
    let k3n_ff = -(fourth2p - fifth2p) / back_xp
  end
  if $pair eq 2
    let failed = failed + (abs(step_o2p) lt 10m) + (abs(step_o2n) lt 10m)
    let k4p_ff = period1n / step_o2n
    let k4n_ff = period1p / step_o2p
    let k6p_ff = -period2n / step_o2p
    let k6n_ff = -period2p / step_o2n
    let cb_p_ff = -once2n / step_o2p
    let cb_n_ff = -once2p / step_o2n
  end
  if $pair eq 3
    let failed = failed + (abs(step_o1p) lt 10m) + (abs(step_o1n) lt 10m)
    let ca_p_ff = -once1n / step_o1p
    let ca_n_ff = -once1p / step_o1n
    let k5p_ff = period2n / step_o1p
    let k5n_ff = period2p / step_o1n
  end
  if $pair eq 4
    let failed = failed + (abs(step_levp) lt 10m) + (abs(step_levn) lt 10m)
    let inj1p_ff = period1n / step_levp
    let inj1n_ff = period1p / step_levn
    let inj2p_ff = -once2n / step_levn
    let inj2n_ff = -once2p / step_levp
  end
end

* Print the figures only when every run was complete
if failed gt 0
  echo "error: $&failed checks of the charge runs failed"
else
  let k1_k4 = (k1p_ff + k1n_ff) / (k4p_ff + k4n_ff)
  print k1p_ff k1n_ff k3p_ff k3n_ff k3p_period_ff k3n_period_ff k3p_phi2_ff k3n_phi2_ff
  print k4p_ff k4n_ff k5p_ff k5n_ff k6p_ff k6n_ff
  print inj1p_ff inj1n_ff inj2p_ff inj2n_ff ca_p_ff ca_n_ff cb_p_ff cb_n_ff
  print k1_k4
end
.endc
.end
