* blellip anti-aliasing filter

.subckt aa_filter INP INN XP XN VSS
* Series resistors, about 805 ohm a side at tt
* w=2.85 l=5.8: 115 ohm head plus 690 ohm body; 940 ohm with resistors high at 125 C
xrp INP XP VSS sky130_fd_pr__res_high_po w=2.85 l=5.8
xrn INN XN VSS sky130_fd_pr__res_high_po w=2.85 l=5.8

* Differential capacitor, 4 x 25 pF
* 112 um square plates keep each MIM well inside the kit's largest drawn size
xcd1 XP XN sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd2 XN XP sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd3 XP XN sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xcd4 XN XP sky130_fd_pr__cap_mim_m3_1 w=112 l=112

* Common-mode capacitors, 2 pF a side
xccp XP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xccn XN VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends aa_filter
