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

Capacitors
----------

``wakrim/devices/mim.py`` draws one ``cap_mim_m3_1`` unit: a capm top plate of w by l, a met3 bottom
plate that encloses it by 0.14 um (capm.3), and one row of via3 along the lower edge of the capm under a
met4 band, which is the only way to the top plate. Sides from 2 to 30 um, the range of the kit's device
generator, are accepted on the 5 nm grid. A side outside that range or off the grid, and a parameter of
the wrong type, are refused with the limit's source.

The top plate is contacted along one edge because Magic counts met4 and via3 over the capm as met4 over
the bottom plate (84 aF/um2 in the kit's extraction rules), although the capm shields it. A unit covered
with via3 and met4 would gain about 4% of extracted capacitance that does not exist.

``wakrim/arrays/capacitors.py`` places rows by columns of units 0.84 um apart (capm.2a) inside a ring of
dummy units. All bottom plates lie on one met3 sheet, which is BOT. Each dummy's top plate is joined to
the sheet through via3 beside its capm, and every dummy is a capacitor with both plates on BOT. LVS drops
such shorted devices, which is why the subcircuit holds one instance a unit and no dummies while the
comparison stays exact. The top plates of each row are strapped on met4 in the channel under the row,
and the straps end on a met4 spine beyond the ring. The spine drops through via3 to a met3 pad (TOP),
and a met3 tab of the sheet is BOT. Both pins lie at least 1.34 um from every capm, which is capm.3 plus
capm.2b and the spacing that Magic asks between a capm and met3 off its bottom plate. A router on met3
can therefore reach them and treat the array body as a blockage.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - TOP
     - top plates, met3 pad under the met4 spine
   * - BOT
     - bottom plates and dummies, met3 tab of the sheet

``wakrim/sizing/mim.py`` reads the kit's continuous model, which signoff loads. It gives
C = ca (w + dw)(l + dw), with ca = sw_cap_mim_ca = 2.0 fF/um2 and dw = sw_cap_mim_dw = 0.15 um at tt.
Expanded, this is 2.0 fF/um2 of area, ca dw / 2 = 0.15 fF/um of perimeter and ca dw^2 = 0.045 fF a unit.
Every array is made of 250 fF units to keep arrays of different value matched in ratio. The side is solved
from the three terms and rounded to the grid (11.03 um, 249.98 fF), and the units fill the squarest
rectangle of their count.

.. list-table::
   :header-rows: 1
   :widths: 32 14 18 18 18

   * - Cell
     - Units
     - Hand value
     - Row at tt
     - Bounding box
   * - ``mim_2x2_w11p03_l11p03``
     - 2 by 2
     - 999.94 fF
     - 950.0 to 1049.9 fF
     - 2410 um2
   * - ``mim_4x4_w11p03_l11p03``
     - 4 by 4
     - 3999.76 fF
     - 3799.8 to 4199.7 fF
     - 5304.5 um2

The hand value is N (ca w l + ca dw (w + l) + ca dw^2). For the 1 pF cell this is 973.29 fF of area,
26.47 fF of perimeter and 0.18 fF of corners.

Capacitor bench
---------------

The bench ``mim`` drives each top plate with 1 V of AC at 1 MHz, holds the bottom plate at 0 V and takes
C from the imaginary part of the current into the bottom plate's source. The plates' capacitance to the
substrate does not reach that source and is left out. The rows ``mim_c_1p`` and ``mim_c_4p`` hold the
extracted value within 5% of the hand value at tt. The other corners move ca and dw by design and have no
row.

A second method in ``tests/test_mim.py`` feeds a 1 uA step into each top plate and divides the charge
through the bottom plate's source over 500 ns by the rise of the top plate. On the schematic with the
kit's tt models the two methods agree within 0.2%, and both read 1.3 pF and 3.1 pF planted between the
plates beside 2 pF from each plate to ground.

At commit 9e134c1, ``signoff run signoff/primitives.toml`` read the extracted arrays (parasitics "rc") as
follows, and ``signoff sim signoff/primitives.toml mim --corner tt --schematic`` gave the hand values to
0.01 fF. The excess is the met4 straps and bands over the met3 sheet, which Magic's extraction in that run
reports as 18.0 fF and 57.8 fF between the two nets.

.. list-table::
   :header-rows: 1
   :widths: 32 22 22 24

   * - Cell
     - Hand value
     - Extracted, tt
     - Deviation
   * - ``mim_2x2_w11p03_l11p03``
     - 999.94 fF
     - 1017.94 fF
     - +1.8%
   * - ``mim_4x4_w11p03_l11p03``
     - 3999.76 fF
     - 4057.58 fF
     - +1.4%

``signoff sim signoff/primitives.toml mim --corner ss_hot_low`` (cap high) read 1152.0 fF and 4593.7 fF,
and ``--corner ff_cold_high`` (cap low) read 892.89 fF and 3557.4 fF, against hand values of 1133.96 and
4535.84 fF, and 874.89 and 3499.54 fF, from the same model at those corners.
