* blellip supply current

.include fixture.spice

* Inputs at rest
vinp hp hcm 0
vinn hn hcm 0
vtestlow testdrive 0 0
vinjlow injdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 5n 30u 0 20n
wrdata supply.txt i(vsupply)
.endc
.end
