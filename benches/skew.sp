* blellip sampling instants of K1 and K3

.include ../circuits/nogen.spice
.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/core.spice
.include ../circuits/inject.spice

* Input move, its kind and its side
* kind 0 holds the input, 1 steps it in mid-phi1, 2 ramps it to PHI1E's fall of the measured period. Side 1 moves
* XP, side 2 XN, and side 0 both, in opposite directions. The move and the ramp's length are set in the control
* section.
.param dx=0 kind=0 side=1 ramp=1n
.param rise=1874.5n stepat={rise-200n} tend=1876n
.param tstart={kind == 2 ? tend-ramp : stepat}
.param tstop={kind == 2 ? tend : stepat+1n}
.param movep={kind == 0 ? 0 : (side == 1 ? dx : (side == 2 ? 0 : dx/2))}
.param moven={kind == 0 ? 0 : (side == 1 ? 0 : (side == 2 ? dx : -dx/2))}

* Supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefs 0 0.9
rref vrefs vref 1k

* Clock, low for the first half period so that phi1 comes first
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clk 200

* Anti-aliasing node held by a stiff source
* The instants are defined against this node, which both branches sample.
vxp xp 0 pwl(0 0.9 {tstart} 0.9 {tstop} {0.9+movep})
vxn xn 0 pwl(0 0.9 {tstart} 0.9 {tstop} {0.9+moven})

* Filter without its anti-aliasing stage, test mode off
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen
xbias ib1 ib2 vdd 0 bias
xota1 vg1p vg1n o1p o1n ib1 vref phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 ota
xota2 vg2p vg2n o2p o2n ib2 vref phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 ota
xcore xp xn vg1p vg1n o1p o1n vg2p vg2n o2p o2n outp outn levp levn lev2p lev2n vref
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 core
xinject 0 0 levp levn lev2p lev2n vref vdd 0 inject

* Comparator load, 200 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Estimated wire loads between blocks, as at the top level
cw1 phi1 0 20f
cw2 phi1b 0 20f
cw3 phi1e 0 20f
cw4 phi1eb 0 20f
cw5 phi2 0 20f
cw6 phi2b 0 20f
cw7 phi2e 0 20f
cw8 phi2eb 0 20f
cw9 vg1p 0 15f
cw10 vg1n 0 15f
cw11 vg2p 0 15f
cw12 vg2n 0 15f
cw13 o1p 0 25f
cw14 o1n 0 25f
cw15 o2p 0 25f
cw16 o2n 0 25f
cw21 outp 0 25f
cw22 outn 0 25f
cw23 levp 0 15f
cw24 levn 0 15f
cw25 lev2p 0 15f
cw26 lev2n 0 15f
cw19 ib1 0 20f
cw20 ib2 0 20f

* Start the integrators at their common mode
.ic v(vg1p)=0.9 v(vg1n)=0.9 v(vg2p)=0.9 v(vg2n)=0.9 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(outp)=0.9 v(outn)=0.9

.option reltol=1e-4

* Shunt every node by 1 Tohm, without which one mismatch seed at slow_cold finds no operating point
.options itl1=500 rshunt=1e12

.control
set num_threads=1
save v(clocks) v(phi1e) v(o1p) v(o1n) v(o2p) v(o2n) v(vdd)

* Set the move and the ramp
let move_v = 100m
let ramp_ns = 150
print move_v ramp_ns
alterparam dx = $&move_v
let ramp_s = ramp_ns * 1e-9
alterparam ramp = $&ramp_s

* Find PHI1E's fall that ends the measured phi1, with the input held
alterparam kind=0
reset
tran 0.5n 2450n 0 1n
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran clock_rise when v(clocks)=$&half rise=last from=1750n to=2050n
meas tran phi1e_fall when v(phi1e)=$&half fall=last from=1750n to=2050n
let clock_rise_ns = clock_rise * 1e9
meas tran base_int2_p find v(o2p) at=2064.5n
meas tran base_int2_n find v(o2n) at=2064.5n
meas tran base_k4_p find v(o2p) at=$&phi1e_fall
meas tran base_k4_n find v(o2n) at=$&phi1e_fall
meas tran base_int1_p find v(o1p) at=2439.5n
meas tran base_int1_n find v(o1n) at=2439.5n
let ramp_end_ns = phi1e_fall * 1e9
print ramp_end_ns clock_rise_ns

* Step, then ramp, each side
* Each run prints INT2's output in mid-phi2 after the sample and at PHI1E's fall, where K4 samples it, and
* INT1's in the next mid-phi1.
set sample_at = $&phi1e_fall
alterparam tend = $sample_at
foreach side 1 2 0
  alterparam side = $side
  alterparam kind = 1
  reset
  tran 0.5n 2450n 0 1n
  meas tran step_int2_p_$side find v(o2p) at=2064.5n
  meas tran step_int2_n_$side find v(o2n) at=2064.5n
  meas tran step_k4_p_$side find v(o2p) at=$sample_at
  meas tran step_k4_n_$side find v(o2n) at=$sample_at
  meas tran step_int1_p_$side find v(o1p) at=2439.5n
  meas tran step_int1_n_$side find v(o1n) at=2439.5n
  alterparam kind = 2
  reset
  tran 0.5n 2450n 0 1n
  meas tran ramp_int2_p_$side find v(o2p) at=2064.5n
  meas tran ramp_int2_n_$side find v(o2n) at=2064.5n
  meas tran ramp_k4_p_$side find v(o2p) at=$sample_at
  meas tran ramp_k4_n_$side find v(o2n) at=$sample_at
  meas tran ramp_int1_p_$side find v(o1p) at=2439.5n
  meas tran ramp_int1_n_$side find v(o1n) at=2439.5n
end
.endc
.end
