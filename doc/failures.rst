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

Summing-node tracks over K3 and the S2 spine
  On the first drawn core an input step in mid-phi2 put 15.6 fF a side into INT2 before PHI2 fell, and K3's charge
  over a period was 1.5% below its charge from a step in phi1 (bench ``charges``, tt, extracted core). The summing
  node's met5 track crossed K3's plates on its way to the C_B units of the same row (extracted S3P to VG2N 21.2 fF),
  and the S2 spine, which is driven from VREF in phi2 and joins INT2 in phi1, ran beside S3's spine (8 fF), so S2
  took part of K3's charge at the PHI2E fall. With the zero at 167.1 kHz from that shortfall, the rows
  ``phi2_charge`` and ``zero_placement`` failed at every corner. The C_B units of K3's row now join the next row of
  their side through bridges, K3's spine lies outermost behind a VREF guard spine, and a VSS mesh fills the gaps:
  1.7 fF in phi2, and the period charge within 0.1% of the phi1 charge at the three corners.

C_A charged through the gaps by K1's tracks
  After the redraw, C_A carried 0.16% more charge per unit than K1, K3 and K5, which put the zero 0.08% below where
  the counts place it (bench ``charges``, tt, extracted core). The extraction coupled O1P to S1P by 10.3 fF: the S1P
  tracks cross C_A's units, and through every gap between tiles they saw the edges and full-height tabs of C_A's
  bottom plates. S1P joins VG1N in phi2, when INT1's output moves, so that coupling acts as part of C_A. Tabs only as
  tall as their via pads brought it to 8.9 fF, and the VSS mesh in the gaps to 6.7 fF (0.11%), which C_A's count
  of 117 takes into account.

Injection level read against ground
  The first injection bench judged the INT2 level's settling against its final value to ground, and found it
  settled only 1.2 us after INJ toggled (bench ``inject``, tt, extracted core). VREF itself, fed through 1 kohm,
  moves by up to 2 mV at every phase edge, and the tap follows it. The bench now reads each level against VREF
  inside the phi1 that takes its charge. With segments of 30 kohm the tap settled in 237 ns at slow_cold; segments
  of 20 kohm give 146 ns, for 1.5 uA from VREF while TEST is high.

OTA gain at full swing when hot
  At ff, 1.62 V and 125 C the OTA's open-loop gain was 46.0 dB with the outputs at VREF -+ 0.28 V and 58 dB at
  -+ 0.2 V, against 77 dB at tt (bench ``ota``, schematic). Both cascodes were in triode. The Sooch cells sat about
  140 mV above saturation cold and 250 mV hot, and the constant-gm reference doubled its current from slow_cold to
  fast_hot, so every device went into strong inversion when hot. A first redesign kept the reference and moved the
  cascode biases to diodes on res_high_po drops. Its margins tracked the saturation voltages at about twice their
  value, so no resistor held 60 to 100 mV at both ends, and the best split of the 0.44 V above OUTN at 1.62 V left
  71 dB with 61 degrees of phase margin (wide PMOS sources at L = 2 loaded the fold nodes). The reference's loop
  resistor is now n+ diffusion, whose steeper temperature coefficient holds the reference to 8.3 to 12.4 uA over
  the corners, the input pair is a standard device at L = 1 for output resistance, and the sources are pfet 24/1.5.
  The gain at -+ 0.28 V is now 71.5 dB at ff, 1.62 V, 125 C and at least 76.5 dB at the three sign-off corners, and
  rows ``ota_gain_swing`` and ``ota_gain_swing_hot`` hold it.

OTA speed with the extracted core's load
  The OTA and loop benches loaded each output with 30 fF, while the extracted core puts 360 to 600 fF a side on the
  outputs, depending on the phase, another 300 to 370 fF beside each feedback capacitor and 250 to 450 fF on the
  summing nodes. With that wiring the first OTA reached 10.9 MHz at slow_cold (bench ``ota``, schematic with the
  extracted core's capacitance), against the 10 MHz row. The tail now has 18 units (43 uA at tt) instead of 12 and the
  compensation is 6 Cu, which gives 12.6 MHz at slow_cold, 11.3 MHz at ss, 1.62 V, 125 C, and at least 68 degrees
  of phase margin in every phase (bench ``loop``).

Loop bench operating point at slow_cold
  With the new OTA the operating point of the loop bench failed gmin and source stepping at slow_cold, and ngspice
  went on from a state with two OTAs at the rail, so two cases printed no phase margin and the row judged the other
  two (bench ``loop``, schematic). The deck starts the operating point at VREF with ``.nodeset``, and a case whose
  crossing is not found now prints 0 degrees. The reference diode of the OTA also lost its cascode, which had
  closed a loop through the NMOS cascode bias; every mirror device sits at the sinks' drain voltage instead.

Swing gain read twice
  The OTA bench measured the gain at swing with ``meas`` under the figure's own name, so the log held the measured
  value and, when the swing check failed, also the 0 dB that replaces it, and the row saw both (bench ``ota``,
  ss, 1.62 V, 125 C). The deck now measures under another name and prints the figure once. The same check had
  compared the outputs with VREF -+ 0.28 V alone, which the bench's 5 mV of common-mode tie error at 125 C
  failed; it now checks the differential level within 5 mV and the common mode within 20 mV.

Output common mode in the CMFB's refresh phase
  With the new OTA the held output's common mode settled 6.4 mV above VREF at tt and 6.3 mV below at ff, 1.62 V,
  125 C, against 0.8 mV in the transfer phase (bench ``startup``, schematic). The sign followed the supply: the
  NMOS at CMC carried more channel charge at 1.98 V, and at tt, 1.62 V, 125 C the output-side switch's charge,
  dumped on its plate while the CMC side still conducted, reached CMC through the switched capacitor. The switches
  on the IBIAS and CMC side now open on the early phases, so the output side's charge stays on the floating
  plates, and the CMC switch is an NMOS with a half-size dummy on the complement. Bench ``startup`` leaves both
  integrators within 1.4 mV of VREF at the three corners and at 1.62 V, and row ``startup_cm_offset`` holds 5 mV.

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

Injection level at slow parts, 1.62 V and 125 C
  With 20 kohm segments the INT2 injection level took 202.9 ns to settle within 0.1% of its step at ss, 1.62 V,
  125 C with resistors and capacitors high (bench ``inject``, ``make crossings``, schematic beside the extracted
  core), against 200 ns. The tap's source resistance, about 5.4 segments, sets the time constant with the
  injection unit and its wiring. Segments of 15 kohm give 137 ns there and 81 to 104 ns at the three corners, for
  2 uA from VREF while TEST is high. Own row ``inject_settle_hot`` holds the case at 1.62 V and 125 C.

OTA bench stopped by one mismatch seed
  With mismatch seed 4 at slow_cold the OTA deck's supply-current transient stopped at a phi1 edge with a timestep
  too small (bench ``mismatch``, whole sign-off run), so the sample gave no figures and the three mismatch rows
  failed. The deck now runs that transient with Gear integration, which passes the edge (the same seed gives
  102.11 uA against the 102.11 uA that the stopped run had measured before the edge).

Model blind to the sampling skew
  The model sampled K1 and K3 from the anti-aliasing node at the same instant, PHI1E's fall, so it gave 93.4 dB
  for the sine at slow_cold against 81.9 dB on transistors (bench ``model``, extracted core). K1 takes its sample
  through its own and S1's switches, and K3 through its gate and OTA2's loop, so the two instants differ by several
  nanoseconds and the zero cannot cancel the node's motion between them. The model now takes each branch's
  instant from the skew bench, the mean of its two sides, and counts K3's S2 path from K3's instant. At slow_cold
  the bench puts K1 at -11.64 ns and K3 at -6.37 ns, and the model gives 85.8, 89.5, 85.9 and 77.0 dB for the sine
  and the square with its edges on the strobe, in mid-phi2 and at 328.125 ns, against 81.9, 88.7, 84.3 and 72.7 dB
  on transistors (bench ``model`` at slow_cold with each ripple case). The model reads high in every case, by
  3.9, 0.7, 1.6 and 4.3 dB, so ``model_notch`` misses its 3 dB for the sine and for the worst edge phase. With K1
  taken 3 ns earlier than the bench gives, 8.3 ns of skew, the same model lands within 0.7 dB of all four cases.
  The cause of the missing 3 ns is not found.

Zero row and model on different K3 charges
  Row ``zero_placement`` took K3's charge over the period after a mid-phi2 step, while the model takes K3's
  charge from a phi1 step and returns the S2 node's share from its sample at PHI2E's fall, and it printed its zero
  from the phi1 charge alone. At slow_cold the row read +0.0006% and the model -0.049% from the same charges log
  (bench ``model``, extracted core). Both now take the phi1 charge with the S2 path: the row with the S2 node's
  sample half a period after K3's, and the model with PHI2E's fall after K3's instant (382 ns). They read -0.0210%
  and -0.0206%, and the zero is the deepest point of the notch, since the S2 term leaves no exact zero on the unit
  circle.

Cascode-bias drops blind to the resistor corners
  The OTA's cascode-bias drops and the bias block's cascode drop were res_high_po, while the reference current is
  set by n+ diffusion, so each drop followed the ratio of the two sheets, which the kit's resistor corners never
  move apart. With the poly sheet at its low end and the diffusion sheet at its high end at 1.62 V and 125 C, the
  OTA's gain at VREF -+ 0.28 V was 69.2 dB at ss and 69.1 dB at ff, its PMOS sources sat 53 mV above saturation, and
  at ff its unity-gain frequency was 9.97 MHz (bench ``ota`` with ``poly_end = -1``, schematic). Every drop that
  follows the reference current is now n+ diffusion of the loop resistor's width, and ``make crossings`` runs the
  OTA bench with the two materials apart both ways round: at least 71.1 dB, 10.9 MHz and 108.9 mV there.

Sources' margin over temperature with n+ diffusion drops
  A diffusion drop carrying the constant-gm current grows about in proportion to absolute temperature, faster than
  the PMOS sources' saturation voltage. With the drops at their former resistance the sources sat 60.6 mV above
  saturation at slow_cold and 108.6 mV at ff, 1.62 V, 125 C, and 123 mV at fast_hot (bench ``ota``, margin against
  the model's vdsat). With the cold margin held near 60 mV, every variant tried left 99 to 112 mV at ss, 1.62 V,
  125 C: PMOS bias diodes from 2 to 48 um wide, a body tie of the diodes to their sources, and sources 48 or 96 um
  wide, whose fold-node capacitance cost up to 0.6 MHz at ss and 125 C. The sources now sit 63 mV above saturation
  at slow_cold and up to 112 mV at 1.62 V and 125 C, where the PMOS cascodes keep at least 93 mV. At 1.62 V and
  125 C the source and the cascode share about 220 mV above their saturation voltages at +0.28 V, so they can't both
  stay under 100 mV there.

Unity-gain frequency with the loop resistor 10% high
  With the diffusion drops and the former reference, the OTA reached 10.3 MHz at slow_cold and 125 C with the
  diffusion sheet 10% above the corner's (bench ``ota``), short of 10.5 MHz, 5% above its row. The loop resistor is
  4% shorter, which raises the reference by 5% to 10.6 uA at tt, gives 10.7 MHz there and 208 uA of supply current
  at tt (bench ``supply``), and own row ``ota_gbw_hot_loop_high`` holds it.

Bias mirror margin with a diffusion cascode drop
  With the bias block's cascode drop in n+ diffusion at its former resistance, the mirror sat 41 mV above saturation
  at slow_cold, against 61 mV with res_high_po (bench ``bias``). A 400 um drop gives 63 mV at slow_cold and 145 mV
  at fast_hot.

Bias output sweep from a false state
  The bias bench's dc sweep of the IB1 pin converged to a state with the cascode bias line away from its operating
  point, and gave 12.8 uA at the pin against 10.1 uA in an operating point at the same pin voltage (13.3 and 10.6 uA
  with the diffusion cascode drop, with the line near 0 V), so its regulation figure came from a state that the
  circuit is not in (bench ``bias``, tt). The bench now steps the pin through operating points: 0.14 to 0.23% at the
  three corners, against 0.14 to 0.25% for the former circuit.

Resistor sheet override lost in ngspice
  A plain ``.param sw_rdn = 108`` after the kit's corner file left the n+ diffusion sheet at the corner's value,
  because ngspice sets the parameters that hold a random function, as the kit's sheets do, after the plain ones. The
  OTA bench repeats the kit's random term in each override, and prints the two sheets that it used.

OTA bench transient stopped before any phase edge
  With the diffusion drops the OTA bench's supply-current transient stopped with a timestep too small within 25 ps
  of its start at ss, 1.62 V, -40 C with resistors low (bench ``ota``, ``make crossings``), although nothing in it
  switches before 370 ns. A tighter reltol or a larger gmin only moved the stop to fast_hot, or to slow_cold at
  125 C with the diffusion sheet 10% high, and with both the former circuit stopped at all three corners. The
  transient does not need the bench's 1 F drive capacitors, and with them at 1 nF every run passed and gave the same
  current to seven digits where both ran.

K1 and K3 sampled at different instants
  The notch at fclk/8 fell to 73.2 dB at slow_cold with the square ripple's edges 340 ns after phi1 starts, against
  88.7 dB with the edges on the strobe. The skew bench, which ramps the input into the closed loops, put K1's sample
  at -2.5, -11.6 and -1.0 ns and K3's at -5.1, -6.4 and -4.7 ns from CLK's rising edge at tt, slow_cold and
  fast_hot (bench ``skew``, extracted core). K1's lag came from its own and S1's switches and followed the
  transistors by 10 times over the corners, while K3's came from OTA2: the summing node's error at PHI1E's fall
  leaves not only K3 but also K5 and K6, whose plates open with S2, and those carry 4.6 times K3's capacitance. With
  an ideal OTA2 K3 lagged by 0.2 ns only. K1's input and S1 switches are now eight times wider, in 8 um fingers, and
  K1 takes its lag from poly and MIM, which follow the corners nearly as OTA2 does. A single 2.3 kohm resistor in
  K1's input gave -5.07 / -7.10 / -4.03 ns for K1 against -5.10 / -6.38 / -4.69 ns for K3, and 80.7, 81.0 and
  80.7 dB at tt, slow_cold and fast_hot with the edges at 340 ns (bench ``ripple`` with that edge, extracted core).
  K3's lag builds up in about 12 ns after the input starts to move, K1's in 6 ns through one resistor, so 14 of
  K1's 30 units now sample through a 10.9 kohm resistor and 16 through a wide gate, which brings K1's build-up to
  K3's: ramps that start 15, 35 and 150 ns before the sample give K1 and K3 within 0.08 ns at tt. The sine then
  reads 93.9 dB at slow_cold (81.9 before). The late edges stay near 81 dB at every corner with a skew of 0.1 ns,
  with tolerances of 1e-4 as with the defaults, and a square of half the size reads 2.4 dB deeper, so part of that
  floor grows with the ripple. Its cause is not found; see the pending list.

Model against the late ripple edges
  With each branch at its own instant the model meets the transistors within 3 dB for the square with its edges on
  the strobe and in mid-phi2, but not for the square with its edges at 328 ns, where the node still moves at the
  sample: 87.0, 91.3 and 91.2 dB against 80.8, 80.9 and 81.2 dB on transistors at slow_cold, tt and fast_hot
  (bench ``model`` with ``ripple_case = 3``, extracted core). Three attempts were made. Instants from one input
  moving at a time left the model 4.3 dB high on the former core. Instants from both inputs moving, as the ripple
  moves them, agree with the one-input ones within 0.5 ns and leave the model high. Matching K1's build-up to K3's,
  above, moved the transistors by under 1 dB at those edges. On the strobe samples the transistors differ from the
  model by a square of about 10 uV in phase with the ripple, which a sampled model with lags and the hold's
  feedthrough does not give. The sine at fast_hot reads 102.4 dB on transistors against 92.9 dB in the model, whose
  own zero placement sets its floor there. Row ``model_notch`` stands in the pending list with these figures. The
  mismatch rows take each seed's worst phase through this model, so at those edges they read high by as much.

Sign-off run past the two hours of CI
  The whole sign-off of commit 1132240 did not end within CI's two hours. A run of it on 8 cores beside nothing else
  showed why (stopped after 50 minutes, with 24 of 30 mismatch seeds done). Eight ngspice runs side by side each
  take about twice as long as one alone, and a ripple or step transient of the whole filter took 11 to 14 minutes.
  Every run of the model bench, one for the step and one for each of the four ripple cases at each corner, ran all
  seven block decks again, 8.8 minutes of them. The clock generator's deck alone took 3.4 minutes, because its
  edges need steps of 0.1 ns (steps of up to 1 ns moved the non-overlap by 0.8 ns at tt, so they were kept). Every
  mismatch seed ran the same seven decks, and the ripple bench ran cases 0, 2 and 3 that the model bench ran again.
  Now the runs of the model bench at one corner compute the block figures once and share them through a file that
  is keyed on the header, cells and decks: the run that claims it first computes them before its transient and the
  others read them after theirs, and a run that finds none computes its own, so no figure depends on the order in
  which runs end. The attenuation rows of cases 0, 2 and 3 read the model bench's transistor ripple runs. Each
  mismatch seed runs the charges and skew decks and both OTAs' gains with its own mismatch, and shares the clock
  generator's, switch, hold, anti-aliasing and OTA-bandwidth figures of one run with mismatch off. Over the 17
  seeds of that stopped run whose every deck had its own mismatch, taking those five decks' figures at nominal moved
  a seed's attenuation by at most 0.022 dB and its gain by at most 0.00023. The skew deck stays with each seed,
  because mismatch moves K3's instant over 0.85 ns and the seeds' attenuation over 83.8 to 88.5 dB with it.
  Start-up at 1.62 V no longer runs again at slow_cold, whose supply is 1.62 V already.

Skew deck without an operating point at one mismatch seed
  At slow_cold mismatch seed 19 the skew deck's operating point failed in direct Newton, in gmin stepping and in
  source stepping, and ngspice fell back to a transient operating point, which the deck runner takes as a failed
  run (CI run of commit ce681d3). More steps (500 Newton iterations, 50 gmin and 50 source steps) made that seed
  converge, but the fixed gmin steps replace ngspice's dynamic gmin stepping, which the deck needs at tt, and tt then
  fell back to a transient operating point as well. The deck now shunts every node by 1 Tohm, which a node's
  charge feels as 0.75 aC over a clock period at 0.9 V. With it both seed 19 and tt converge, K1's and K3's instants
  at tt move by under 0.03 ns, and on seed 19 the shunt, the fixed steps and the transient operating point gave
  instants within 0.05 ns of one another, because the deck's 1.75 us of settling before the measured phase removes
  the starting state.
