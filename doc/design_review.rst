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
       within 204 us of simulated time.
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
