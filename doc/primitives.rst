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

Steering pair
-------------

``wakrim/arrays/steering.py`` draws the nfet steering pair of dac6. M3 steers the unit current from X to
OUT and M4 steers it to OUTB. Both devices lie on one diffusion with the same even number of fingers, in
the order M4 M3 M3 M4, repeated. Every region between an M3 gate and an M4 gate is a source region on X,
so the two devices share their sources, and the gate centroids of M3 and M4 coincide at the row centre.
W is the width of each device, and each finger is W divided by the finger count. One dummy gate on its
own diffusion stands at each end of the row, with gate, drain and source on B.

The drains of M3 rise to the OUT bus on met1 above the row, and the source regions drop to the X bus on
met1 below it. The drains of M4 are joined by a met2 line across the middle of the row. The poly strap of
M4 lies above the row and the strap of M3 below it, so the gate line that follows DVDD at code 111111
stays away from OUT. A substrate tap with the B bus lies under the whole cell.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - OUT
     - drain of M3, met1 bus above the row
   * - OUTB
     - drain of M4, met2 line across the row
   * - X
     - common source of M3 and M4, met1 bus below the row
   * - GP
     - gate of M3, met1 pad on the lower strap
   * - GN
     - gate of M4, met1 pad on the upper strap
   * - B
     - substrate tap and dummies, met1

An odd finger count, a finger under 0.42 um wide, a length under 0.15 um, a size off the grid and a
parameter of the wrong type are refused. The cells ``steer_w1_l0p15_f2`` (the switch of the sizing, 1/0.15 um
in two fingers a device) and ``steer_w2_l0p15_f4`` (2/0.15 um in four fingers a device) are listed in
``signoff/primitives.toml``.

Steering pair benches
---------------------

The bench ``steer_ron`` holds OUT at the lowest OUT of dac6 (0.411 V), sinks 10 uA from X, and drives GP
at the least DVDD (1.62 V) at every corner, with GN at 0 V and OUTB at AVDD. It prints the on-resistance
of M3 as V(OUT) minus V(X) over the current. The limit is the switch rule of the sizing, Ron times 10 uA
under 30 mV, which is 3 kohm.

The bench ``steer_kick`` sets the pair as at code 111111. GP is at DVDD and GN at 0 V. OUT is held by an
ideal source at AVDD minus the full-scale current (630 uA) through the sized load (res_high_po,
1.41 by 5.685 um) at the corner. X is the drain of the sized cascode (4/0.5 um), whose gate is biased by
the replica diode (1/1.7 um) and whose source sinks 10 uA. A further 10 uA is fed into OUT, so the source
on OUT carries only the charge that the step moves. GP then steps up by 1 % of DVDD in 100 ps. The
current of the OUT source is integrated from 0.95 ns to 3 ns, less its mean before the step, and divided
by the step. The result (``c_signed_ff``) is the coupling capacitance from the gate of the on switch to
OUT, positive when the charge enters OUT. The row takes its magnitude (``c_ff``). The bench also prints
the rejection that this coupling alone would leave at the corner's load (``rejection_alone_db``).

The coupling limit is computed by ``wakrim/sizing/steering.py`` (``python3 -m wakrim.sizing.steering``
prints it). At code 111111 the gates of all 63 units follow DVDD, and the coupled current flows through
the load R to AVDD, so the ripple on OUT is 2 pi f R 63 C times the ripple on DVDD while R is far under
the impedance of the capacitance on OUT. B5 asks for 40 dB at 10 MHz, which gives
C at most 10^(-40/20) / (2 pi x 10 MHz x 1914.3 ohm x 63) = 1.3197 fF with the largest load of the sizing
(ff_hot_low). The row uses 1.319 fF. No attenuation of the drivers' filtered supply is counted. The same
relation turns the architecture's hand estimate of 270 fF in all on 1587 ohm into 31.4 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Ron, extracted (ohm)
     - Ron, schematic (ohm)
     - C, extracted (fF)
     - C, schematic (fF)
     - Rejection alone, extracted (dB)
   * - tt
     - 2271.5
     - 1951.5
     - 0.711
     - 0.787
     - 47.0
   * - ss_hot_low
     - 3249.9
     - 2933.9
     - 1.098
     - 0.994
     - 41.7
   * - ff_cold_high
     - 1711.8
     - 1389.0
     - -1.721
     - -0.965
     - 40.8
   * - ff_hot_low
     - 2229.1
     - 1906.4
     - 1.471
     - 1.313
     - 39.1

The figures were made at commit bb2cf82 by ``signoff sim signoff/primitives.toml steer_ron`` and
``signoff sim signoff/primitives.toml steer_kick``, each with and without ``--schematic``. Both rows are
missed with the sized cell and are listed in ``signoff/pending``.

The on-resistance misses at ss_hot_low, where the schematic pair reads 2934 ohm and the extraction adds
about 320 ohm. The sizing simulates the switch as one 1 um finger, which drops 26.5 mV at its worst
corner (``python3 -m wakrim.sizing.dac6``). The drawn pair has two 0.5 um fingers a device, which the kit
models as weaker, and one contact a source or drain region.

The coupling changes sign with the bias of M3. At the lowest OUT, M3 is deep in triode and X follows OUT,
so the gate charge to drain and source returns through OUT. At ff_cold_high, OUT sits at 1.139 V, M3 is
near saturation, and X follows the gate and draws the charge for its own capacitance from OUT. The
coupling alone leaves 39.1 dB at ff_hot_low, so B5 rests on the filtered DVDD of the switch drivers.

``tests/test_bench_steering.py`` checks each figure once by another route on the schematic pair. The
hand on-resistance takes gds and the threshold of one finger from the kit's operating point at the bench's
bias and corrects 1/gds to Vds over Id of a device in triode by (Vov - Vds) / (Vov - Vds/2). At ss_hot_low
the bench reads 2934 ohm and the hand calculation 2774 ohm. The step coupling is compared with an .ac run
at 10 MHz (1.313 against 1.305 fF at ff_hot_low, -0.965 against -1.018 fF at ff_cold_high), and at
ff_hot_low with the intrinsic and overlap capacitance from the gate of M3 to its drain and source at the
operating point (1.312 fF). These values are from the run folders of
``python3 -m pytest -q tests/test_bench_steering.py`` at commit bb2cf82.
