Core layout
===========

The core holds the biquad's capacitor arrays, the test-injection units, their switches, the poly resistors of the
K1A group, the output track-and-hold and the VREF decoupling. It is drawn by ``layout/core.py`` from ``circuits/core.spice`` as it stands: the script reads every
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
     - K1A, K1B, K4
     - 14, 16, 6
     - the DC gain, (14 + 16)/6 = 5, and with K1A's resistor K1's sampling instant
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
0.027% above fclk/8, and one unit of C_A moves it by 0.45%. The extracted core's charges place it within the
``zero_placement`` row, whose figure at each corner is in the core rows of the datasheet.

K1 is split into two groups that sample XP and XN through different paths, so that its effective sampling instant
follows K3's over the corners. K1A (14 units) samples through a 10.9 kohm ``res_high_po`` resistor and a
transmission gate, and K1B (16 units) through a wide gate. Their right plates share the node S1P or S1N, so the two
groups add their charge into INT1 as one branch of 30 units.

Floorplan
---------

Each integrator has its own array, INT1 on the left and INT2 on the right, on a pitch of 6.84 um by 6.5 um. Every
unit has the same plate, via3 pattern and met4, so the area-to-perimeter ratio is the same for all. A ring of
dummy units with both plates on VSS surrounds each array, and the spare positions inside it are dummies joined to
the ring.

The rows alternate P N N P, so the P rows are symmetric about the centre of the array and each N row is the mirror
image of the P row beside it. Each group's P units are placed in pairs that are point mirrors through the centre,
so every group of an even count has its centroid at the centre. In INT1 the switched units of K1A, K1B and K4 are
spread three or four to a row and never side by side. K1A takes the K1 units of the odd row pairs and K1B those of
the even ones, so no row holds both and each row still has one bottom-plate track of K1. In INT2, K5 and K6
alternate in the three outer rows of each half.

The top plate of each unit (capm, via3 to met4) reaches a met5 track over its row through a via4, and its bottom
plate (met3) reaches a met2 track under its row through a via2 on a tab that is only as tall as its pad. A row
carries one summing-node track and one track of the switched node. The bottom-plate tracks of the switched groups
lie under the summing-node track, and those of C_A and C_B between the two met5 tracks. P rows leave the array on
the left and N rows on the right, where each net has a vertical spine. The bottom-plate spines sit under a met4
VREF shield, and the top-plate spines lie outside it, beside the top of their switch column.

A met4 mesh on VSS fills every gap between tiles and joins the ring. It stands between any two top plates, and a
met5 track that crosses a gap sees the mesh instead of the bottom plates beside it. Without it, the K1 tracks saw
C_A's plates through the gaps and added 10 fF to C_A, which moved the zero by 0.08%.

The switches of each side sit in a column below its spines, NMOS on a p-tap and PMOS in its own n-well with an
n-tap, with gate and supply lines to the phase spines on the outer side. Most are transmission gates of a 4 um NMOS
and an 8 um PMOS. K1B's sampling switch and S1's switch to VREF are wide gates, eight times the transmission gate in
8 um fingers, so that their share of K1's lag stays small beside the resistor's. K1A's resistor of each
side (0.35 um by 10 um) lies under the INT1 array beside its spines, just above the bus, with its far head crossing
the near one on met2. A horizontal met1 bus below the columns carries the phases, supplies, VREF, the injection
levels and the nets that join the two integrators. The output track-and-hold gates and their 31.5 um plates sit
below the bus under INT2, and the 70 um VREF decoupling plate under INT1.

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
with both plates on VSS, 112 transistors and the two resistors. The core measures 407 um x 297 um.

The core's own rows run the charges bench (``benches/charges.sp``) on the extracted core alone and pass the charges
to ``blellip/charges.py``, which evaluates the ideal model on them. The injection bench (``benches/inject.sp``)
drives the extracted core from the schematic injection levels. The figures of both at each corner are the core rows
of the datasheet's results, and the whole filter with this core gives the filter rows there. The datasheet names
the sign-off run that made them.
