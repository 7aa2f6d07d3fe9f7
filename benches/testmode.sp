* blellip test mode against the normal path

.include fixture.spice

* Sequencer RTL in Icarus
aclockbridge [clk testdrive pordrive] [clockdigital testdigital pordigital] logicin
* One threshold: a band between in_low and in_high gives an unknown state, and 0 to x to 1 is two rising edges in Verilog
.model logicin adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
asequencer [clockdigital testdigital pordigital] [injdigital strobedigital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
alogicout [injdigital strobedigital] [injdrive strobe] logicout
.model logicout dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xstrobeload strobe 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Release the power-on reset 9.5 us after TEST rises
* POR_N only clears the sequencer, which holds INJ low, so the injection acts from TEST's rise.
vpor pordrive 0 pwl(0 0 20u 0 20.001u {vdd})

* TEST rises on the falling clock edge at 10.4995 us, with a 30 mV normal-path step
vtest testdrive 0 pwl(0 0 10.4985u 0 10.5005u {vdd})
vstepp hp hcm pwl(0 0 10.4985u 0 10.5005u 15m)
vstepn hn hcm pwl(0 0 10.4985u 0 10.5005u -15m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(test) v(inj) v(vref) v(hp) v(hn) v(strobe) v(xdut.phi2) v(pordrive)
* Keep the analog step control of the other benches
* ngspice lowers trtol to 1 when XSPICE devices are present, which costs 2.5 times the run time here.
option xtrtol=7
tran 5n 214u 0 20n
let vout = v(outp) - v(outn)
let vin = v(hp) - v(hn)
wrdata testmode.txt vout v(clk) v(test) v(inj) v(vref) vin v(strobe) v(xdut.phi2) v(pordrive)
.endc
.end
