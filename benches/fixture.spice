* blellip bench fixture

.include ../circuits/blellip.spice

* Supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefs 0 0.9
rref vrefs vref 1k

* Clock, low for the first half period so that phi1 comes first
vclock clocks 0 pulse(0 {vdd} 374n 1n 1n 374n 750n)
rclock clocks clk 200

* Hall source, 500 ohm a side around its own 0.9 V common mode
vhallcm hcm 0 0.9
rsourcep hp inp 500
rsourcen hn inn 500

* Logic drivers for TEST and INJ, driven from testdrive and injdrive
xtestbuffer testdrive test vdd 0 benchbuffer
xinjbuffer injdrive inj vdd 0 benchbuffer

* Filter
xdut inp inn outp outn vref clk test inj vdd 0 blellip

* Comparator load, 200 fF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Two-inverter logic buffer
.subckt benchbuffer A Y VDD VSS
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends benchbuffer

* Start the integrators at their common mode
* Their summing nodes float in the operating point, so it would leave them at ground.
.ic v(xdut.vg1p)=0.9 v(xdut.vg1n)=0.9 v(xdut.vg2p)=0.9 v(xdut.vg2n)=0.9
.ic v(xdut.o1p)=0.9 v(xdut.o1n)=0.9 v(xdut.o2p)=0.9 v(xdut.o2n)=0.9 v(outp)=0.9 v(outn)=0.9
