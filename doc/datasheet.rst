blellip datasheet
=================

blellip is the switched-capacitor read-out filter of a chopper-stabilised Hall switch, on SKY130 1.8 V devices. It
takes the demodulated, fully differential Hall signal, amplifies it by an untrimmed 5, limits the band with a
second-order low-pass at 15 kHz, and places a transmission zero at fclk/8 = 166.7 kHz, where the spinning-current
offset ripple sits. Its held differential output drives the comparator that follows.

The filter is a low-Q Fleischer-Laker biquad on two fully differential folded-cascode OTAs with switched-capacitor
common-mode feedback. Every capacitor of the biquad is a whole number of 5 um x 5 um MIM units, so the gain
(K1/K4 = 30/6) and the angle of the zero pair are ratios of unit counts. The input branch K3 reaches the second
integrator only in phi1, and a track-and-hold closed in phi2 drives OUTP and OUTN, so the output is a zero-order
hold of the filter's samples whatever the shape of the ripple.

Block diagram
-------------

::

   Hall signal        blellip
   500 ohm a side  +---------------------------------------------------------------------+
   --INP/INN------>| aa_filter --XP/XN--> core: K1, K3 --> INT1 --> INT2 --> track-and-  |--OUTP/OUTN-->
                   | 805 ohm,             switches,        OTA1     OTA2     hold (phi2) |   comparator
                   | 100 pF               unit capacitors  (core drawn and extracted)    |   200 fF a side
   --CLK---------->| nogen: phi1, phi2, early phases and their complements               |
   --TEST, INJ---->| inject: injection levels into both integrators                      |
   --VREF--------->| bias: constant-gm reference for both OTAs                           |
                   +---------------------------------------------------------------------+
   sequencer (logic): CLK, TEST, POR_N --> INJ, STROBE

The design target is

.. math::

   H(z) = G \cdot \frac{z^2 - a z + 1}{2 - a} \cdot \frac{D(1)}{D(z)}, \qquad
   G = 5,\; a = 2\cos(\pi/4),\; D(z) = z^2 - 1.8807 z + 0.8865,

an analog pole pair at 16.6 kHz with a Q of 0.65, mapped by z = exp(sT). The unit counts (C_A 117, K1 30 in groups of
14 and 16, K4 6, C_B 125, K5 16, K6 16, K3 7) put the zero pair 0.027% above fclk/8 with ideal units. On the
extracted core's charges it lies within the core's ``zero_placement`` row, whose figure at each corner is in the
results below. The DC gain is (K1/K4)(1 - L), where L is the designed input loss of the anti-aliasing filter,
0.16% to 0.29% over the corners (CI run of commit ce681d3).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - Differential input with its common mode at VREF, from a source of up to 500 ohm a side. Full scale is
       +-80 mV differential with up to 20 mV of clock-locked ripple.
   * - OUTP, OUTN
     - out
     - Held differential output, common mode near VREF, for a comparator of about 200 fF a side.
   * - VREF
     - in
     - 0.9 V reference, through up to 1 kohm.
   * - CLK
     - in
     - 1.333 MHz, 50% duty. phi1 is high while CLK is low.
   * - TEST
     - in
     - High for test mode. Low clears the sequencer, holds every injection level at VREF and turns off the
       injection divider.
   * - INJ
     - in
     - Injection polarity, from the sequencer.
   * - POR_N
     - in (sequencer)
     - Active-low power-on reset from the chip. Low clears the sequencer, which holds INJ low. It does not reach
       the filter.
   * - STROBE
     - out (sequencer)
     - High for the last clock period before each INJ toggle in test mode. It stays low while TEST is low.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock frequency
     -
     - 1.333 MHz
     -
   * - Clock edges (through 200 ohm)
     -
     - 1 ns
     -
   * - Differential input
     - -80 mV
     -
     - +80 mV
   * - Input source resistance a side
     -
     - 500 ohm
     - 500 ohm
   * - Load a side
     -
     - 200 fF
     - |largest_load|

Clocking and reading the output
-------------------------------

Drive CLK with a 50% duty square wave. The clock generator makes two non-overlapping phases, phi1 while CLK is low
and phi2 while CLK is high, each with an early copy that opens the summing-node switches first.

The input branches take the input at the end of phi1, a few nanoseconds before the rising edge of CLK, when the
early phase opens their right plates. K1 and K3 take it at the same effective instant within the 1.5 ns of the
``sampling_skew`` row, so the zero pair at fclk/8 removes the ripple whatever its shape. The ``skew`` bench prints
both instants against the CLK rising edge: at tt they lie 4.81 ns (K1) and 4.91 ns (K3) before it with both inputs
moving apart (CI run of commit ce681d3, extracted core).

The second integrator settles to sample y(k) in phi1, and OUTP/OUTN take it when phi2 rises, one non-overlap after
the CLK rising edge, and hold it until the next phi2. In normal operation you read the output at the CLK rising edge
that ends phi1, or anywhere in phi1 while the hold is open. The value you read at CLK rising edge k is y(k-1), so
the output lags the filter by one clock period. While the hold tracks, at the start of phi2, the output moves by
about 0.5 mV, and then it stays flat through phi1, as the plot of the settled step response at tt shows.

STROBE runs only in test mode. It falls within 3 ns of the CLK rising edge that ends phi1, before phi2 rises, so a
tester that samples on its falling edge reads the same value.

.. image:: output_periods.png

Interface
---------

The tables below give what the filter needs from the blocks around it and what it gives them. ``make interface``
(``blellip/interface.py``) generates them outside CI from runs of the whole filter on transistors, with the core as
its extracted layout and the other blocks as schematics with estimated wire loads, at tt, slow_cold and fast_hot. The
tables' titles name the commit. Each row names its run: one of the decks ``benches/interface_*.sp``, which use the
sign-off benches' fixture (500 ohm a side, CLK through 200 ohm with 1 ns edges, VREF through 1 kohm and 200 fF a side
on the output), or a sign-off bench run alone with ``signoff sim``. The hold and kick-back bands are the ones that
``blellip/interface.py`` names: the hold counts as settled when it leaves at most 1% of its step at the end of phi2,
and a read error of 0.4 mV (0.1% of the 400 mV full scale) is taken as tolerated.

``make interface`` has run on this design at tt only (commit 8d3a5e0), so ``doc/interface.rst`` is not written yet
and its tables are not included here. The table below gives the tt figures of that run, read from its records with
``blellip/interface.py``. Where the paragraphs after it cite a table, slow_cold and fast_hot are not measured on the
present design.

.. list-table:: Interface at tt, make interface on commit 8d3a5e0, transistors with the extracted core
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - tt
     - Run
   * - Switched input capacitance, P and N side
     - 2.34 and 2.17 pF
     - ``interface_input.sp``
   * - Static input capacitance, P and N side
     - 206.4 and 203.0 pF
     - ``interface_input.sp``
   * - Average VREF current
     - -0.002 uA
     - ``interface_input.sp``
   * - VREF charge at the phi2 and phi1 edges, peak current
     - -12.1 and 10.3 fC, 4.2 and 3.0 uA
     - ``interface_input.sp``
   * - Gain with the input common mode -0.3, -0.2, 0, +0.2 and +0.3 V from VREF
     - 4.973, 4.974, 4.977, 4.978, 4.975
     - ``interface_step.sp``
   * - Gain with VREF through 10 kohm
     - 4.977
     - ``interface_step.sp``
   * - Gain and hold's step left at the end of phi2, 1 pF and 2 pF a side
     - 4.977 and 0.12%, 4.976 and 0.15%
     - ``interface_load.sp``
   * - Held-output error per femtocoulomb of kick-back in phi1, and the charge that leaves 0.4 mV
     - 0.43 mV/fC, 0.92 fC
     - ``interface_kick.sp``
   * - Held-output error from 33.7 fC of kick-back in phi2
     - 0.12 mV
     - ``interface_kick.sp``
   * - Overload at +300 mV: highest held output, largest common-mode excursion
     - 1.496 V, 91 mV
     - ``interface_overload.sp``
   * - Recovery to within 4 mV of the final value after the overload ends
     - 75.6 us
     - ``interface_overload.sp``
   * - Supply current
     - 209.3 uA
     - ``supply``
   * - Time to a valid output after the supply ramp, with the input at rest
     - 4.1 us
     - ``startup``
   * - VREF current with VREF powered before VDD, through 1 kohm
     - 141 uA
     - ``startup``
   * - K1's and K3's effective instants before the CLK rising edge, both inputs moving apart
     - 4.81 and 4.91 ns
     - ``skew``

VREF
   VREF sets the reset level of every switched plate and the common mode of both integrators. The filter draws
   almost no average current from it, but each CLK edge moves a few tens of femtocoulombs, which the core's 10 pF
   decoupling takes up and the source then restores. Drive VREF through at most 1 kohm, as every sign-off bench
   does. With 10 kohm the gain and overshoot rows still hold, but no ripple or notch row has been run there.

Input
   Each input presents the switched capacitance of its K1 branch, 30 units with their bottom-plate wiring and the
   channel of the wide gate, and the static capacitance of the anti-aliasing filter (100 pF across the inputs, which
   a differential source sees twice, and 2 pF to VSS). The switched load through the source and the 805 ohm
   resistor is the designed input loss L, so keep the source at 500 ohm a side or less. Hold the input common mode
   within the offsets from VREF over which the table shows the gain row holding. OTA1's summing nodes move against
   the input common mode, and its input pair leaves its range beyond that span.

Output
   The comparator's input capacitance adds to the hold's 2 pF a side. A heavier load slows the hold's tracking in
   phi2, which adds a lag to the held output but leaves the DC gain alone. Put the comparator's clock edges in phi2,
   where OTA2 drives the held node and takes up their charge. Charge that the comparator puts on OUTP or OUTN in
   phi1 stays on the held output until the next phi2, at the rate per femtocoulomb that the table gives.

Supply and start-up
   The supply current is the transient average of the ``supply`` bench with the input at rest. The output is valid
   once the ``startup`` bench finds every quantity settled: both OTA bias currents within 2%, both integrators'
   output common modes within 5 mV, and the held output within 4 mV (1% of full scale). Power VREF no earlier than
   VDD. With VREF at 0.9 V before VDD rises, the VREF pin feeds the supply through forward-biased junctions, with the
   current that the table gives through the bench's 1 kohm. The filter still starts and settles once VDD is up.
   The ``startup`` bench holds both inputs at the common mode through 500 ohm, and the time to a valid output in the
   table holds only with the input at rest. With a signal at the input while the supply comes up, the held output
   then settles as the filter's step response does (section "Step response" below). Allow for that settling before
   you read it.

Overload
   With +300 mV at the input the held output rises to the integrators' swing and stays there, without folding back,
   and both common modes stay near VREF. When the input returns to 0 the output comes back within 4 mV of its final
   value in the recovery time that the table gives, which the pole pair's own decay sets.

Drawn and schematic blocks
   Only the core is drawn. Every figure of the whole filter on transistors in this datasheet simulates the core as
   its layout, extracted by Magic (capacitance only), and the other blocks as schematics with the estimated wire
   loads of ``circuits/blellip.spice``. Block benches that leave the core out run the block's schematic alone.

   .. list-table::
      :header-rows: 1
      :widths: 20 40 40

      * - Block
        - In the figures
        - Wiring
      * - core
        - layout, extracted (capacitor arrays, switches, K1A's resistors, output hold, VREF decoupling)
        - extracted with the layout, and 25 fF estimated on OUTP and OUTN beyond it
      * - aa_filter
        - schematic
        - 20 fF estimated on XP and XN
      * - ota (two)
        - schematic
        - 15 fF on each summing node and 25 fF on each output, estimated
      * - nogen
        - schematic
        - 20 fF estimated on each phase line to the core and both CMFBs
      * - bias
        - schematic
        - 20 fF estimated on IB1 and IB2
      * - inject
        - schematic
        - 15 fF estimated on each injection level
      * - sequencer
        - RTL, co-simulated in the test-mode bench, and routed by the stock flow for its own timing
        - none in the analog benches

Test mode
---------

Set TEST high to start the sequencer. It counts CLK rising edges, toggles INJ every 128 clocks (fclk/256), and
raises STROBE for the last clock before each toggle. INJ toggles on the CLK falling edge after STROBE falls, which
starts phi1. Two injection pairs, one unit a side each, then put a step of VREF/30 a side, 30 mV referred to the
input, onto both integrators. The INT1 pair is switched like K1 and its levels are VREF and VSS, so its charge per
period is one unit times VREF. The INT2 pair is switched like K3 and its levels step by 7/30 of VREF about VREF,
taken from a divider of 30 equal poly segments. The two charges therefore stand in the ratio of K1 to K3, and a tester
sees the normal transfer, zero pair included (the core's ``test_notch`` row in the results).
Normal inputs stay connected and add to the injected step. The divider draws about 2 uA from VREF while TEST is
high and nothing while it is low.

Setting TEST low clears the sequencer asynchronously and returns every injection level to VREF. POR_N low also
clears the sequencer, but it does not reach the filter: with TEST high, INJ is then held low, so the injection
levels stay at their INJ-low state and the filter carries the injected step of -30 mV. The test-mode bench holds
POR_N low for 9.5 us after TEST rises and shows the whole injection acting in that time.

Results
-------

The tables below, and every plot but the layout, are generated by ``make datasheet`` (``scripts/datasheet.py``) from
the records of one whole sign-off run, which the tables' titles name. Each figure is the worst at its corner: the greatest against an upper limit, the least against a lower
one, and both ends of a band. The Source column says where it comes from:

- *extracted core*: transistors, with the core simulated as its extracted layout (Magic, capacitance only) and the
  other blocks as schematics with estimated wire loads;
- *schematic*: the block's schematic alone;
- *devices*: a bench of single devices (the transmission gate);
- *model*: the z-domain model of ``blellip/model.py``, fed with parameters that block benches measured at the same
  corner in the same command;
- *RTL* and *routed layout*: the sequencer's testbenches and its stock OpenROAD flow.

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff,
1.98 V, 125 C, low). Rows with a supply or a temperature in parentheses run at that value at each corner. The
mismatch rows run 30 fixed seeds at slow_cold, and the MIM spreads 30 seeds at tt. A stretch row is printed and
gates nothing.

.. include:: results.rst

The start-up bench judges settling apart from the standing offset: each quantity must stay within its band of its
own final value, and the integrators' output common modes must end within 5 mV of VREF (own row
``startup_cm_offset``). The attenuation rows at 166.7 kHz run four ripple cases on transistors: the sine (case 0),
the Hall plate's square with its edges on the strobe (case 1, the locked row), in mid-phi2 (case 2) and at the edge
phase that the model finds worst at slow_cold (case 3), each against the specification's 60 dB and the own 80 dB.
The figures at the crossings of the specification's ranges, which CI does not run, are in the crossings table
(``make crossings``), made on commit c830bd1 with K1 in its two groups.

The model
---------

``blellip/model.py`` is the z-domain model of the filter. It writes the charge equations of both integrators with
every coefficient from the branch capacitances that the extracted core moves, and adds the OTAs' finite DC gain,
incomplete settling in each phase, the designed input loss L of the anti-aliasing filter, the track-and-hold's ratio
of held to tracked output and the zero-order hold of the output. Each input branch takes the input at its own
effective instant, as the skew bench measures it with both integrator loops closed, so the model sees what a skew
between K1 and K3 does to the zero pair. Two terms of the drawn core are carried as well: the small part of K3's
charge that the S2 node takes at the PHI2E fall instead of at the end of phi1, and the charge that an input change in
phi2 puts into INT2 while the hold tracks, which reaches the held output as (c/C_B)(x(k+1/2) - x(k)). The four ripple
cases and a sweep of the square's edge over 16 phases of the clock period are judged in the time domain, from the
ripple bench's start state and over its window, with the anti-aliasing filter's response to the square's edges. The
``model`` bench measures its parameters at each corner from block benches in the same command:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Bench
     - Use
   * - Branch capacitances, both sides
     - ``charges`` (extracted core alone)
     - coefficients K1, K4, K5, K6 and the injection pairs, and K3 from a phi1 step, per period and in phi2
   * - OTA DC gain and unity-gain frequency
     - ``ota`` (bias from the bias block, phase load)
     - leak of each integrator, and its closed-loop time constant 1/(2 pi beta GBW)
   * - Transmission-gate resistance
     - ``switch``
     - time constant of each sampled branch
   * - Anti-aliasing resistance and corner
     - ``aa``
     - input loss L and the input pole
   * - Phase length after non-overlap, switch instants
     - ``nogen``
     - settling time, input loss, and the instants of the phi2 terms and the hold
   * - Held to tracked output
     - ``hold``
     - output scale
   * - Effective sampling instants of K1 and K3, both inputs moving apart
     - ``skew`` (both integrator loops closed)
     - the instant at which each branch takes the input

Each integrator settles with one pole. Slewing is left out, because a full-scale step moves an integrator output by
a few tens of millivolts in one period, which the OTA slews in a few nanoseconds of its 365 ns phase. The OTA's
output resistance enters through its DC gain. The same command runs its own transistor step of the whole filter,
and ``gain_error_pct`` compares the model's DC gain with it. A run of the ``model`` bench with ``ripple_case`` set
runs that one transistor ripple case in place of the step, and ``notch_error_db`` compares the model's notch for
that case with the transistors'. Each of the four cases has its own row, and the attenuation rows of cases 0, 2 and
3 read the same transistor runs. The runs of one corner compute the block figures once and share them, because
they are the same simulations.

In the CI run of commit ce681d3 the input loss L comes out at 0.16% (fast_hot) to 0.29% (slow_cold). The model
errs both ways on the ripple cases. It reads the square with its edges at the worst phase too high, so it is
optimistic there, and the sine too low at fast_hot. The model's notch less the transistors' (``model_less_ripple_db``
of each ripple-case run, tt, slow_cold and fast_hot in that order) is -2.7, -1.3 and -9.4 dB for the sine, -0.3,
+0.1 and -1.7 dB for the square with its edges on the strobe, +0.5, -1.7 and +1.4 dB with its edges in mid-phi2,
and +10.4, +4.4 and +10.0 dB at the worst edge phase, where the transistors read 80.9, 80.8 and 81.2 dB. The
mismatch rows take their attenuation from the model, so at that phase they read high by as much, and the rows on
the transistor ripple runs stand for it. The hold's tracking lag is left out of the model. At tt the hold leaves
0.08% of its step at the end of phi2 with the 200 fF load (interface table above).

Frequency response
------------------

The curves are the model's continuous output at each corner's parameters from the run that the results tables
name. The upper plot marks the 60 dB row at 166.7 kHz below the DC gain, and the lower one shows the passband
against DC with the -3 dB window and the peaking bound of the model's rows. The crosses are transistor gains of the
whole filter with the extracted core at each corner, measured by ``make response`` outside CI with 5 mV tones a side
through 500 ohm and a DFT over whole tone periods after 100 us. The tables below give them with the model's value at
the same corner's parameters, and name the commit that ran them. That commit comes before K1 was split into two
groups, and the tones have not been run on the present core.

.. include:: response.rst

.. image:: response.png

Step response
-------------

The plot shows the strobe samples of the held output after a 40 mV differential step at the input, as the change
from the level before the step, at the three corners, from the step bench of the same run. The shaded band is the
gain row, each dotted line the overshoot bound on that corner's own final value, and the dashed line the stretch
row's 50% delay. The held output lags the filter by one clock period, which the 50% delay in the results includes.

.. image:: step.png

Ripple
------

The plot shows the input and the settled held output at tt over sixteen clock periods, with 20 mV of square ripple
at fclk/8 whose edges fall on the strobe, from the ripple bench of the same run. Its title gives the component at
166.7 kHz below the DC gain in that record, against the row's 60 dB and the own row's 80 dB. What remains visible is
mostly at 500 kHz, where the ripple's third and fifth harmonics land after sampling and the zero pair does not
reach.

.. image:: ripple_tt.png

Hall-plate bench
----------------

The plot shows the whole circuit at tt driven by the four-phase spinning Hall-plate bench model while the field
reverses between +80 mV and -80 mV, from the hall bench of the same run. The shaded bands are the ``function``
row's gain of 4.90 to 5.10 times the field before and after the reversal.

.. image:: hall_tt.png

Mismatch
--------

Each point is one of the 30 fixed mismatch seeds at slow_cold. For each seed the bench measures the branch charges
of the extracted core alone, the sampling instants of K1 and K3 with both loops closed, and both OTAs' DC gain. The
clock generator's edges, the switch resistance, the hold ratio, the anti-aliasing filter and the OTA's bandwidth come
from one run of their decks with mismatch off, which every seed shares. Over 17 seeds whose every deck carried its
own mismatch, those figures at nominal moved the attenuation by at most 0.022 dB and the gain by at most 0.00023,
while the seeds' own instants moved K3's by 0.85 ns and the attenuation over 5 dB. The z-domain model gives the gain
and the attenuation at 166.7 kHz, the worst of the four ripple cases and of the square at 16 edge phases in the time
domain, through the whole transfer. The dashed lines are the rows' gain band and least attenuation, and the own
row's 80 dB.

.. image:: mismatch.png

Noise
-----

The input-referred noise is an estimate, because ngspice has no periodic noise analysis and its devices make no
noise in a transient run. The ``noise`` bench builds it at each corner from the branch capacitances of the
extracted core (kT/C of every branch, both sides and both phases, folded flat into 0 to fclk/2), ``.noise`` of
each OTA in its integrator's loop and of the anti-aliasing filter, and the z-domain model, which refers every
sampled source to the input. Flicker noise is integrated from 1.5 Hz to 15 kHz. The 500 ohm source stands for the
Hall plate, so its own noise is printed apart and left out of the figure.

.. include:: noise.rst

OTA1 sets the noise floor, mainly through the flicker noise of its input pair, which reaches the input at 37/30
because INT1's switched plates are reset to VREF rather than to the virtual ground. The kT/C noise of the K1 branch
(30 units a side) comes second. A larger input pair or correlated double sampling in INT1 would lower it, should a
later comparator need less than the 60 uVrms of the specification.

Logic and its flow
------------------

The sequencer (``rtl/sequencer.sv``) has its own cocotb testbench, which checks INJ and STROBE at every clock edge
against a Python reference model through TEST falling and rising at many counts and a long random run from a fixed
seed, and a reset test in Icarus that fails on any unknown output from power-up, with TEST low or high, and after
every clear. The ``logic`` bench runs both and prints the count of failures.

The ``flow`` bench takes the sequencer through the PDK's stock OpenROAD flow on sky130hd (``flow/config.mk``)
with its slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate, and reads the worst
setup and hold slack of the routed block at both corners and its routing and antenna violations. The SDC holds
STROBE within 3 ns of the CLK rising edge and INJ within 20 ns of the falling edge. The flow's own ``make lvs`` is
not run, because its deck cannot read a resistor of the cells' CDL.

Layout
------

The core (capacitor arrays, transmission gates and the wide gates of K1B and S1, K1A's poly resistors, K3's gate, the
output track-and-hold and the VREF decoupling) is drawn by ``layout/core.py`` and described in the core layout
notes. KLayout's and Magic's DRC and netgen's LVS are run on it
by ``signoff run signoff/core.toml``.

.. image:: core_layout.png

.. |largest_load| replace:: 2 pF at tt (interface table)
