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

.subckt inject TEST INJ LEVP LEVN VREF VDD VSS
* LEVP goes low for INJ low and LEVN for INJ high, so the step is (1/30) VREF at the input
* Both stay at VREF while TEST is low.
xitest TEST TESTB VDD VSS inv
xiinj INJ INJB VDD VSS inv
xselp TESTB INJ SELP VDD VSS nor2
xseln TESTB INJB SELN VDD VSS nor2
xiselp SELP SELPB VDD VSS inv
xiseln SELN SELNB VDD VSS inv

* Level switches
* 4/0.15 and 8/0.35 gates, as the core's, so the level settles within the sampling phase
xlpr LEVP VREF SELPB SELP VDD VSS leveltg
xlnr LEVN VREF SELNB SELN VDD VSS leveltg
xlpl LEVP SELP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnl LEVN SELN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inject

.subckt leveltg A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends leveltg
