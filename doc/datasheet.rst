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

an analog pole pair at 16.6 kHz with a Q of 0.65, mapped by z = exp(sT). The unit counts (C_A 118, K1 30, K4 6,
C_B 125, K5 16, K6 16, K3 7) put the zero pair at 0.1245 fclk (166.0 kHz). The DC gain is (K1/K4)(1 - L), where L
is the designed input loss of the anti-aliasing filter, about 0.16%.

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
     - High for test mode. Low clears the sequencer and holds the injection levels at VREF.
   * - INJ
     - in
     - Injection polarity, from the sequencer.
   * - POR_N
     - in (sequencer)
     - Active-low power-on reset from the chip. Low clears the sequencer like TEST low.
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
starts phi1. The injection pairs then put a step of VREF/30 a side, 30 mV referred to the input, onto both
integrators in the same ratio as the signal's K1 and K3 branches, so a tester sees the normal transfer, zero pair
included. Normal inputs stay connected and add to the injected step. Setting TEST low, or asserting POR_N,
clears the sequencer asynchronously and returns both injection plates to VREF.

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

In that run, the start-up time at fast_hot (32.4 us against 3.1 us at tt) is set by the held output's common mode, which
settles 9.3 mV above VREF there and wanders within 1 mV of that, close to the 10 mV band that the start-up
measure allows. The bias block alone starts within 0.6 us at every corner. The offset comes from the charge of the
CMFB and output-hold switches, which grows at fast parts. The figures at the crossings of the specification's ranges, which
CI does not run, are in the crossings table (``make crossings``).

The model
---------

``blellip/model.py`` is the z-domain model of the filter. It writes the charge equations of both integrators with
every coefficient from the branch capacitances that the extracted core moves, and adds the OTAs' finite DC gain,
incomplete settling in each phase, the designed input loss L of the anti-aliasing filter, the track-and-hold's ratio
of held to tracked output and the zero-order hold of the output. The ``model`` bench measures its parameters at each
corner from block benches in the same command:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Bench
     - Use
   * - Branch capacitances, both sides
     - ``charges`` (extracted core alone)
     - coefficients K1, K3, K4, K5, K6 and the injection pairs
   * - OTA DC gain and unity-gain frequency
     - ``ota`` (bias from the bias block, phase load)
     - leak of each integrator, and its closed-loop time constant 1/(2 pi beta GBW)
   * - Transmission-gate resistance
     - ``switch``
     - time constant of each sampled branch
   * - Anti-aliasing resistance and corner
     - ``aa``
     - input loss L and the input pole
   * - Phase length after non-overlap
     - ``nogen``
     - settling time and input loss
   * - Held to tracked output
     - ``hold``
     - output scale

Each integrator settles with one pole. Slewing is left out, because a full-scale step moves an integrator output by
a few tens of millivolts in one period, which the OTA slews in a few nanoseconds of its 365 ns phase. The OTA's
output resistance enters through its DC gain. The same command runs its own
transistor step of the whole filter, and ``gain_error_pct`` compares the model's DC gain with it.

In the run that the results tables name, the input loss L comes out at 0.16% to 0.29% over the corners, above the hand estimate of 0.10% to 0.22%,
because the K1 branch is 1.67 pF a side at tt (1.92 pF at slow_cold) on the extracted core. The gain rows keep
their margin.

Frequency response
------------------

The curves are the model's continuous output at each corner's parameters from the run that the results tables
name. The crosses are transistor gains of the whole filter with the extracted core at tt, measured by ``make
response`` outside CI with 5 mV tones a side through 500 ohm and a DFT over whole tone periods after 100 us. The
table below gives them with the model's value at the same tt parameters. The tones were run on commit 663930c,
before the lead delay of the clock generator was changed. That delay only sets which switch of a branch opens first,
and the transistor step's gain at tt was 4.9807 before and after the change.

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
26 uV, 74 dB below the DC gain. What remains visible is mostly at 500 kHz, where the ripple's third and fifth
harmonics land after sampling and the zero pair does not reach.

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
at 166.7 kHz. The charge model takes only the charge that each branch moves over a period, so it gives a deeper
notch than the transistor transient, in which the coupling between K3's floating plate and INT2's summing node
acts within the period.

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
