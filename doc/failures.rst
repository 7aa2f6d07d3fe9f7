Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the schematic, run with ``signoff sim`` on the
bench named in the entry, unless the entry names the extracted core or ``make crossings``.

Bias start-up deadlock
  The first start-up device injected from ``nb`` into ``na``. While the reference is off, the cascode bias line
  floats high and turns the cascodes off, so ``nb`` had no current to give, and the operating point stuck at
  ``na`` = ``nb`` = 0.087 V with 3.7 nA at the outputs (bench ``startup``, tt). The start-up device now injects from VDD straight into ``na``,
  which turns on the NMOS pair and the cascode bias together.

False zero-current state from ``uic``
  With ``uic`` the kit's MOSFET charges start from zero terminal voltages, so the supply steps under the held bias
  loop and ``nb`` rose to 2.6 V, above VDD (bench ``startup``, tt). The start-up bench holds the loop with ``.ic`` and no ``uic``, so the
  operating point keeps the zero-current state and the transient releases it.

Point-to-point ringing in the start-up bench
  With trapezoidal integration a steady copy rang by 0.3% while another copy's supply ramped, and stopped exactly when
  the ramp ended, so it was numerical. The start-up bench uses Gear integration.

OTA1 phase margin in phi1
  With its feedback factor near 1 and a light load, OTA1 in phi1 had 47 to 51 degrees (bench ``loop``, three corners). A 150 fF capacitor between
  OUTP and OUTN brought it to 70 degrees or more at every corner, for 1.5 MHz of unity-gain frequency.

Loop probes inside the OTA
  The first loop bench broke the loops at two 0 V sources inside the OTA cell, which are ideal elements in the
  product netlist and would fail LVS. The OTA is now an amplifier (``ota_amp``) and its CMFB (``cmfb``) joined by the
  ``ota`` wrapper, and the loop bench breaks the differential loop at the amplifier's output pins and the common-mode
  loop at the CMC pin between the two.

Clock generator lead spread
  Delay cells of inverters with both devices 1 um long spread the early-phase lead by 2.6 times over the corners (bench ``nogen``),
  because the long PMOS pull-up at ss, 1.62 V and -40 C is limited by its threshold. Only a long-NMOS discharge is
  slow in the present cells, and the reverse edge is fast.

Fastest clock-generator corner
  With NMOS-discharge delays the delay grows with temperature, so the smallest non-overlap is at fast parts and
  -40 C, not at fast_hot. It was 3.08 ns there with a 5.4 um feedback capacitor, and 3.77 ns with 6.2 um (bench ``nogen`` at fast_hot
  with ``--at temp=-40,vdd=1.98``).

Early-phase lead window
  The lead first came from a long-channel NMOS discharging a MIM plate, as the feedback delays do. Over the whole
  range it spread 3.4 times, from 1.56 ns (fast, 1.98 V, -40 C, passives low) to 5.26 ns (slow, 1.62 V, 125 C,
  passives high), outside a window of 2 to 5 ns. Most of that was the squaring inverter: at slow, 1.62 V and
  -40 C a standard PMOS is below threshold at half the supply, so the trip point fell low and the inverter lagged
  its ramp by about 1 ns. A standard inverter squaring an RC ramp lagged it in the same way (1.1 ns at slow_cold).
  The lead delay is now a 52 kohm high-resistance poly resistor discharging a 76 fF MIM plate, squared by an
  inverter whose low-threshold PMOS matches the NMOS's current at half the supply at every corner. Bench ``nogen``
  gives 2.42 to 4.13 ns over the sign-off corners, their supply and temperature extremes and the four crossings,
  and own row ``phase_lead`` now holds the window. The resistor and capacitor corners set most of the remaining
  1.7 times spread. At the skewed process corners, which no row covers, the lead is 1.91 ns (fs, 1.62 V, -40 C,
  passives low) and 5.10 ns (sf, 1.98 V, 125 C, passives high).

Double clock edges in the co-simulated sequencer
  An ``adc_bridge`` with a band between ``in_low`` and ``in_high`` passes an unknown state, and 0 to x to 1 is two
  rising edges in Verilog, so the sequencer counted some clock edges twice. The bridge now has one threshold.

Test rising on a clock edge
  TEST first rose on a rising clock edge, which races the sequencer's first count. It now rises on a falling edge,
  where INJ also toggles.

Start-up time read from switching glitches
  The first whole-filter start-up measure read the continuous output common modes and the OTA bias pins, which jump
  for a few nanoseconds at every phase edge, so the circuit never seemed settled. The measure now reads them at the
  strobes.

Anti-aliasing bench without a supply
  The first anti-aliasing bench loaded the filter with bare capacitors and used no ``vdd``, so it could not run at
  slow_cold or fast_hot. It now loads the filter with the K1 branch through its closed transmission gate, fed from
  the corner's supply, and with K3.

Start-up figures lost to the post script
  The start-up post script printed the whole-filter time under ``time_us``, which replaced the two bias-alone times
  that the deck had printed under the same name, so only one of the three runs was judged (bench ``startup``, tt).
  The script now reads the deck's two figures back from its log and prints all three.

Slow test-mode transient
  ngspice lowers ``trtol`` to 1 when XSPICE devices are present, which made the test-mode run 2.5 times longer per
  simulated microsecond than the other benches (bench ``testmode``, tt). The deck sets ``xtrtol=7``.

No zero on the test path
  The first test-injection pair fed INT1 only, so the test path had no transmission zero. An unswitched injection
  pair into INT2, 7/30 of a unit and driven from the same levels, gives it the normal numerator.

Square ripple through the continuous K3
  The first core joined K3 to INT2 at all times, so OUTP/OUTN carried the input between strobes. The Hall plate's
  ripple is a clock-locked square, whose 7th and 9th harmonics pass the anti-aliasing filter almost whole and fold
  onto 166.7 kHz: an ideal charge model of that core gave 54.9 dB with the square's edges on the strobe. K3 and the
  INT2 injection capacitor now join INT2 through a gate closed in phi1 and opened by the early phase, and a
  track-and-hold closed in phi2 drives OUTP/OUTN. Bench ``ripple`` gives 81.1 to 86.2 dB for the sine and both
  square cases at tt, slow_cold and fast_hot on the schematic.

Output dip at the start of phi1
  In the first core the discharged K6 and K5's dump pulled OUTP/OUTN about halfway to zero for 80 ns at the start of
  every phi1. The output hold keeps OUTP/OUTN through phi1, so the dip stays on OTA2's own output.

Differential dip from OTA2's common-mode feedback
  With the output hold in place, OTA2's CMFB still moved its switched capacitors across the outputs in phi2, as in
  the first core. They hold the same voltage on both sides, so joining the outputs shares charge with the
  differential signal: the tracking hold passed an 8.5 mV dip (4% of a 200 mV output) for about 50 ns at the start
  of every phi2 (bench ``step``, tt). OTA2's CMFB now transfers in phi1, while the hold is open and OTA2 settles
  K5's charge anyway. The held output then moves by 0.5 mV between the phases.

Hold gate charge over budget
  A hold gate of nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 2/0.35 into 2 pF gave +0.152% of gain at tt and +0.186%
  at fast_hot (bench ``hold``), over the 0.15% budget. The signal-dependent channel charge of both devices has the
  same sign, and the longer PMOS carries most of it. A 1/0.35 PMOS gives +0.054 to +0.106% at the three corners,
  for up to 28 kohm at slow_cold, which the hold may have because INT2 is frozen while it tracks.

Strobe notch limited by OTA2's tracking at the strobe
  The first core's strobe samples gave 64.6 to 72.0 dB at 166.7 kHz. In the present core, OTA2's own output read
  at the strobe, while K3 still follows the input, gives 67.2 dB for the sine at tt, and 62.0 dB read 40 ns
  earlier, against 83.8 dB for the held output of the same run (bench ``ripple`` with OTA2's output saved, sine case
  only, schematic). The term was therefore OTA2's lag behind the input that K3 feeds it in phi1. With K3 isolated
  in phi2, INT2 settles fully on the charge taken at the early phase, and the hold reads the settled value.

MIM groups that varied as one unit
  The core's multi-unit capacitors carried ``m`` only. The kit's combined models scale a MIM's mismatch by its
  ``mult`` parameter, so a group of 118 units varied with the sigma of one unit. Every multi-unit MIM instance now
  carries ``mult`` equal to ``m``.

Output common mode off in the refresh phase
  Once the output hold tracked OTA2 in phi2, OTA2's output common mode in its CMFB's refresh phase reached OUTP/OUTN.
  At ff, 1.62 V, 125 C with passives low it sat at 888 mV against 898 mV in phi1, outside the start-up bench's
  10 mV band (bench ``startup`` through ``make crossings``, schematic). When the transfer switches open, their
  channel charge lands on CMC, and the common-mode loop, which pins CMC, converts it into an output shift of that
  charge over the two 2 Cu sense capacitors. The PMOS at CMC carried most of it. The switches on the IBIAS and CMC
  side are now NMOS 1/0.15 and PMOS 0.42/0.35, whose charges nearly cancel there: phi2 minus phi1 is -2.0 mV at that
  crossing, +5.5 mV at tt, +4.2 mV at slow_cold and +2.8 mV at fast_hot (bench ``startup``, OTA2's outputs saved).
  Doubling the sense capacitors halved the shift but loads the outputs.

K3's floating node coupled to INT2's summing node
  On the first drawn core the notch fell from 82 to 86 dB on the schematic to 64.4 dB (square with its edges on the
  strobe), 70.3 dB (square in mid-phi2) and 71.0 dB (sine) on the extracted core (bench ``ripple``, tt). K3's right
  plate floats in phi2 and follows the input, and the extracted netlist coupled it to INT2's summing node by 69.7 fF
  on the same side against 7.1 fF crossed, so about 50 fF of K3's 371 fF reached INT2 while the hold tracked. K3's
  units were spread along their rows, so K3's met5 track crossed the plates of C_B, and K3's spine ran beside the
  summing node's spine. K3 and the small test capacitor now sit at the spine end of their rows, and the spine of
  K5 and K6's node lies between the two spines. The coupling fell to 21.2 fF against 3.4 fF crossed, and the notch
  is 71.4 to 80.0 dB at fast_hot, 76.4 to 79.5 dB at slow_cold and 74.0 to 83.4 dB at tt. Most of the rest is the
  summing node's own track, which crosses K3's plates on its way to the C_B units of the same rows (14 fF, from an
  extraction with those tracks removed).

Rows of K3 with K5 and K6
  To take the summing node's track off K3's plates, K3 shared its rows with K5 and K6 only. The coupling to the
  summing node fell to 4.5 fF, but the notch fell to 67.6 dB at fast_hot and 69.4 dB at tt (bench ``ripple``,
  extracted core). K5 and K6's track then crossed K3's plates and coupled them to that switched node by 25 fF.
  That node is held at VREF in phi2, so VREF supplies the charge that K3's moving plate couples onto it, and the
  node hands it to INT2 at the start of phi1: the charge model of the extracted core put the zero pair at 169.8 kHz
  instead of 166.0 kHz (bench ``mismatch``, slow_cold). Any node that joins INT2 in either phase and is driven in
  phi2 must keep off K3's plates, so the layout went back to K3 at the spine end of rows of C_B.

OTA speed judged on an ideal bias current
  The OTA and loop benches fed each OTA from an ideal 10 uA source, which gave 12.4 MHz of unity-gain frequency at
  slow_cold. The constant-gm reference gives only 6.9 uA there (bench ``bias``), and with the reference itself as
  the source the OTA reached 9.0 MHz, under the 10 MHz budget (bench ``ota``, slow_cold). At ss, 1.62 V, 125 C with
  resistors high the ideal source gave 9.1 MHz (``make crossings``). Both benches now take their bias from the bias
  block, and the OTA's IBIAS diode is four units instead of five, so every mirror carries 25% more current: 11.0 MHz
  at slow_cold and 11.6 MHz at that crossing, with the worst phase margin at 73.5 degrees.

OTA bench stopped at ss, 1.62 V, 125 C
  The OTA bench's supply-current transient stopped with a time step too small at 33 ns at ss, 1.62 V, 125 C with
  passives high, which voided the run (``make crossings``, schematic). The cause was not found. After the CMFB gate
  change and with the bias block as the OTA's source, the same bench completes at that crossing.

Charge meters that missed charge
  The first branch-charge bench integrated each summing-node current with ``meas integ``, which missed the charge of
  the simulator's first-order steps after each edge, so the coefficients came out 0.15 to 0.9% off (bench
  ``charges``, tt). Each current is now integrated on a 1 pF capacitor, held at zero through the operating point.
  At the default reltol of 1e-3 one side's charges were still up to 1% off at slow_cold, from switch charge that
  varied from period to period; the bench runs at reltol 1e-4 with steps of at most 2 ns.

Layout slips found by the checks
  While the core was drawn, LVS found PHI1 shorted to PHI2 and PHI1B to PHI2B, where two switch columns shared phase
  spines at equal heights; each column now has its own. Magic's DRC widens a via3 on capm into a 0.32 um contact,
  which touched the via4 above it and came within 0.1 um of a via2; the vias were moved apart. Via pads of 0.4 um
  broke the met3 minimum area (0.5 um now), and the met4 spines did not enclose the via4 of the end rows. In the first
  extraction K4 carried 0.05 fF more parasitic per unit than K1 (K1/K4 = 4.995), because K4's tracks crossed under
  the spine of the switched node; the top-plate spines now lie outermost, with a met4 VREF shield over the
  bottom-plate spines.

Mismatch bench's OTA on the bias block
  With the bias block in place of the ideal 10 uA source in the mismatch bench's open-loop OTA deck, the operating
  point of seed 8 at slow_cold did not converge by gmin or source stepping and fell to a transient operating point,
  which left both OTAs' output common modes 137 and 144 mV above VREF, and the bench stopped on its 50 mV check
  (CI run of commit daefb6f). The 1e12 H chokes and the common-mode tie of that deck leave the constant-gm loop
  without a start-up path in the operating point. The deck went back on the ideal source for that run.
  The operating point of seed 8 converges with 500 Newton iterations in place of ngspice's default 100
  (``.options itl1=500``), and all 30 seeds then leave both output common modes within 11 mV of VREF, so the deck
  is on the bias block again. The bench now fails any run whose log shows a fallback to a transient operating
  point.

Sequencer unknown with TEST high at power-up
  With TEST high from power-up and CLK running, INJ and STROBE stayed unknown through all 300 clocks of the reset
  test (bench ``logic``), because TEST low was the only clear of the sequencer's flip-flops. The sequencer now has
  a power-on reset input, ``por_n``, and is cleared while either it or TEST is low.

Delay buffer on the sequencer's ports
  Left to choose, the flow's resizer buffered the ports with a delay cell (``clkdlybuf4s15_1``), which spent 1.1 ns
  of STROBE's 3 ns at the slow corner and left 0.30 ns of setup slack (bench ``flow``). The flow now buffers the
  ports with ``buf_2``.

Unknown test of a concatenation in Icarus 13
  ``$isunknown({inj, strobe})`` returned 1 in Icarus 13 with both bits known, so the reset test flagged known
  outputs. The test checks each output alone.

Noise sweep short of its band
  A ``dec`` noise sweep stops at the last point of its grid below the stop frequency, so a 1 Hz to 15 kHz run at 20
  points a decade ended at 14.1 kHz and lost 6% of the band (bench ``noise``). The decks put every stop on the
  grid, and the bench checks each run's last frequency.

Noise figures lost to a new plot
  A ``let`` after an analysis lands in that analysis's new plot, so later lines of the noise decks could not find it
  by name (bench ``noise``). The decks print each figure as soon as it is made.

Model blind to the held output's notch
  The model took the notch from the strobe samples of H(z), with K3 from a charges window that ran from mid-phi2
  to mid-phi2, so the charge that K3's floating plate puts into INT2 while the hold tracks cancelled inside the
  window. On the present charges that notch is 85.8, 83.2 and 89.0 dB at tt, fast_hot and slow_cold, against 74.1,
  71.6 and 76.7 dB on transistors for the square with its edges on the strobe (bench ``ripple``, extracted core).
  The model now carries K3 from a phi1 step, the S2 node's share
  of it taken at PHI2E's fall, and the feedthrough into the held output, and runs the three ripple cases in the
  time domain from the bench's start state. With the square's edges on the strobe it gives 72.9, 71.1 and 74.8 dB
  at tt, fast_hot and slow_cold against 74.1, 71.6 and 76.7 dB on transistors (bench ``model``, extracted core).
  The model reads lower at every corner. It leaves out the hold's tracking lag in phi2, which a trial with a
  60 ns lag at slow_cold put at about +0.6 dB.

Mismatch figures on a reduced transfer
  The mismatch bench fed the seed's capacitances and OTA gains to the bare H(z), without input loss, settling or
  hold ratio, so its gain read 0.36 to 0.48% above the transistor step at slow_cold (bench ``mismatch``). It
  now runs every block deck of the model bench for each seed and takes the whole transfer: 4.982 to 4.984 over
  three seeds against 4.974 from the step (bench ``mismatch`` with three samples, and bench ``model``, both
  slow_cold, extracted core). A sample takes 76 to 82 s with two samples running at once, of which the clock
  generator's deck, which gives the phase length and switch instants, takes 33 to 40 s.

Response command stopped at slow_cold
  The response command ran ngspice without sign-off's start-up file, and the kit stopped with "Pclm is not
  positive" at slow_cold. The command now points ``SPICE_USERINIT_DIR`` at the ``spice`` folder of the model bench
  run whose figures it uses, and fails when that folder has no start-up file. One tone of 5 kHz at slow_cold then
  gave 4.8712 on transistors against 4.8778 from the model (extracted core).

Known-answer tests that could not fail
  The first hand-sum tests of the noise parts passed with the slips that they were written for (K3's kT/C counted
  twice, the resistor noise folded twice). Their powers are about 1e-14 V^2, under the absolute tolerance of 1e-12
  that ``pytest.approx`` allows unless told otherwise. These tests now set ``abs=0``, and each of the five slips
  (the hold's sinc dropped, K3's kT/C counted twice, OTA2's K4 K5 sign flipped in the noise referral, the resistor
  noise folded twice, the two OTA gains swapped) fails at least one test on a scratch copy.
