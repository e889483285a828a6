Primitives
==========

Every primitive is a Python function of its parameters that returns one GDS cell, its SPICE subcircuit
and its pin list. The subcircuit is written from the topology alone, apart from the layout, so that LVS
compares two independent descriptions. ``make`` writes the views of every listed cell into ``build/``,
and ``make cells`` copies the subcircuits and pin lists into ``cells/``, where they are committed.

All shapes lie on the 5 nm grid. Dummies are devices of the same size with gate, drain and source on
the bulk net, so LVS drops them and the subcircuits leave them out.

Unit nfet and pfet
------------------

``wakrim/devices/mos.py`` draws ``nfet_01v8`` and ``pfet_01v8`` with vertical gates, a met1 source bus
below the fingers, a met1 drain bus above them, a gate pad at the left end of the poly strap and a
substrate or well tap with its bulk bus under the whole device. W is the total width; each finger is
W divided by the finger count. The cell name encodes the parameters (``nfet_w12_l3_f2_d1`` has W = 12 um,
L = 3 um, two fingers and one dummy on each side).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - D
     - drain, met1
   * - G
     - gate, met1
   * - S
     - source, met1
   * - B
     - bulk, met1 over the tap

A width or length under the kit's least (0.42 um a finger, 0.15 um), a width or length off the grid, and
a parameter of the wrong type are refused with the rule's name.

dac6 unit cell
--------------

``wakrim/blocks/dac6.py`` draws one current cell of dac6 with the sizes of ``wakrim/sizing/dac6.py``:
the source nfet M1 (12/3 um in two fingers, both outer regions on AVSS), the cascode M2 (4/0.5 um) and the
steering pair M3 and M4 (1/0.15 um). The drain of M2 and the sources of M3 and M4 are one diffusion
without contacts (node X), so the switch node carries no metal. Node P joins the drain of M1 to the
source of M2 on met2.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - OUT, OUTB
     - drains of M3 and M4
   * - SW, SWB
     - gates of M3 and M4
   * - VCASC
     - gate of M2
   * - G
     - gate of M1, the mirror gate line
   * - AVSS
     - source of M1 and the substrate tap

Binary mirror array
-------------------

``wakrim/arrays/mirror.py`` draws the source nfets of an n-bit binary-weighted DAC (n from 1 to 6) and
its reference unit as one matched array. Weight k has 2^k units and the reference has one. Each unit is
the M1 of the unit cell (two 6/3 um fingers whose middle region is the drain). The units fill the smallest
even square that holds the 2^n units (2 by 2 for n = 1, 4 by 4 for n = 4, 8 by 8 for n = 6), and a ring
of dummy units surrounds it. Positions of the square that no unit needs are dummies too.

The common-centroid placement (``wakrim/arrays/centroid.py``) fills the square with point-symmetric
pairs of positions, so every weight of two or more units has its centroid exactly at the array centre.
Pairs are dealt out from the centre outwards to the weight furthest behind its share, which spreads each
weight over every ring of the square. The two single units, D0 and REF, take the diagonal pair of the
four central positions, 0.71 pitch from the centre. The row placement fills the same square row by row
from the lower left (REF, D0, D1, ...) and is kept for comparison.

Each row of units has a substrate tap strip (B) under it, a met1 source line between the tap and the
units, and a met1 gate line over the poly straps. The drains are taken up on met2 tracks over the
units, one track a net in every row, with one via1 from each unit's drain column to the track of its
weight. The tracks end on met3 columns at the right edge, one a net, which are the drain pins. Every
unit's source drops through via1 and via2 to a met3 plane over the array, which is the S pin, so no
unit's source sees the current of the others. The gate lines and the tap strips end on met2 spines at
the left edge (G and B).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - D0 to D(n-1)
     - drains of weight 1 to 2^(n-1), met3 columns
   * - REF
     - drain of the reference unit, met3 column
   * - G
     - common gate, met2 spine
   * - S
     - common source, met3 plane
   * - B
     - substrate taps and dummies, met2 spine

The cells ``mirror_b1_w12_l3_f2``, ``mirror_b4_w12_l3_f2`` and ``mirror_b6_w12_l3_f2`` are listed in
``signoff/primitives.toml``.

Mirror bench
------------

The bench ``mirror6`` holds every drain of the extracted 6-bit array at 0.2 V, the source-to-cascode
voltage of M1 in dac6, and drives the gate line through a high-gain amplifier so that the reference unit
sinks 10 uA at the same drain voltage. It prints each weight's current and its deviation from 2^k times
the reference current.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row
     - Figure
     - Limit
   * - mirror_ratio_d0 to _d5
     - deviation of weight k from 2^k times the reference, every corner
     - at most 1 %
   * - mirror_sigma_d0 to _d5
     - sigma(I)/I of weight k over 40 mismatch samples at tt
     - at most 1.2 times sigma_u sqrt(1 + 2^-k)

The prediction sigma_u sqrt(1 + 2^-k) is ``weight_sigma`` in ``wakrim/sizing/dac6.py``, with the
unit's sigma_u = 0.747 % from the sizing. The reference unit's error reaches every weight through the
gate line, so it adds in power to the weight's own error.

A first layout, never committed, brought the sources out on a met1 line per row to a met2 spine. With it,
``signoff sim signoff/primitives.toml mirror6 --corner tt`` read the extracted weights up to 1.43 % low
(D3), against 0.003 % on the schematic. The source plane was added for this reason.

Resistors
---------

``wakrim/devices/resistor.py`` draws one ``res_high_po`` segment in one of the kit's fixed widths (0.35,
0.69, 1.41, 2.85 and 5.73 um). The segment is a vertical poly stripe with a contact head at each end.
The body between the heads carries the poly resistor marker (66/13), whose length is the l that Magic
extracts, and the subcircuit gives that l to the kit's model of the same width
(``sky130_fd_pr__res_high_po_1p41`` for 1.41 um) with its bulk terminal. Each head holds 0.19 by 2.0 um
licon slots, 0.51 um apart and at least 0.08 um inside the poly. The slots start on the marker's edge,
so the poly reaches 2.08 um beyond it, and li1, mcon and met1 cover them. rpm (0.2 um beyond the poly and
at least 1.27 um wide), npc (0.095 um) and psdm surround the poly. Any other width is refused, as is a
length under 0.51 um, which is the least resistor width of Magic's rules (0.35 um) plus the 0.08 um at
each end that Magic counts as resistor.

``wakrim/arrays/resistors.py`` places segments side by side at the least poly resistor spacing of
0.48 um, with one dummy segment on each side whose heads are tied to the bulk net. A P+ tap ring on the
bulk net encloses the row, and psdm fills the ring's hole. The dummies are shorted, so LVS drops them
and the subcircuits leave them out. The series array joins its segments at alternate ends with met1
straps. The load pair holds R (OUT to AVDD) and its match (OUTB to AVDD), one segment each with the
size that ``wakrim/sizing/dac6.py`` gives, side by side between the dummies, so the pair is its own
mirror image. One met1 strap joins the two top heads and is the AVDD pin.

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - Cell
     - Contents
     - Pins
   * - ``res_high_po_w0p35_l0p51``
     - one segment, least width and length
     - A, B, SUB
   * - ``res_high_po_w5p73_l0p51``
     - one segment, greatest width, least length
     - A, B, SUB
   * - ``res_high_po_w1p41_l5p685``
     - one segment of the dac6 load
     - A, B, SUB
   * - ``res_pair_w1p41_l5p685_d1``
     - dac6 load pair
     - OUT, OUTB, AVDD, B
   * - ``res_w1p41_l20p505_s10_d1``
     - charge pump loop filter R1, ten 1.41 by 20.505 um segments in series
     - A, B, SUB

Every pin is on met1. A is the bottom head of the first segment and B the free head of the last. SUB of
the segments and the series array, and B of the load pair, are the bottom side of the ring.

Hand calculation
~~~~~~~~~~~~~~~~

``wakrim/sizing/resistors.py`` reads the kit's ``res_high_po`` model and gives the value of n segments
in series as

R = n (Rhead + Rsheet (l + 0.247) / weff (1 + tc1 dT + tc2 dT^2)),

with Rhead = 345.83 ohm / (weff + 0.1558 um), weff = w - 0.001 um from 0.69 um up, Rsheet = 325 ohm/sq,
tc1 = 0.514e-3 /K, tc2 = 1.22e-6 /K^2 and dT the temperature minus 30 C, all at tt. At 27 C a 1.41 um
segment has a head of 221.0 ohm, and the load segment of 5.685 um gives 1587.2 ohm. For R1 the module
takes, among even segment counts whose length is at least 0.51 um, the one whose array with its dummies
is nearest to square. This gives ten segments of 20.505 um and 50003.4 ohm.

The kit's mismatch model gives the head a relative sigma of 0.063 / sqrt(w) and the body
0.0206 / sqrt(w l), with w and l in um. The two add in power, and two resistors of one segment each
differ by sigma((R1 - R2) / R) = sqrt(2) x sigma(R) / R, which is 1.370 % for the load pair. One ngspice
run of 200 such pairs of the kit's model, in ``tests/test_resistor_sizing.py``, gave 1.343 %.

Resistor benches
~~~~~~~~~~~~~~~~

The bench ``res_pair`` holds OUT and OUTB 1 V under AVDD, the drop at full scale, and prints each load's
resistance and their difference over their mean. The bench ``res_r1`` puts AVDD across R1. The bulk is
on AVSS in both.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Row
     - Figure
     - Limit
   * - res_out_value, res_outb_value
     - each load at tt
     - 1555.5 to 1618.9 ohm, the hand value +/-2 %
   * - res_pair_sigma
     - sigma of (R_OUT - R_OUTB) / R over 40 mismatch samples at tt
     - at most 1.6436 %, 1.2 times the prediction
   * - res_r1_value
     - R1 at tt
     - 49003.3 to 51003.4 ohm, the hand value +/-2 %

The value rows are taken at tt only. The hand value is that of the typical model, and the resistors
have no supply pin, so at the other corners they follow the kit's res corner and temperature by design.

``signoff run signoff/primitives.toml -j 1`` at commit 66a7ab4 (last line ``SIGNOFF OPEN``, open only on
the LVS of the two ring cells) passed DRC, LVS and PEX of every resistor cell and measured the following
on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Measured
     - Hand value
   * - R_OUT and R_OUTB at tt
     - 1599.1 ohm
     - 1587.2 ohm
   * - sigma of (R_OUT - R_OUTB) / R, 40 samples
     - 1.501 %
     - 1.370 %
   * - R1 at tt
     - 50132.7 ohm
     - 50003.4 ohm
   * - area of ``res_pair_w1p41_l5p685_d1``
     - 108.2 um2
     -
   * - area of ``res_w1p41_l20p505_s10_d1``
     - 646.8 um2
     -

The extracted load pair holds 11.9 ohm of wiring between each pin and its resistor (10.8 ohm on the OUT
or OUTB side, 1.1 ohm on the AVDD side), which accounts for the 0.75 % by which the loads read over the
hand value. The sample sigma of 40 runs has a standard error of about 11 %, so 1.501 % against 1.370 % is
within one standard error.
