* blellip clock generator bench

.include ../circuits/nogen.spice

* Supply and clock
vvdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 374n 750n)
rclk clksrc clk 200
vmid mid 0 0.9

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen

* Output loads: 150 fF of MIM plus four transmission-gate gates
.subckt load_true out mid vss
xc out vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xg1 mid out mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2 mid out mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3 mid out mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4 mid out mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends load_true

.subckt load_bar out mid vss vdd
xc out vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xg1 mid out mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2 mid out mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3 mid out mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg4 mid out mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends load_bar

xl1 phi1 mid 0 load_true
xl1e phi1e mid 0 load_true
xl2 phi2 mid 0 load_true
xl2e phi2e mid 0 load_true
xl1b phi1b mid 0 vdd load_bar
xl1eb phi1eb mid 0 vdd load_bar
xl2b phi2b mid 0 vdd load_bar
xl2eb phi2eb mid 0 vdd load_bar

.control
set num_threads=1
save clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vvdd#branch
tran 0.1n 3760n

* Find the 50% level
meas tran vsup find v(vdd) at=100n
let vh = vsup / 2
let failed = 0

* Collect switch events after each clock edge from the third period on
let gaps = vector(6)
let early = vector(6)
let highs = vector(5)
let nedge = 0
let nhigh = 0
let k = 2
while k le 4
  let tr = 10.5n + k * 750n
  let tf = tr + 375n
  let tre = tr + 150n
  let tfe = tf + 150n

  * Turn phi1 off and phi2 on at the rising edge
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  meas tran a1 when v(phi1)=$&vh fall=1 from=$&tr to=$&tre
  meas tran a2 when v(phi1b)=$&vh rise=1 from=$&tr to=$&tre
  meas tran a3 when v(phi1e)=$&vh fall=1 from=$&tr to=$&tre
  meas tran a4 when v(phi1eb)=$&vh rise=1 from=$&tr to=$&tre
  meas tran b1 when v(phi2)=$&vh rise=1 from=$&tr to=$&tre
  meas tran b2 when v(phi2b)=$&vh fall=1 from=$&tr to=$&tre
  meas tran b3 when v(phi2e)=$&vh rise=1 from=$&tr to=$&tre
  meas tran b4 when v(phi2eb)=$&vh fall=1 from=$&tr to=$&tre
  let failed = failed + (a1 lt 0) + (a2 lt 0) + (a3 lt 0) + (a4 lt 0)
  let failed = failed + (b1 lt 0) + (b2 lt 0) + (b3 lt 0) + (b4 lt 0)
  let off = vector(4)
  let on = vector(4)
  let off[0] = a1
  let off[1] = a2
  let off[2] = a3
  let off[3] = a4
  let on[0] = b1
  let on[1] = b2
  let on[2] = b3
  let on[3] = b4
  let gaps[nedge] = vecmin(on) - vecmax(off)
  let early[nedge] = a1 - a3
  let rise2 = b1
  if k gt 2
    let highs[nhigh] = a1 - rise1
    let nhigh = nhigh + 1
  end
  let nedge = nedge + 1

  * Turn phi2 off and phi1 on at the falling edge
  let c1 = -1
  let c2 = -1
  let c3 = -1
  let c4 = -1
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  meas tran c1 when v(phi2)=$&vh fall=1 from=$&tf to=$&tfe
  meas tran c2 when v(phi2b)=$&vh rise=1 from=$&tf to=$&tfe
  meas tran c3 when v(phi2e)=$&vh fall=1 from=$&tf to=$&tfe
  meas tran c4 when v(phi2eb)=$&vh rise=1 from=$&tf to=$&tfe
  meas tran d1 when v(phi1)=$&vh rise=1 from=$&tf to=$&tfe
  meas tran d2 when v(phi1b)=$&vh fall=1 from=$&tf to=$&tfe
  meas tran d3 when v(phi1e)=$&vh rise=1 from=$&tf to=$&tfe
  meas tran d4 when v(phi1eb)=$&vh fall=1 from=$&tf to=$&tfe
  let failed = failed + (c1 lt 0) + (c2 lt 0) + (c3 lt 0) + (c4 lt 0)
  let failed = failed + (d1 lt 0) + (d2 lt 0) + (d3 lt 0) + (d4 lt 0)
  let off[0] = c1
  let off[1] = c2
  let off[2] = c3
  let off[3] = c4
  let on[0] = d1
  let on[1] = d2
  let on[2] = d3
  let on[3] = d4
  let gaps[nedge] = vecmin(on) - vecmax(off)
  let early[nedge] = c1 - c3
  let highs[nhigh] = c1 - rise2
  let nhigh = nhigh + 1
  let rise1 = d1
  let nedge = nedge + 1

  let gap_r = gaps[nedge-2] * 1e9
  let gap_f = gaps[nedge-1] * 1e9
  echo "period $&k: gap after rise $&gap_r ns, after fall $&gap_f ns"
  let k = k + 1
end

* Average supply current over two periods
let t0 = 10.5n + 2 * 750n
let t1 = t0 + 1500n
let iavg = 1
meas tran iavg avg vvdd#branch from=$&t0 to=$&t1
let failed = failed + (iavg gt 0)

* Print figures only when every measure was found
if failed gt 0
  echo "error: $&failed edge measures failed"
else
  let nonoverlap_ns = vecmin(gaps) * 1e9
  let phase_loss_ns = 375 - vecmin(highs) * 1e9
  let early_ns = vecmin(early) * 1e9
  let idd_ua = -iavg * 1e6
  print highs
  print nonoverlap_ns
  print phase_loss_ns
  print early_ns
  print idd_ua
end
.endc
.end
