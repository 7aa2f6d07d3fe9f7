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

an analog pole pair at 16.6 kHz with a Q of 0.65, mapped by z = exp(sT). The unit counts (C_A 117, K1 30, K4 6,
C_B 125, K5 16, K6 16, K3 7) put the zero pair within 0.01% of fclk/8 on the extracted core's charges, where C_A's
units carry 0.11% more charge than the other branches'. The DC gain is (K1/K4)(1 - L), where L is the designed
input loss of the anti-aliasing filter, 0.16% to 0.29% over the corners.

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
     - High for the last clock period before each INJ toggle in test mode.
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
     -

Clocking and reading the output
-------------------------------

Drive CLK with a 50% duty square wave. The clock generator makes two non-overlapping phases, phi1 while CLK is low
and phi2 while CLK is high, each with an early copy that opens the summing-node switches first.

Every input branch samples the input at the end of phi1, at the rising edge of CLK. The second integrator settles to
sample y(k) in phi1, and OUTP/OUTN take it when phi2 rises, one non-overlap after that edge, and hold it until the
next phi2. You sample the output on the falling edge of STROBE, which follows the CLK rising edge that ends phi1 by
at most 3 ns, before phi2 rises. The value you read at strobe k is y(k-1), so the output lags the filter by one
clock period. Between phi2's rise and the end of its tracking, the output moves by about 0.5 mV and then stays flat
through phi1, as the plot of the settled step response at tt shows.

.. image:: output_periods.png

Test mode
---------

Set TEST high to start the sequencer. It counts CLK rising edges, toggles INJ every 128 clocks (fclk/256), and
raises STROBE for the last clock before each toggle. INJ toggles on the CLK falling edge after STROBE falls, which
starts phi1. Two injection pairs, one unit a side each, then put a step of VREF/30 a side, 30 mV referred to the
input, onto both integrators. The INT1 pair is switched like K1 and its levels are VREF and VSS, so its charge per
period is one unit times VREF. The INT2 pair is switched like K3 and its levels step by 7/30 of VREF about VREF,
taken from a divider of 30 equal poly segments. The two charges therefore stand in the ratio of K1 to K3, and a tester
sees the normal transfer, zero pair included (the test path's notch is 86.7 dB or more on the extracted charges).
Normal inputs stay connected and add to the injected step. The divider draws about 2 uA from VREF while TEST is
high and nothing while it is low.

Setting TEST low clears the sequencer asynchronously and returns every injection level to VREF. POR_N low also
clears the sequencer, but it does not reach the filter: with TEST high, INJ is then held low, so the injection
levels stay at their INJ-low state and the filter carries the injected step of -30 mV. The test-mode bench holds
POR_N low for 9.5 us after TEST rises and shows the whole injection acting in that time.

Power VREF no earlier than VDD. With VREF at 0.9 V before VDD rises, the VREF pin feeds the supply through
forward-biased junctions, 59 to 293 uA through the bench's 1 kohm over the corners. The filter still starts and
settles once VDD is up.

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

In that run the start-up bench judges settling apart from the standing offset: each quantity must stay within its
band of its own final value, and the integrators' output common modes must end within 5 mV of VREF (own row
``startup_cm_offset``). The notch of the model lies 2.76 dB from the transistors at slow_cold, against its 3 dB
row, and the sine ripple's notch is 81.9 dB there, against the 80 dB own row and the 85 dB aim. The figures at the
crossings of the specification's ranges, which CI does not run, are in the crossings table (``make crossings``).

The model
---------

``blellip/model.py`` is the z-domain model of the filter. It writes the charge equations of both integrators with
every coefficient from the branch capacitances that the extracted core moves, and adds the OTAs' finite DC gain,
incomplete settling in each phase, the designed input loss L of the anti-aliasing filter, the track-and-hold's ratio
of held to tracked output and the zero-order hold of the output. Two terms of the drawn core are carried as well:
the small part of K3's charge that the S2 node takes at the PHI2E fall instead of at the end of phi1, and the charge
that an input change in phi2 puts into INT2 while the hold tracks, which reaches the held output as
(c/C_B)(x(k+1/2) - x(k)). The three ripple cases are judged in the time domain, from the ripple bench's start state
and over its window, with the anti-aliasing filter's response to the square's edges. The ``model`` bench measures its parameters at each
corner from block benches in the same command:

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

Each integrator settles with one pole. Slewing is left out, because a full-scale step moves an integrator output by
a few tens of millivolts in one period, which the OTA slews in a few nanoseconds of its 365 ns phase. The OTA's
output resistance enters through its DC gain. The same command runs its own
transistor step of the whole filter, and ``gain_error_pct`` compares the model's DC gain with it. It also runs the
ripple bench with the square's edges on the strobe, and ``notch_error_db`` compares the model's notch for that case
with the transistors'.

In the run that the results tables name, the input loss L comes out at 0.16% to 0.29% over the corners, above the
hand estimate of 0.10% to 0.22%, because the K1 branch is 1.67 pF a side at tt (1.91 pF at slow_cold) on the
extracted core. The gain rows keep their margin. The model's notch lies 0.73, 2.76 and 0.80 dB from the transistors'
at tt, slow_cold and fast_hot. The hold's tracking lag is left out of the model, because no bench measures it.

Frequency response
------------------

The curves are the model's continuous output at each corner's parameters from the run that the results tables
name. The crosses are transistor gains of the whole filter with the extracted core at each corner, measured by
``make response`` outside CI with 5 mV tones a side through 500 ohm and a DFT over whole tone periods after 100 us.
The tables below give them with the model's value at the same corner's parameters, and name the commit that ran
them.

.. include:: response.rst

.. image:: response.png

Step response
-------------

The plot shows the strobe samples of the held output after a 40 mV differential step at the input, at the three
corners, from the step bench of the same run. The held output lags the filter by one clock period, which the 50%
delay in the results includes.

.. image:: step.png

Ripple
------

The plot shows the input and the settled held output at tt over sixteen clock periods, with 20 mV of square ripple
at fclk/8 whose edges fall on the strobe, from the ripple bench of the same run. The component at 166.7 kHz is
91.1 dB below the DC gain. What remains visible is mostly at 500 kHz, where the ripple's third and fifth harmonics
land after sampling and the zero pair does not reach.

.. image:: ripple_tt.png

Hall-plate bench
----------------

The plot shows the whole circuit at tt driven by the four-phase spinning Hall-plate bench model while the field
reverses between +80 mV and -80 mV, from the hall bench of the same run.

.. image:: hall_tt.png

Mismatch
--------

Each point is one of the 30 fixed mismatch seeds at slow_cold. The bench measures the branch charges of the
extracted core alone and both OTAs' DC gain for each seed, and the z-domain model gives the gain and the attenuation
at 166.7 kHz, the worst of the three ripple cases in the time domain, through the whole transfer with the seed's
own block figures.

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
(1.67 pF a side) comes second. A larger input pair or correlated double sampling in INT1 would lower it, should a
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

The core (capacitor arrays, transmission gates, K3's gate and the output track-and-hold) is drawn by
``layout/core.py`` and described in the core layout notes. KLayout's and Magic's DRC and netgen's LVS are run on it
by ``signoff run signoff/core.toml``.

.. image:: core_layout.png
