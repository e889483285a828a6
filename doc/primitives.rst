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
