* blellip test-injection levels

* Logic gates
* Minimum-length gates, PMOS twice as wide for equal edges; they switch only when INJ or TEST moves
.subckt inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inv

.subckt nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nor2

.subckt inject TEST INJ LEVP LEVN LEV2P LEV2N VREF VDD VSS
* LEVP and LEV2P step down for INJ low, LEVN and LEV2N for INJ high; all four stay at VREF while TEST is low
xitest TEST TESTB VDD VSS inv
xiinj INJ INJB VDD VSS inv
xselp TESTB INJ SELP VDD VSS nor2
xseln TESTB INJB SELN VDD VSS nor2
xiselp SELP SELPB VDD VSS inv
xiseln SELN SELNB VDD VSS inv

* INT1 levels, VREF or VSS
* A sampled branch is a DC load on its level, so only a switch to a rail holds it
xlpr LEVP VREF SELPB SELP VDD VSS leveltg
xlnr LEVN VREF SELNB SELN VDD VSS leveltg
xlpl LEVP SELP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl LEVN SELN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INT2 levels, VREF or the tap 7/30 of VREF below it
* The INT2 injection moves charge only when its level changes, so the tap carries no DC load.
xl2pr LEV2P VREF SELPB SELP VDD VSS leveltg
xl2nr LEV2N VREF SELNB SELN VDD VSS leveltg
xl2pt LEV2P TAP SELP SELPB VDD VSS leveltg
xl2nt LEV2N TAP SELN SELNB VDD VSS leveltg

* Divider of 30 equal segments, 15 kohm each at typical, on only while TEST is high
* Each segment is its own instance, so mismatch is drawn for every one. The 5 um foot switch leaves the tap
* about 0.03% short of 7/30, and the string takes 2 uA from VREF.
xr1 VREF D1 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr7 D6 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr8 TAP D8 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr9 D8 D9 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr10 D9 D10 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr11 D10 D11 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr12 D11 D12 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr13 D12 D13 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr14 D13 D14 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr15 D14 D15 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr16 D15 D16 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr17 D16 D17 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr18 D17 D18 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr19 D18 D19 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr20 D19 D20 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr21 D20 D21 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr22 D21 D22 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr23 D22 D23 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr24 D23 D24 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr25 D24 D25 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr26 D25 D26 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr27 D26 D27 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr28 D27 D28 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr29 D28 D29 VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xr30 D29 FOOT VSS sky130_fd_pr__res_high_po w=0.69 l=31.5
xfoot FOOT TEST VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends inject

.subckt leveltg A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends leveltg
