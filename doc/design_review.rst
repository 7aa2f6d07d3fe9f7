Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the
plan alone. A second set of cases, found by reading the plan and the specification, followed once the first circuits
were running. Each row gives the failing case, its severity, what was done, and the run that now covers it. Runs are
named by their bench in ``signoff/blellip.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A K1 branch of 29 units gives 29/6 = 4.83 or 29/5 = 5.80, outside 4.90 to 5.10, because K1 and K4 share INT1
       and the DC gain is their ratio of unit counts.
     - serious
     - K1 is 30 units and K4 is 6 (``circuits/core.spice``), so K1/K4 = 5 exactly. The test step becomes VREF/30.
     - Row ``gain`` (bench ``step``) at every corner. Unit counts are written beside each capacitor.
   * - 2
     - The designed input loss is about 0.16%, not 0.5%. A K1/K4 of 5.025 would put the gain 0.35% high and use most
       of the model-agreement limit.
     - moderate
     - K1/K4 = 5, nominal gain 4.99. The model computes the loss at each corner: 0.16% to 0.29% with the
       extracted K1 branch of 1.67 pF a side at tt (bench ``model``, CI run of commit d8ed5b9), above the estimate,
       and the gain rows keep their margin.
     - Row ``gain``, and row ``model_agreement`` (bench ``model``), which compares the model's DC gain with a
       transistor step at each corner.
   * - 3
     - The 166.7 kHz figure was taken on strobe samples, not on the continuous output that the specification names.
     - serious
     - Bench ``ripple`` takes the DFT of the continuous differential output over exactly 96 clock periods after
       100 us, against the same run's DC gain, and prints the strobe-sample figure beside it. INT2 takes its charge at
       the start of phi1 with equal phases, so its hold is centred on the strobe.
     - Row ``atten_166k`` at every corner (``ripple.atten_db``), with ``ripple.atten_strobe_db`` printed.
   * - 4
     - A 1.0 kohm anti-aliasing resistor exceeds 1 kohm at the high-resistance corners.
     - moderate
     - About 805 ohm a side (w = 2.85 um, l = 5.8 um of res_high_po) with 100 pF differential.
     - Own rows ``aa_resistance`` and ``aa_corner`` (bench ``aa``) at every corner.
   * - 5
     - The switches sit near threshold at VREF at ss, 1.62 V, -40 C, and a gate sized at tt can reach tens of kohm.
     - serious (estimate)
     - Transmission gates of nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 8/0.35, sized from a sweep at slow_cold. Width
       alone holds the budget (3.4 kohm at worst, bench ``switch`` at slow_cold on the schematic), so no deep n-well
       is needed.
     - Own rows ``switch_ron`` at every corner and ``switch_ron_low_supply`` at 1.62 V at every corner, which covers
       fast and hot at low supply (bench ``switch``).
   * - 6
     - The test-mode run was about twice the longest budgeted transient.
     - moderate
     - TEST rises at 10.5 us together with a normal-path step, and the two paths are separated by superposition
       within 214 us of simulated time.
     - Bench ``testmode`` run time, printed by signoff.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The test path had no transmission zero. The injected charge entered INT1 only, so the tester would see the
       denominator's 39.6 dB at fclk/8 instead of the normal notch, and a DC gain comparison cannot show it.
     - serious
     - An unswitched injection pair into INT2 (``xcj3p``, ``xcj3n``), driven from the same injection levels and
       sized 7/30 of a unit, the ratio of K3 to K1. Both paths now have the numerator K3 z^2 + (K1 K5 - 2 K3) z + K3.
     - Bench ``testmode`` prints ``step_match_pct``, the largest difference of the normalised step responses of the
       two paths over 64 strobes, beside ``gain_match_pct``.
   * - 2
     - Start-up was shown only with a 10 us ramp, which can start a constant-gm loop through its capacitances alone.
     - moderate
     - Bench ``startup`` also starts the bias block from its held zero-current state on a steady supply, at every
       corner. A start-up device removed in a scratch copy fails the row at every corner.
     - Row ``startup``, all three printed times.
   * - 3
     - No STROBE edge was tied to the end of phi1, where the output is valid.
     - moderate
     - phi1 is high while CLK is low. STROBE falls on the CLK rising edge that ends phi1, where the tester samples,
       and INJ toggles on the next CLK falling edge, which starts phi1.
     - Bench ``testmode`` prints ``strobe_lag_ns`` and ``inj_lag_ns``, the delays after those clock edges.

Review of the first circuit
---------------------------

The first circuit was read as a design review, its blocks were run at five crossing corners, and an ideal charge
model of its core was built from the unit counts. The fix for the two serious ripple findings changed the
architecture, so the change was reviewed again by a reviewer with no part in it (findings 11 and 12).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The notch held for a sine ripple but not for the Hall plate's square ripple. The unswitched K3 passed the
       input to the output between strobes, and the square's 7th and 9th harmonics folded onto 166.7 kHz: 54.9 dB
       with the square's edges on the strobe in an ideal charge model of the first core.
     - serious
     - K3 and the INT2 injection capacitor join INT2 through a gate closed in phi1 and opened by the early phase, on
       the summing-node side. A track-and-hold closed in phi2 drives OUTP/OUTN, with the comparator load on the held
       node.
     - Row ``atten_166k``: bench ``ripple`` prints ``atten_db`` for the sine, the square with its edges on the strobe
       and the square with its edges in mid-phi2, every corner. The crossings table (``make crossings``).
   * - 8
     - The output fell about halfway to zero for 80 ns at the start of every phi1, which a continuous comparator
       with hysteresis would see, and the continuous DC gain read 1% under the strobe gain.
     - serious
     - The output hold of finding 7 keeps OUTP/OUTN through phi1. OTA2's CMFB transfers in phi1, while the hold is
       open, so its charge sharing does not reach the output either.
     - ``ripple.dc_gain`` (continuous, free of the filter's offset) against ``step.gain`` (strobes), printed at every
       corner. The settled output over two clock periods is plotted from the step bench.
   * - 9
     - Multi-unit MIM instances carried ``m`` and no ``mult``, so a group of 118 units varied with the sigma of one
       unit in the kit's models.
     - moderate (pessimistic)
     - Every multi-unit MIM instance carries ``mult`` equal to ``m``. The drawn core keeps each unit as its own
       device.
     - Rows on the spread of one unit and of a 118-unit group over 30 seeds (bench ``mimscale``), and the mismatch
       bench on the extracted core.
   * - 10
     - The clock generator's bench loaded the complementary phases with about 211 fF against about 360 fF in the
       circuit.
     - minor
     - The bench loads the phases with the core itself, which is the extracted core once drawn, and the top
       level's wire loads on the phase lines.
     - Rows ``nonoverlap`` and ``phase_loss`` (bench ``nogen``).
   * - 11
     - The hold gate's channel charge is a gain error of about 1% with the core's 4/0.15 and 8/0.35 gate into
       1 pF.
     - serious
     - A hold gate of nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 1/0.35 into 2 pF: +0.054 to +0.106% at tt, slow_cold
       and fast_hot (bench ``hold``, schematic). The hold is exempt from the 9 tau rule, because INT2 is frozen
       while it tracks.
     - Own row ``hold_charge`` (at most 0.15% either way, bench ``hold``) at every corner, and row ``gain``.
   * - 12
     - The tester reads the previous sample at the strobe, and a STROBE fall anywhere up to 20 ns passed the old row
       while landing in the hold's charge sharing.
     - minor
     - The read at strobe k is y(k-1), as the README says. STROBE must fall before phi2 rises.
     - Own row ``strobe_timing`` tightened to at most 3 ns after the CLK rising edge, inside the 3 ns least
       non-overlap (row ``nonoverlap``). Bench ``testmode`` also prints ``strobe_lead_ns``, phi2's rise after each
       STROBE fall.
   * - 13
     - A tester that powers the part with TEST already high and CLK running finds INJ and STROBE unknown for as long
       as TEST stays high, because TEST low was the sequencer's only clear. The count corrects itself within 128
       clocks, but INJ's polarity stays undefined.
     - moderate
     - The sequencer takes an active-low power-on reset, ``por_n``, from the chip's power-on reset, and is cleared
       while TEST is low or ``por_n`` is low.
     - Bench ``logic`` (row ``logic_bench``): reset cases ``test_high_at_power_up`` and ``reset_while_counting``
       in Icarus, and the cocotb test ``power_on_reset_while_counting``.

Review of the signed-off filter
-------------------------------

The signed-off filter, with its core drawn and extracted, was read as a design review: netlists, benches, the drawn
core and its extraction, the model, the logic and the documents. Its benches were run on the extracted core at the
three corners and at ss and ff with 1.62 V and 125 C. Figures below come from the whole sign-off run of commit
1c986bb (core extracted, other blocks as schematics) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - INT2's summing-node tracks ran over K3's floating plates (S3P to VG2N 21.2 fF), so an input step in mid-phi2
       put 15 fF a side into INT2 before PHI2 fell, and the hold passed it on: 71.6 dB at fclk/8 at fast_hot.
     - serious
     - The C_B units of a row that holds K3 join the next row of their side through bridges, K3's spine lies
       outermost behind a VREF guard and a VSS mesh fills the gaps between tiles. The extracted S3 to VG2 coupling
       is 2.7 fF, the phi2 charge 1.7 fF a side, and the notch 81.9 to 94.8 dB over the three ripple cases and
       corners.
     - Own row ``phi2_charge`` (at most 5 fF, bench ``charges`` in ``signoff/core.toml``), row ``atten_166k`` and own
       rows ``atten_166k_margin`` (at least 80 dB, bench ``ripple``) and ``atten_166k_margin_cases`` (the model
       bench's transistor ripple runs).
   * - 15
     - The S2 spine beside K3's node is driven in phi2, so 1.65% of K3's charge was taken at the PHI2E fall.
     - moderate
     - The VREF guard spine between S2 and S3 leaves 0.45 fF. K3's charge per period is within 0.1% of its charge
       from a phi1 step.
     - Bench ``charges`` prints K3 from a phi1 step and from a phi2 step; own row ``zero_placement``.
   * - 16
     - The model took the notch on phi1 samples, so it read 83 to 89 dB where the transistors gave 71.6 to 76.7 dB,
       and the mismatch rows used a reduced transfer.
     - serious
     - The charges bench measures K3 from a phi1 step, the charge per period from a phi2 step and the phi2
       feedthrough. The model carries the S2 path and the held-output term and judges the three ripple cases in the
       time domain from the bench's start state. The mismatch bench uses the whole transfer. The model lies 0.73,
       2.76 and 0.80 dB from the transistors at tt, slow_cold and fast_hot (square ripple with its edges on the
       strobe).
     - Own row ``model_notch`` (at most 3 dB, bench ``model``), rows ``mismatch_gain`` and ``mismatch_atten`` and own
       row ``mismatch_atten_margin`` (at least 80 dB over 30 seeds).
   * - 17
     - The zero sat at 165.96 kHz, because a = 2 - (30/118)(16/7) = 1.4189, and K3's extracted units carried 1.35%
       less charge than the other branches'.
     - moderate
     - After the redraw K3's charge per unit matches the other branches', and C_A of 117 units puts the zero within
       0.008% of fclk/8 at every corner on the extracted charges.
     - Own row ``zero_placement`` (within 0.05%, bench ``charges``) and row ``atten_166k``.
   * - 18
     - The OTA's open-loop gain fell to 58 dB at +-0.2 V a side and 46 dB at +-0.28 V at ff, 1.62 V, 125 C, because
       the Sooch cascode biases did not track temperature.
     - moderate
     - Cascode biases from diodes on res_high_po drops, a bias reference whose n+ diffusion loop resistor holds its
       current to 8.3 to 12.4 uA, an input pair of standard devices at L = 1. The gain at +-0.28 V is 76.5 dB or
       more at the three corners and 71.5 dB at ff, 1.62 V, 125 C.
     - Own rows ``ota_gain_swing`` and ``ota_gain_swing_hot`` (at least 70 dB, bench ``ota``).
   * - 19
     - The OTA and loop benches loaded each output with 30 fF against about 385 fF in the extraction.
     - moderate
     - Both benches carry the extracted core's capacitance on outputs, summing nodes and beside each feedback
       capacitor. The tail has 18 units and the compensation 6 units: 12.6 MHz at slow_cold and at least 68.4
       degrees of phase margin.
     - Rows ``ota_gbw``, ``ota_gbw_hot``, ``stability`` and ``stability_cm``.
   * - 20
     - The start-up row measured a standing offset: the held output's common mode settled 9.2 to 9.6 mV above VREF
       at fast_hot against a 10 mV band.
     - moderate
     - The CMFB's IBIAS- and CMC-side switches open on the early phases, with a half-size dummy at CMC. The settled
       common modes lie within 1.6 mV of VREF. The start-up measure judges settling against each quantity's own
       final value, checks the held differential output too, and reports the offset apart.
     - Own row ``startup_cm_offset`` (within 5 mV) and rows ``startup`` and ``startup_low_supply``.
   * - 21
     - The INT2 injection was one 2.3 um square, 0.217 to 0.248 of a unit against 7/30, so the test path's zero sat
       at 160.6 kHz (62 dB), and its levels were single-sided and referenced to VSS.
     - moderate
     - The INT2 injection is one whole unit a side on its own levels, which step differentially by 7/30 of VREF
       about VREF from a divider of 30 equal poly segments that draws current only in test mode. The injection
       charges stand in the K1 to K3 ratio, and the test path's notch is 86.7 to 89.5 dB on the extracted charges.
     - Own rows ``test_notch`` (bench ``charges``), ``inject_settle``, ``inject_settle_hot`` and ``inject_tap``
       (bench ``inject``), and rows ``test_gain_match`` and ``test_step_match``.
   * - 22
     - ``make sim`` stopped on a fresh clone, because its target did not draw the core.
     - moderate
     - ``make sim`` depends on the layout. The README gives the Python version and the run times.
     - ``make sim`` on a fresh clone of commit 1c986bb with an empty HOME: 2 min 56 s.
   * - 23
     - The ripple bench ran its three cases in one process, about 15 minutes on one thread, and passed signoff's
       30-minute limit on a loaded machine.
     - moderate
     - One case a run, selected by ``ripple_case``; each takes about 2 minutes on one thread.
     - Run times printed by signoff in CI.
   * - 24
     - POR_N did not clear the injection levels, while the datasheet said it did.
     - minor
     - The datasheet now says what happens. POR_N only clears the sequencer, which holds INJ low, so with TEST high
       the levels stay at their INJ-low state.
     - Bench ``testmode`` holds POR_N low across TEST's rise and prints ``por_injection_pct``, the share of the
       injection that acts while POR_N is low (103% at tt).
   * - 25
     - The model's tests passed with five planted slips.
     - minor
     - Known-answer tests for the hold's sinc, K3's kT/C counted once, OTA2's K4 K5 sign in the noise referral,
       the resistor-noise folding and the order of the two OTA gains, each shown to fail on a copy with its slip.
     - ``tests/test_model.py`` and ``tests/test_noise.py``.
   * - 26
     - ``make response`` stopped at slow_cold with "Pclm is not positive", because it ran ngspice without signoff's
       start-up file.
     - minor
     - The response command runs through the sign-off run's start-up file and covers the three corners.
     - ``make response`` at tt, slow_cold and fast_hot.
   * - 27
     - The smallest non-overlap, 3.70 ns, was at ff, 1.98 V, -40 C with capacitors low, which no row reached.
     - minor
     - Own row at that case: 3.72 ns.
     - Own row ``nonoverlap_fast_cold`` (at fast_hot with temp = -40).
   * - 28
     - XP ran beside O2N on the bus (23.6 fF against 7.0 fF for XN to O2P).
     - minor
     - VREF runs between the input and OTA2's outputs on the bus and in the spines: 2.2 and 2.4 fF.
     - Rows ``atten_166k`` and ``atten_166k_margin_cases``.
   * - 29
     - With VREF present before VDD rises, about 0.3 mA flowed from the VREF pin through forward-biased junctions.
     - minor
     - The start-up bench has a case with VREF first. The current is limited only by VREF's source, 59 to 293 uA
       through 1 kohm, and the datasheet states the sequencing.
     - Bench ``startup`` (``vref_first_ua``), rows ``startup`` and ``startup_cm_offset``.

Review of the repaired notch and blocks
---------------------------------------

The filter with its redrawn core was read again, with transistor runs beyond the benches (edge phases of the square
ripple, tones, overload) and an ideal sampled model with a skew between K1's and K3's samples. The change that
followed, the sampling-skew and bias-material sections of the plan, went to one more reviewer (rows 49 to 53).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The notch depended on the phase of the square ripple's edges. At slow_cold edges 340 ns after phi1 starts
       gave 73.2 dB against 88.7 dB on the strobe, and no bench case held the worst phase.
     - serious
     - K1 takes its lag from poly and MIM through wide switches, 14 of its units behind a resistor, so that its
       instant and build-up follow K3's (see the failure note "K1 and K3 sampled at different instants"). The
       ripple bench gains case 3, the square at the phase that the model's sweep finds worst at slow_cold.
     - Own row ``sampling_skew`` (bench ``skew``), rows ``atten_166k_cases`` and ``atten_166k_margin_cases`` with
       ``ripple_case = 3`` (the model bench's transistor ripple run of that case).
   * - 42
     - The model sampled K1 and K3 at one instant, so it read the sine 11.5 dB above the transistors at slow_cold,
       and ``model_notch`` judged one case only.
     - serious
     - Each branch at its own instant from the skew bench, a sweep of 16 edge phases, one ripple case a model run
       and a ``model_notch`` row a case.
     - Row ``model_notch`` (bench ``model``), which stands in the pending list for case 3 and for the sine at
       fast_hot.
   * - 43
     - The cascode-bias drops were poly against a diffusion reference, so poly low and diffusion high left
       69.4 dB at swing and PMOS sources 43 mV from saturation.
     - serious
     - Every drop that follows the reference current is n+ diffusion of the loop resistor's width.
     - ``make crossings`` runs the OTA bench with the two materials at opposite ends, both ways round.
   * - 44
     - The zero row took K3's charge per period and the model its phi1 charge with the S2 path.
     - moderate
     - Both take the phi1 charge with the S2 path.
     - Row ``zero_placement`` (bench ``charges``) and ``tests/test_charges.py``.
   * - 45
     - A flipped sign of the held output's feedthrough passed every model test.
     - moderate
     - A known-answer test of one mid-phi2 step checks its sign and size, and a known skew checks the notch
       against a closed form.
     - ``tests/test_model.py``.
   * - 46
     - The documents misled an integrator: STROBE as the sampling reference, no interface figures, every block
       said to be drawn, plots without limits, stale notch figures.
     - moderate
     - One interface table with the sampling instant from CLK, the drawn and schematic blocks listed, limits on
       the plots, figures from the runs they name.
     - ``doc/datasheet.rst``, read after it was regenerated.
   * - 47
     - The bias block had no row, and GBW kept 1.6% of margin with the loop resistor 10% high.
     - minor
     - Own rows on both reference currents at every corner; the loop resistor 4% shorter.
     - Rows ``bias_ib1``, ``bias_ib2`` and ``ota_gbw_hot_loop_high``.
   * - 48
     - K3's own gate coupled 2.1 fF into INT2's summing node, most of the phi2 charge.
     - minor
     - None: the phi2 charge is 1.7 fF against its 5 fF row, and K3's node was not redrawn.
     - Own row ``phi2_charge`` (bench ``charges``).
   * - 49
     - A ramp on the core alone cannot see OTA2's share of K3's lag.
     - serious
     - The skew bench closes both integrators' loops with the real OTAs.
     - Bench ``skew``.
   * - 50
     - Switch sizing alone cannot hold 1.5 ns at both ends of the corners, because the switches' share falls to
       about a seventh at fast_hot while OTA2's falls only to about 0.8.
     - serious
     - K1's switches are eight times wider and its lag comes from poly and MIM, which follow OTA2's speed over the
       corners within about 10%.
     - Own row ``sampling_skew`` at every corner and bench ``skew`` in ``make crossings``.
   * - 51
     - Four transistor ripple cases in one model run would take about 13 minutes.
     - moderate
     - One ripple case a model run, and the step only in the run without a case.
     - Run times printed by signoff in CI.
   * - 52
     - The injection branches carry no ripple, so holding them to the skew budget costs for nothing.
     - minor
     - The budget is K1 against K3 only.
     - Own row ``sampling_skew``.
   * - 53
     - n+ diffusion drops grow by about 9% at 125 C and take about 13 mV from the PMOS cascodes at +0.28 V.
     - minor
     - The materials crossing prints the cascodes' and sources' margins.
     - ``make crossings`` and row ``ota_gain_swing_hot``.
