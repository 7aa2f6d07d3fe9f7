Core layout
===========

The core holds the biquad's capacitor arrays, the test-injection units, their transmission gates and the output
track-and-hold. It is drawn by ``layout/core.py`` from ``circuits/core.spice`` as it stands: the script reads every
device of subcircuit ``core``, places it, and stops with an error if a capacitor group is drawn with a unit count
other than the netlist's or if a device has no drawing. ``make layout`` writes ``build/layout/core.gds``, and
``make layout-png`` writes ``doc/core_layout.png`` from it with ``scripts/layout_png.py`` (KLayout's Python module).
No GDS is committed.

.. image:: core_layout.png

Unit counts
-----------

Every capacitor of the biquad is a whole number of 5 um x 5 um ``cap_mim_m3_1`` units, and every multi-unit
instance carries ``mult`` equal to ``m``.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Group
     - Units a side
     - Sets
   * - INT1
     - C_A
     - 117
     - the zero's angle, with K5 over K3
   * - INT1
     - K1, K4
     - 30, 6
     - the DC gain, 30/6 = 5
   * - INT1
     - INT1 injection
     - 1
     - the test step, VREF/30 at the input
   * - INT2
     - C_B
     - 125
     - the pole pair, with K6
   * - INT2
     - K5, K6
     - 16, 16
     - equal swing at both integrator outputs, and the damping
   * - INT2
     - K3
     - 7
     - the numerator
   * - INT2
     - INT2 injection
     - 1
     - the test path's numerator, at 7/30 of the INT1 injection's level step

The zero pair sits where 2 - (K1/C_A)(K5/K3) = 2 cos(pi/4). With ideal units, C_A of 117 puts it at 166.71 kHz,
0.027% above fclk/8. In the extracted core C_A carries 0.11% more charge per unit than K1, K3 and K5, which brings
the zero to within 0.008% of fclk/8 at every corner. No other count had to move: with K3's charge per period equal
to its phi1 charge, one unit of C_A (0.45% of the zero's frequency) is the only step needed.

Floorplan
---------

Each integrator has its own array, INT1 on the left and INT2 on the right, on a pitch of 6.84 um by 6.5 um. Every
unit has the same plate, via3 pattern and met4, so the area-to-perimeter ratio is the same for all. A ring of
dummy units with both plates on VSS surrounds each array, and the spare positions inside it are dummies joined to
the ring.

The rows alternate P N N P, so the P rows are symmetric about the centre of the array and each N row is the mirror
image of the P row beside it. Each group's P units are placed in pairs that are point mirrors through the centre,
so every group of an even count has its centroid at the centre. In INT1 the units of K1 and K4 are spread three or
four to a row and never side by side. In INT2, K5 and K6 alternate in the three outer rows of each half.

The top plate of each unit (capm, via3 to met4) reaches a met5 track over its row through a via4, and its bottom
plate (met3) reaches a met2 track under its row through a via2 on a tab that is only as tall as its pad. A row
carries one summing-node track and one track of the switched node. The bottom-plate tracks of the switched groups
lie under the summing-node track, and those of C_A and C_B between the two met5 tracks. P rows leave the array on
the left and N rows on the right, where each net has a vertical spine. The bottom-plate spines sit under a met4
VREF shield, and the top-plate spines lie outside it, beside the top of their switch column.

A met4 mesh on VSS fills every gap between tiles and joins the ring. It stands between any two top plates, and a
met5 track that crosses a gap sees the mesh instead of the bottom plates beside it. Without it, the K1 tracks saw
C_A's plates through the gaps and added 10 fF to C_A, which moved the zero by 0.08%.

The transmission gates of each side sit in a column below its spines, NMOS on a p-tap and PMOS in its own n-well
with an n-tap, with gate and supply lines to the phase spines on the outer side. A horizontal met1 bus below the
columns carries the phases, supplies, VREF, the injection levels and the nets that join the two integrators. The
output track-and-hold gates and their 31.5 um plates sit below the bus under INT2, and the 70 um VREF decoupling
plate under INT1.

Ports are labelled on metal in the top cell: the summing nodes on their met4 spines, OUTP and OUTN on the hold
plates, and every other port on its bus track.

K3's node
---------

K3 and the INT2 injection share one node a side (S3P, S3N), whose right plates float in phi2 and follow the input.
Any charge that this node couples into INT2 in phi2 reaches the held output, and any charge that it parks on a node
that joins INT2 in phi1 is taken from K3. Three rules keep both small.

1. No summing-node track or spine passes over a plate or track of K3 or the INT2 injection. K3 and the injection
   unit fill the spine end of one row a side (row 8 for P, row 9 for N). The C_B units of that row have no track:
   met4 and met3 bridges join both plates to the C_B units of the next row of their side, whose summing-node track
   runs on its far half. K3's own track runs on the half of its row that faces the other side's row.
2. A VREF guard runs between K3's node and every node that is not at a fixed voltage in phi2. S3's spine is the
   outermost of its side, with a met4 VREF guard spine between it and the spines of S2 and the summing node, and
   the VSS mesh surrounds K3's units in the array.
3. XP and XN never run beside O2P or O2N. On the bus, VREF lies between the integrator outputs and the input and
   VSS below the input, and in the spines the outputs sit next to VREF.

The tests in ``tests/test_layout.py`` check each rule on the placement and on the script's own tracks.

Checks
------

You check the drawn core with ``signoff run signoff/core.toml -j 2``, which runs KLayout's and Magic's DRC, the
netgen match, Magic's capacitance extraction, the core's own rows and its two planted faults. While you edit the
script, ``signoff extract signoff/core.toml core`` runs the match alone and writes ``build/extracted/core.spice`` in
seconds.

The extracted netlist keeps every unit as its own ``sky130_fd_pr__cap_mim_m3_1`` instance of w = l = 5, so a group
varies in mismatch as the square root of its unit count. It holds 817 capacitor instances, of which 176 are dummies
with both plates on VSS, and the 64 transistors. The core measures 401 um x 276 um.

The core's own rows run the charges bench (``benches/charges.sp``) on the extracted core alone and pass the charges
to ``blellip/charges.py``, which evaluates the ideal model on them. The injection bench (``benches/inject.sp``)
drives the extracted core from the schematic injection levels. The table gives the rows from that run, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Zero against fclk/8 (``zero_placement``)
     - within 0.05%
     - -0.0020%
     - +0.0006%
     - -0.0072%
   * - Charge into INT2 before PHI2 falls, per volt of input step (``phi2_charge``)
     - at most 5 fF
     - 1.71 fF
     - 1.73 fF
     - 1.69 fF
   * - Test path's notch at fclk/8 (``test_notch``)
     - at least 60 dB
     - 88.2 dB
     - 89.5 dB
     - 86.7 dB
   * - Passband peaking of the ideal model (``ideal_peaking``)
     - at most 0.1 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - K1 over K4 charge (``k1_k4``)
     - 4.99 to 5.01
     - 4.9988
     - 4.9990
     - 4.9985
   * - Injection level settled to 0.1% after INJ toggles (``inject_settle``)
     - at most 200 ns
     - 146 ns
     - 146 ns
     - 112 ns
   * - Divider tap against 7/30 of VREF (``inject_tap``)
     - within 0.1%
     - -0.021%
     - -0.023%
     - -0.024%

K3's charge over the period that follows a step in mid-phi2 lies within 0.1% of its charge from a step in phi1
(387.7 against 388.1 fF a side at tt), so the S2 path is gone. The ideal model on the same charges gives a -3 dB
frequency of 15.11 kHz, a step overshoot of 2.34% and a DC gain of 4.9986 to 4.9990 at the three corners.

The whole filter with this extracted core gives the figures below (``signoff sim signoff/blellip.toml ripple
--at ripple_case=0,1,2`` and ``signoff sim signoff/blellip.toml step``, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Attenuation at fclk/8, sine ripple (case 0)
     - at least 60 dB
     - 85.1 dB
     - 85.4 dB
     - 87.7 dB
   * - Attenuation at fclk/8, square with its edges on the strobe (case 1)
     - at least 60 dB
     - 93.7 dB
     - 93.1 dB
     - 92.2 dB
   * - Attenuation at fclk/8, square with its edges in mid-phi2 (case 2)
     - at least 60 dB
     - 99.8 dB
     - 88.6 dB
     - 92.9 dB
   * - DC gain from a 40 mV step
     - 4.90 to 5.10
     - 4.980
     -
     -
   * - Step overshoot
     - at most 5%
     - 2.39%
     -
     -

The worst case at every corner is the sine, at 85.1 dB, against 71.6 to 76.7 dB on the first drawn core and a
budget of 80 dB for the drawn core (85 dB as the goal). The strobe samples of the same runs give 80.4 to 93.9 dB.
Each ripple run takes 110 to 124 s on one thread, and the step run 128 s. The test-mode bench on this core gives a
test-path gain within 0.41% (tt) and 0.53% (slow_cold) of the normal path's, and step responses within 0.90% and
1.18%.
