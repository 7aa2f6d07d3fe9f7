* blellip bias reference

.subckt bias IB1 IB2 VDD VSS

* NMOS pair, K = 4
* gm/ID 14 at 5.3 uA (18 slow_cold, 11 fast_hot); L = 2 for matching
xmn1 na na VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four units of xmn1, gm/ID 20 at a quarter of the branch current each
xmn2a nb na nr VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2b nb na nr VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2c nb na nr VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2d nb na nr VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Loop resistor
* About 12.3 kohm sets 5.3 uA a branch at tt, which keeps the OTAs at 10.7 MHz at slow_cold and 125 C with this
* resistor 10% high. N+ diffusion rises with temperature about twice as fast as res_high_po, which holds the
* reference to 8.7 uA at slow_cold and 13.0 uA at fast_hot, so the OTAs' devices stay out of strong inversion when
* hot. Every drop that must follow this current is n+ diffusion of the same width.
xr1 nr VSS VSS sky130_fd_pr__res_generic_nd w=1 l=104

* PMOS mirror with low-voltage cascodes
* gm/ID 11.5, vdsat 0.14 V; L = 1 keeps the gate line's VSG low enough for 1.62 V
xmp3 pa nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp4 pb nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* cascodes at gm/ID 14.4, short L for headroom
xmp3c na vbc pa VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp4c nb vbc pb VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Cascode bias
* The resistor drop sets the drain-source voltage of every mirror device, because xmp7 copies the cascodes'
* current density and body bias. Of the loop resistor's material, it follows the reference current, and its length
* puts the mirror 63 mV above saturation at slow_cold, where it sits closest (145 mV at fast_hot).
xrc VDD pc VSS sky130_fd_pr__res_generic_nd w=1 l=400
* same size and current as the cascodes
xmp7 vbc vbc pc VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* copy of xmn1
xmn9 vbc na VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Output IB1, two mirror units
* as xmp3 and xmp3c
xmp5a p1 nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp5b p1 nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp5ca IB1 vbc p1 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp5cb IB1 vbc p1 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Output IB2, two mirror units
* as xmp3 and xmp3c
xmp6a p2 nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp6b p2 nb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp6ca IB2 vbc p2 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp6cb IB2 vbc p2 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Start-up
* Inject straight from VDD into na: the cascodes are off while vbc floats
* high, so a device fed from nb could draw nothing.
* weak pull-up, gm/ID 2, 0.54 uA at tt (0.31 to 0.83 uA at the corners)
xmpu st VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W/L 1.6 times xmn1's, so it sinks about 8 uA against the pull-up once na runs
xmns st na VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* injector, off by VGS = -0.68 V once running
xmsu VDD st na VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
