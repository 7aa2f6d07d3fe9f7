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
     - K1/K4 = 5, nominal gain 4.99. The model is to compute the loss per corner.
     - Row ``gain``. Row ``model_agreement`` waits for the model (pending).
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
