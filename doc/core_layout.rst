Core layout
===========

The core is drawn by ``layout/core.py`` from ``circuits/core.spice`` as it stands. The script reads every device of
subcircuit ``core``, places it, and stops with an error if a capacitor group is drawn with a unit count other than
the netlist's or if a device has no drawing. ``make layout`` writes ``build/layout/core.gds``, and ``make layout-png``
writes ``doc/core_layout.png`` from it with ``scripts/layout_png.py`` (KLayout's Python module). No GDS is committed.

.. image:: core_layout.png

Floorplan
---------

Each integrator has its own array of 5 um x 5 um ``cap_mim_m3_1`` units, INT1 on the left and INT2 on the right, on
a pitch of 6.84 um by 6.5 um. Every 5 um unit has the same plate, via3 pattern and met4, so the area-to-perimeter
ratio is the same for all. A ring of dummy units, with both plates on VSS, surrounds each array, and the few spare
positions inside it are dummies joined to the ring.

The rows alternate P N N P, so the P rows are symmetric about the centre of the array and each N row is the mirror
image of the P row beside it. In INT1 each group's P units are placed in pairs that are point mirrors through the
centre, so every group of an even count has its centroid at the centre, and the units of K1 and K4 are spread three
or four to a row and never side by side. The injection unit keeps one unit off its mirror.

In INT2, K3 and the 2.3 um test capacitor sit at the spine end of the middle pair of rows, so that their track,
whose node floats in phi2 and follows the input, crosses no plate of the summing node. K5 and K6 alternate in
the outer rows with their centroids at the centre. C_B fills the rest, which puts its centroid 0.35 column
(2.4 um) off the centre. K3's centroid lies 6.7 columns (46 um) from the centre, which a linear gradient of 1% per
mm turns into a ratio error of 0.05%; a ratio error of 1% in K3 still leaves about 80 dB at fclk/8.

The top plate of each unit (capm, via3 to met4) reaches a met5 track over its row through a via4, and its bottom
plate (met3) reaches a met2 track under its row through a via2 on the plate's tab. A row carries one summing-node
track and one track of the switched node. The bottom-plate tracks of the switched groups lie under the
summing-node track. P rows leave the array on the left and N rows on the right, where each net has a vertical spine.
The spines of the top-plate nets lie outermost, beside the top of their switch column, and a met4 shield on VREF
covers the bottom-plate spines where the met5 tracks cross them. The spine of K5 and K6's switched node, which
is held at VREF in phi2, lies between those of the summing node and of K3's node.

The transmission gates of each side sit in a column below its spines, NMOS on a p-tap and PMOS in its own n-well
with an n-tap, with gate and supply lines to the phase spines on the outer side. A horizontal met1 bus below the
columns carries the phases, supplies, VREF and the nets that join the two integrators. The output track-and-hold
gates and their 31.5 um plates sit below the bus under INT2, and the 70 um VREF decoupling plate under INT1. All
three are single plates, since no rule asks for a split.

Ports are labelled on metal in the top cell: the summing nodes on their met4 spines, OUTP and OUTN on the hold
plates, and every other port on its bus track.

Checks
------

You check the drawn core with ``signoff run signoff/core.toml``, which runs KLayout's and Magic's DRC, the netgen
match and Magic's capacitance extraction. While you edit the script, ``signoff extract signoff/core.toml core`` runs
the match alone and writes ``build/extracted/core.spice`` in seconds.

The extracted netlist keeps every unit as its own ``sky130_fd_pr__cap_mim_m3_1`` instance of w = l = 5, so a group
varies in mismatch as the square root of its unit count. It holds 817 capacitor instances, of which 174 are dummies
with both plates on VSS, and the 64 transistors.

The table compares the step bench at tt on the extracted core, from the CI runs of commits b110acc and 9cd55b8, which gave the same figures, with the same
bench on the core's schematic (``signoff sim signoff/blellip.toml step --corner tt --schematic``, run on the same
circuits). Both keep the top level's estimated wire loads between blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
   * - DC gain
     - 4.9807
     - 4.9883
   * - Step overshoot
     - 2.303%
     - 2.296%
   * - 50% step delay
     - 15.13 us
     - 15.13 us

The extracted core gives 0.15% less gain. The cause has not been traced: the K1/K4 charge ratio of the extracted
core alone is 4.9993 at tt (row ``k1_k4`` of ``signoff/core.toml``).
