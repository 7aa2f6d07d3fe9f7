* blellip clock generator bench

.include ../circuits/nogen.spice
.include ../circuits/ota.spice
.include ../circuits/core.spice

* Supply and clock
vvdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 374n 750n)
rclk clksrc clk 200
vmid mid 0 0.9

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 nogen

* Core on the phase lines, every signal node at VREF
* Sources hold the signal nodes, so every gate loads its phase line with its whole
* capacitance. The real summing nodes and branch plates would put part of it in series.
xcore mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid vref
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 core
vrefsource vrefs 0 0.9
rref vrefs vref 1k

* CMFB switches of both OTAs
xcmfb1 mid mid mid mid vref phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 cmfb
xcmfb2 mid mid mid mid vref phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdd 0 cmfb

* Phase wire, as estimated on the top level
* The core's own phase wiring is in its extracted netlist.
cw1 phi1 0 20f
cw2 phi1b 0 20f
cw3 phi1e 0 20f
cw4 phi1eb 0 20f
cw5 phi2 0 20f
cw6 phi2b 0 20f
cw7 phi2e 0 20f
cw8 phi2eb 0 20f

.control
set num_threads=1
save clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd vvdd#branch
tran 0.1n 3760n

* Find the 50% level
meas tran supply find v(vdd) at=100n
let half = supply / 2
let failed = 0

* Collect switch events after each clock edge of periods 3 to 5
let gaps = vector(6)
let leads = vector(6)
let widths = vector(5)
let skews = vector(24)
let off = vector(4)
let on = vector(4)
let nedge = 0
let nwidth = 0
let period = 2
while period le 4
  let clock_rise = 10.5n + period * 750n
  let clock_fall = clock_rise + 375n
  let rise_end = clock_rise + 150n
  let fall_end = clock_fall + 150n

  * Measure phi1 opening and phi2 closing after the rising edge
  let phi1_fall = -1
  let phi1b_rise = -1
  let phi1e_fall = -1
  let phi1eb_rise = -1
  let phi2_rise = -1
  let phi2b_fall = -1
  let phi2e_rise = -1
  let phi2eb_fall = -1
  meas tran phi1_fall when v(phi1)=$&half fall=1 from=$&clock_rise to=$&rise_end
  meas tran phi1b_rise when v(phi1b)=$&half rise=1 from=$&clock_rise to=$&rise_end
  meas tran phi1e_fall when v(phi1e)=$&half fall=1 from=$&clock_rise to=$&rise_end
  meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 from=$&clock_rise to=$&rise_end
  meas tran phi2_rise when v(phi2)=$&half rise=1 from=$&clock_rise to=$&rise_end
  meas tran phi2b_fall when v(phi2b)=$&half fall=1 from=$&clock_rise to=$&rise_end
  meas tran phi2e_rise when v(phi2e)=$&half rise=1 from=$&clock_rise to=$&rise_end
  meas tran phi2eb_fall when v(phi2eb)=$&half fall=1 from=$&clock_rise to=$&rise_end
  let failed = failed + (phi1_fall lt 0) + (phi1b_rise lt 0) + (phi1e_fall lt 0) + (phi1eb_rise lt 0)
  let failed = failed + (phi2_rise lt 0) + (phi2b_fall lt 0) + (phi2e_rise lt 0) + (phi2eb_fall lt 0)

  * A switch is off once its NMOS gate is low and its PMOS gate high
  let off[0] = phi1_fall
  let off[1] = phi1b_rise
  let off[2] = phi1e_fall
  let off[3] = phi1eb_rise
  let on[0] = phi2_rise
  let on[1] = phi2b_fall
  let on[2] = phi2e_rise
  let on[3] = phi2eb_fall
  let gaps[nedge] = vecmin(on) - vecmax(off)
  let leads[nedge] = phi1_fall - phi1e_fall
  let skews[4 * nedge] = abs(phi1_fall - phi1b_rise)
  let skews[4 * nedge + 1] = abs(phi1e_fall - phi1eb_rise)
  let skews[4 * nedge + 2] = abs(phi2_rise - phi2b_fall)
  let skews[4 * nedge + 3] = abs(phi2e_rise - phi2eb_fall)
  if period gt 2
    let widths[nwidth] = phi1_fall - phi1_start
    let nwidth = nwidth + 1
  end
  let phi2_start = phi2_rise
  let nedge = nedge + 1

  * Measure phi2 opening and phi1 closing after the falling edge
  let phi2_fall = -1
  let phi2b_rise = -1
  let phi2e_fall = -1
  let phi2eb_rise = -1
  let phi1_rise = -1
  let phi1b_fall = -1
  let phi1e_rise = -1
  let phi1eb_fall = -1
  meas tran phi2_fall when v(phi2)=$&half fall=1 from=$&clock_fall to=$&fall_end
  meas tran phi2b_rise when v(phi2b)=$&half rise=1 from=$&clock_fall to=$&fall_end
  meas tran phi2e_fall when v(phi2e)=$&half fall=1 from=$&clock_fall to=$&fall_end
  meas tran phi2eb_rise when v(phi2eb)=$&half rise=1 from=$&clock_fall to=$&fall_end
  meas tran phi1_rise when v(phi1)=$&half rise=1 from=$&clock_fall to=$&fall_end
  meas tran phi1b_fall when v(phi1b)=$&half fall=1 from=$&clock_fall to=$&fall_end
  meas tran phi1e_rise when v(phi1e)=$&half rise=1 from=$&clock_fall to=$&fall_end
  meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 from=$&clock_fall to=$&fall_end
  let failed = failed + (phi2_fall lt 0) + (phi2b_rise lt 0) + (phi2e_fall lt 0) + (phi2eb_rise lt 0)
  let failed = failed + (phi1_rise lt 0) + (phi1b_fall lt 0) + (phi1e_rise lt 0) + (phi1eb_fall lt 0)

  let off[0] = phi2_fall
  let off[1] = phi2b_rise
  let off[2] = phi2e_fall
  let off[3] = phi2eb_rise
  let on[0] = phi1_rise
  let on[1] = phi1b_fall
  let on[2] = phi1e_rise
  let on[3] = phi1eb_fall
  let gaps[nedge] = vecmin(on) - vecmax(off)
  let leads[nedge] = phi2_fall - phi2e_fall
  let skews[4 * nedge] = abs(phi2_fall - phi2b_rise)
  let skews[4 * nedge + 1] = abs(phi2e_fall - phi2eb_rise)
  let skews[4 * nedge + 2] = abs(phi1_rise - phi1b_fall)
  let skews[4 * nedge + 3] = abs(phi1e_rise - phi1eb_fall)
  let widths[nwidth] = phi2_fall - phi2_start
  let nwidth = nwidth + 1
  let phi1_start = phi1_rise
  let nedge = nedge + 1

  * Report the period
  let gap_rise_ns = gaps[nedge - 2] * 1e9
  let gap_fall_ns = gaps[nedge - 1] * 1e9
  let phi2_width_ns = widths[nwidth - 1] * 1e9
  let number = period + 1
  echo "period $&number: gaps $&gap_rise_ns and $&gap_fall_ns ns, phi2 high for $&phi2_width_ns ns"
  let period = period + 1
end

* Average the supply current over two periods
let window_start = 10.5n + 2 * 750n
let window_end = window_start + 1500n
let supply_current = 1
meas tran supply_current avg vvdd#branch from=$&window_start to=$&window_end
let failed = failed + (supply_current gt 0)

* Print the figures only when every measure was found
if failed gt 0
  echo "error: $&failed measures failed"
else
  let nonoverlap_ns = vecmin(gaps) * 1e9
  let phase_loss_ns = 375 - vecmin(widths) * 1e9
  let early_ns = vecmin(leads) * 1e9
  let idd_ua = -supply_current * 1e6
  let skew_ns = vecmax(skews) * 1e9
  print nonoverlap_ns
  print phase_loss_ns
  print early_ns
  print idd_ua
  print skew_ns
end
.endc
.end
