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

``wakrim/blocks/dac6_unit.py`` draws one current cell of dac6 with the sizes of ``wakrim/sizing/dac6.py``:
the source nfet M1 (12/3 um in two fingers, both outer regions on AVSS), the cascode M2 (4/0.5 um) and the
steering pair M3 and M4 (1.2/0.15 um, one finger each). The drain of M2 and the sources of M3 and M4 are one diffusion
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

Measured on the extracted ``mirror_b6_w12_l3_f2`` by ``signoff run signoff/primitives.toml`` at commit
9e8b04a:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Weight
     - worst ratio deviation (%)
     - sigma(I)/I over 40 samples (%)
     - limit of sigma(I)/I (%)
   * - D0
     - 0.008 (ss_hot_low)
     - 0.920
     - 1.267
   * - D1
     - 0.028 (ff_cold_high)
     - 0.756
     - 1.097
   * - D2
     - 0.005 (ff_cold_high)
     - 0.664
     - 1.002
   * - D3
     - 0.013 (ss_hot_low)
     - 0.545
     - 0.951
   * - D4
     - 0.025 (ss_hot_low)
     - 0.497
     - 0.924
   * - D5
     - 0.057 (ss_hot_low)
     - 0.453
     - 0.910

Every weight's sigma lies under the prediction, and the large weights lie furthest under it. Their error
is mostly the reference unit's, because the 64 units of D5 add only about 0.09 % of their own. That leaves
about 0.44 % for the reference unit, against the 0.747 % that the sizing gives one unit. Over 40 samples
a sigma is known to about 11 %, so the gap is more than sampling spread. Its cause has not been looked
into. The sizing's prediction is kept as the limit.

A first layout, never committed, brought the sources out on a met1 line per row to a met2 spine. With it,
``signoff sim signoff/primitives.toml mirror6 --corner tt`` read the extracted weights up to 1.43 % low
(D3), against 0.003 % on the schematic. The source plane was added for this reason.

Guard rings and isolation
-------------------------

``wakrim/devices/rings.py`` draws the two rings that keep the analog substrate apart from the digital
ground. The P+ guard ring is a closed loop of tap under psdm around an inner box, with licon, li1, mcon
and met1 along its middle, on the ring's net. The deep-n-well N-ring is an nwell loop with an N+ tap and
the same contact stack along its middle. Its dnwell fills the hole and stops short of the ring's outer
edge by the kit's nwell.5 overlap, so the p-well inside is isolated from the substrate. Both take the
inner box and the ring width. A ring narrower than one contact with its tap enclosure, or an inner box
too small for the kit's rules, is refused with the rule's name.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Cell
     - Contents
   * - ``ptap_ring_4x3_w0p41_avss``
     - P+ ring on AVSS around a 4 by 3 um hole, 0.41 um wide
   * - ``dnw_ring_4x3_w0p41_dvdd``
     - N-ring on DVDD around a 4 by 3 um deep-n-well hole, 0.41 um wide
   * - ``iso_nfet_group``
     - three 1/0.5 um nfets inside a P+ ring on AVSS, which is their bulk
   * - ``iso_inverters``
     - two inverters in a deep-n-well island: the pfets in the N-ring's nwell on DVDD, the nfets in the
       isolated p-well on DVSS, and a P+ ring on AVSS around the island

In ``iso_inverters`` the digital ground DVSS reaches only the isolated p-well, and AVSS only the
substrate ring, so the extracted netlist keeps the two nets apart and LVS compares them as separate
pins. The two ring-only cells hold no device. Signoff's lvs refuses a schematic without a device, so
those two cells are open in ``signoff/pending`` for that tool reason. The rings check and the LVS of
``iso_nfet_group`` and ``iso_inverters``, which draw the same rings, stand in for them.

Layout checks
-------------

The project's layout checks run on built GDS files. Each prints one line an item and ends with a
verdict line. A missing or unreadable GDS, a file with more than one top cell and no cell named, or an
array without gates fails the check. The shields and density checks find nets by their labels on met1 to
met3 (``wakrim/checks/nets.py``), and a label that lies on no metal or on two disconnected nets fails them.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Check
     - Command
     - Passes when
   * - rings
     - ``python3 -m wakrim.checks.rings GDS --ring NET:KIND ...``
     - every declared ring (KIND p for a P+ ring, n for an N-ring) is found as one closed loop of tap and
       implant carrying contacts and labelled metal of NET, and every gate lies inside a ring of its
       domain (a gate over dnwell inside an N-ring, every other gate inside a P+ ring)
   * - centroid
     - ``python3 -m wakrim.checks.centroid GDS --bits N [--fingers 2] [--key drain|switch]``
     - for every weight and the reference, the centroid of its unit gates lies within 0.75 unit pitch of
       the array centre, and each weight has exactly 2^k units
   * - shields
     - ``python3 -m wakrim.checks.shields GDS``
     - each of OUT, OUTB and VCASC is found, every straight run of it on met1 to met3 at least 1.5 um long
       has AVSS metal of its layer in the band one track pitch deep beside each long edge over its whole
       length, and AVSS is one net
   * - density
     - ``python3 -m wakrim.checks.density GDS (--net NAME=MA ... | --block MODULE)``
     - every net of the current table is found, every wire of it on met1 to met3 is at least I / J wide,
       and every cluster of its cuts at a layer change holds at least ceil(I / cut limit) cuts

The rings check starts from the declared rings, so a cell with no ring fails instead of passing on an
empty list. The cells and their declared rings are listed in ``DECLARED`` of ``wakrim/devices/rings.py``.

The centroid check extracts every MOS gate with its nets (``wakrim/checks/gates.py``), finds each
weight's gates by a key, and groups the unit gates into units of two fingers on one diffusion. The array
centre is the centre of the unit gates' bounding box, dummies included. The pitch is the median spacing of
neighbouring units in a row and in a column, so one unit moved off the grid does not change it. A weight
whose gates differ in size from the others fails.

The key is chosen with ``--key``:

drain (the default, for the mirror arrays)
   A weight's gates are those with its drain net (D0 to D5, REF) on a diffusion side. The unit gates are
   all gates of the weights' size. A drain net that the bit count does not declare fails.

switch (for dac6 and dac6_array, whose unit drains are each unit's own node P)
   From every gate on the switch line SWk, the check walks through unlabelled nets only, which are the
   unit's own nodes X and P, and takes as the unit's current source the gates on the node farthest from
   the switch (M1 below the cascode). The reference unit is found from the gates with a diffusion side on
   the current sources' gate line, because its switch drains are tied there. Both keys are wiring that a
   unit keeps wherever it is placed, so a faulty placement moves the traced gates with it. The unit gates
   are the traced current sources and the dummies (gates of their size with every terminal on one net),
   so that the bias cell's MN, of the same size, is not taken for a unit. A switch line that the bit count
   does not declare fails, as does a switch line whose switches do not lead to as many separate units.

On the listed mirror arrays and on dac6 the worst weights are D0 and REF, at 0.707 pitch, as placed. The
row-placed 6-bit mirror array fails with REF at 4.95 pitch. The rows of dac6's array alternate in
orientation, so their spacing alternates between 9.97 and 10.43 um, and the median sets the pitch along y
to 9.97 um, which five of the nine spacings have.

The shields check takes its three nets from its own code, never from the router's flags, so a net that
loses its shield flag still has to be shielded. A run is a part of the net's merged metal that survives an
opening of 1.5 um along its axis. Shorter pieces, which are via landings, pin stubs and the unit's own
drain columns, are not checked, and the report's first line says so. The AVSS shapes in each band are
projected onto the run's axis, and every uncovered stretch is a gap, down to one grid step. Where the net's
own metal of the layer lies in the band, as the other run of a junction does, no AVSS fits within the
layer's spacing of it, and that stretch is not asked; a via landing that takes only part of the band's
depth leaves the rest asked. Only metal of the net labelled AVSS counts, so a shield piece that is not
joined to AVSS leaves a gap. A net shorted to AVSS fails.

The density check reads the block's table of average currents (``CURRENTS`` of
``wakrim/blocks/dac6_array.py`` with ``--block``). Each net's every wire is held to the net's whole
current, also where a branch carries only one unit's share. The width limit is I / J rounded up to the
next nm (0.233 um for AVSS at 0.65 mA on met2). Cuts of one layer on the net are grouped into clusters,
two cuts in one cluster when they are at most twice the cut spacing rule apart. Licon counts only on
diffusion and tap; a gate contact carries no average current.

Both checks run in pytest on the built ``dac6_array``. Their own tests hold the cases just past each
limit (a shield gap of one grid step, a width one grid step under I / J, one cut short), and the case of
OUT at 0.63 mA through one via cut, which fails. The planted faults ``shield_deleted`` and
``strap_narrowed`` must fail them on ``dac6_array``.

Gradient model
--------------

``wakrim/analysis/gradient.py`` predicts the INL that a linear threshold gradient causes in a built
array. Each unit gate gets a threshold shift of G times its distance from the array centre along the
diagonal, (dx + dy)/sqrt(2). A finger's current changes by -gm/I times its shift, with gm/I of the unit
source nfet from the sizing (13.08 /V), and a weight's current is the sum over its fingers. The 64-code
transfer is built from the weights, and the endpoint and best-fit INL are taken in LSB of the endpoint
step and of the fitted slope.

The stated stress gradient is G = 0.2 mV/um (200 mV/mm). ``make gradient`` writes the table of both
placements from 10 to 300 mV/mm into ``doc/gradient.txt``, from ``mirror_b6_w12_l3_f2`` and its row-placed
twin ``mirror_b6_w12_l3_f2_row``, which ``make`` draws into ``build/compare/`` for this comparison only.
The table below was made by ``make gradient`` at commit 9e8b04a. A test rebuilds it and compares it with
the committed file.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - G (mV/mm)
     - centroid endpoint (LSB)
     - centroid best-fit (LSB)
     - row endpoint (LSB)
     - row best-fit (LSB)
   * - 10
     - 0.0007
     - 0.0004
     - 0.0439
     - 0.0436
   * - 50
     - 0.0034
     - 0.0018
     - 0.2196
     - 0.2185
   * - 200
     - 0.0137
     - 0.0073
     - 0.8795
     - 0.8854
   * - 300
     - 0.0206
     - 0.0109
     - 1.3203
     - 1.3395

At 10 mV/mm, near the gradients expected beside the microcontroller core, the row placement moves INL by
0.04 LSB, too little for B1 to tell the placements apart, which is why the stress value is used. The
common-centroid placement cancels the linear term for every weight of two or more units. The residual
comes from D0 and REF, each 0.71 pitch from the centre on opposite sides (a shift of 1.07 mV each at the
stress gradient).

A test holds the model to a hand calculation on the built 6-bit array. The REF gates sit half a pitch
right of and above the centre (pitch 7.27 by 7.84 um), which gives 0.2 mV/um x (3.635 + 3.92) um / sqrt(2) = 1.068 mV, and
the D0 gates the same with the opposite sign. The gradient bench of dac6, which applies the same shifts
to the extracted M1 devices, is not built yet.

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
parameter of the wrong type are refused. The cells ``steer_w1p2_l0p15_f2`` (the switch of the sizing, 1.2/0.15 um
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
the replica diode (2/3.7 um) and whose source sinks 10 uA. A further 10 uA is fed into OUT, so the source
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
     - 1909.7
     - 1593.4
     - 1.085
     - 1.130
     - 43.3
   * - ss_hot_low
     - 2686.7
     - 2373.4
     - 1.499
     - 1.377
     - 39.0
   * - ff_cold_high
     - 1396.8
     - 1078.0
     - -1.602
     - -0.830
     - 41.4
   * - ff_hot_low
     - 1847.9
     - 1529.6
     - 1.804
     - 1.637
     - 37.3

The extracted figures were made at commit 53450e0 by ``signoff run signoff/primitives.toml --only spec``,
the schematic ones by ``signoff sim signoff/primitives.toml steer_ron --schematic`` and the same for
``steer_kick``. steer_ron is met at every corner. steer_kick is missed at three corners and is listed in
``signoff/pending``.

The first pair, ``steer_w1_l0p15_f2`` at commit bb2cf82, read 3250 ohm at ss_hot_low. The sizing then
simulated the switch as one 1 um finger (26.5 mV at its worst corner), while the pair draws two 0.5 um
fingers a device, which the kit models as weaker, with one contact a source or drain region, which the
extraction put at about 320 ohm. The sizing now simulates the switch as drawn: two fingers of W/2 behind
the resistance of their contacts, 185 ohm a licon from the kit's Magic extraction rules, for the shared
drain region and the two source regions in parallel (278 ohm with one licon a region). It chose 1.2 um
with a drop of 28.1 mV, against the 26.9 mV that the extraction reads at ss_hot_low. The wider switch
raises the coupling from 1.47 to 1.80 fF at ff_hot_low.

The coupling changes sign with the bias of M3. At the lowest OUT, M3 is deep in triode and X follows OUT,
so the gate charge to drain and source returns through OUT. At ff_cold_high, OUT sits at 1.139 V, M3 is
near saturation, and X follows the gate and draws the charge for its own capacitance from OUT. The
coupling alone leaves 37.3 dB at ff_hot_low, so B5 rests on the filtered DVDD of the switch drivers.

``tests/test_bench_steering.py`` checks each figure once by another route on the schematic pair. The
hand on-resistance takes gds and the threshold of one finger from the kit's operating point at the bench's
bias and corrects 1/gds to Vds over Id of a device in triode by (Vov - Vds) / (Vov - Vds/2). At ss_hot_low
the bench reads 2934 ohm and the hand calculation 2774 ohm. The step coupling is compared with an .ac run
at 10 MHz (1.313 against 1.305 fF at ff_hot_low, -0.965 against -1.018 fF at ff_cold_high), and at
ff_hot_low with the intrinsic and overlap capacitance from the gate of M3 to its drain and source at the
operating point (1.312 fF). These values are from the run folders of
``python3 -m pytest -q tests/test_bench_steering.py`` at commit bb2cf82, on the 1 um pair.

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

Driver-supply filter
--------------------

``wakrim/blocks/supply_filter.py`` draws the RC filter that feeds the switch drivers of dac6 from DVDD.
CF is an nfet_01v8 MOS capacitor with its gate on VF and its source, drain and body on DVSS, with one
cap_mim_m3_1 over it from VF to DVSS. RF is a series array of 0.35 um res_high_po segments with a dummy on
each side, in its own P+ ring on DVSS. Both sit in an isolated p-well: a deep-n-well island whose N-ring is
on DVDD, with a P+ ring on AVSS around it. The cell ``rcf_r10x0p35x4p015_m6x6x6x2`` holds ten 0.35 by
4.015 um segments and two rows of six 6 by 6 um fingers under a 30 by 13.37 um MIM, in 56.4 by 20.1 um
(1,137 um2, against 7,500 um2 for the MIM filter that it replaces).

The two rows of fingers face one poly strap, whose met1 bus runs to a VF spine on the left. Every source
and drain column runs to a P+ tap strip below or above the rows, and the tap strips run to a DVSS spine on
the right, which also covers the left side of the resistor's ring. The MIM starts capm.11 (1.34 um) right
of the met3 island that joins its top plate to the VF spine, and ends 30 um further, its greatest side, so
that it leaves the right end of the rows and the resistor bare. The first head of RF reaches the VF spine
on met2, and the last head the N-ring on met2. The N-ring carries a met1 label DVDD and the P+ ring a met1
label AVSS, so that the rings check finds both.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - DVDD
     - supply input, met2 at the right edge, on the last head of RF and the N-ring
   * - VF
     - filtered supply of the drivers, met3 at the left edge, from the island of the MIM top plate
   * - DVSS
     - ground of the drivers, met3 at the bottom edge, a tail of the MIM bottom plate, which reaches the
       tap strips through a via stack
   * - AVSS
     - substrate, met2 at the bottom edge, over the P+ ring

``contents(d, ...)`` draws the same rows, resistor and MIM into a given drawing without the rings and
pins, and returns the met2 end of RF on DVDD, the met3 island of VF, the met3 tail of the bottom plate, the
box that an island's rings must enclose and the capm. ``layout`` adds the N-ring at 0.38 um from that box,
the P+ ring at 0.38 um outside the N-ring, and the pins. The cell is listed in ``DECLARED`` of
``wakrim/devices/rings.py`` with the rings AVSS:p and DVDD:n.

Sizing
~~~~~~

``wakrim/sizing/supply_filter.py`` simulates one 6 um wide finger of each candidate length with ngspice at
every corner, gate at the corner's supply and the rest at 0, and takes its capacitance from the imaginary
part of the gate admittance at 10 MHz. VF sits at DVDD, so the channel is in inversion and the figure is
near the oxide capacitance, 8.3 fF/um2 from the model's toxe of 4.148 nm. The real part gives the
channel's series resistance, and 2 pi f Rs C at 10 MHz stays near 1e-4, so the channel's resistance does
not matter at this length. Fingers of 6 um by 4 or 6 um lie inside the kit's 5 to 7 um and 4 to 8 um
model bins, which the sizing reads from the model file and checks.

Of the lengths, finger counts up to 8 and row pairs up to 3, the sizing keeps the smallest drawn cell whose
CF, the fingers plus the MIM as drawn by the kit's continuous model, is at least 4 pF at every corner,
the first cut of the architecture. A smaller CF would mean more droop on VF at a major carry, and the
resistor costs little area, so the split is kept. It then chooses the least RF, in segments whose count
and length ``wakrim/sizing/resistors.py`` picks, for which the loss at 10 MHz,
10 log10(1 + (2 pi f RF CF)^2), is at least 21 dB at every corner, the rule of 20 dB with 1 dB kept for the
model and the extraction. The worst corner is ff_cold_high, where RF and the MIM are low.
``python3 -m wakrim.sizing.supply_filter`` prints the table below at commit 6999748.

The sizing takes the capm and the area of each candidate from ``cells/rcf_geometry.txt``, a table of every
cell that its search weighs, as ``wakrim/blocks/supply_filter.py`` draws it. ``python3 -m
wakrim.blocks.supply_filter`` runs the search with the drawing in place of the table and writes the table
again, and ``make cells`` does so before the build. A candidate missing from the table stops the sizing, and
a test draws every row again and compares it with the table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - MOS (fF/um2)
     - CMOS (pF)
     - CMIM (pF)
     - CF (pF)
     - RF (kohm)
     - Pole (kHz)
     - Loss (dB)
   * - tt
     - 7.899
     - 3.412
     - 0.815
     - 4.228
     - 49.58
     - 759.3
     - 22.42
   * - ss_hot_low
     - 7.801
     - 3.370
     - 0.918
     - 4.288
     - 57.46
     - 645.9
     - 23.82
   * - ff_cold_high
     - 7.971
     - 3.443
     - 0.718
     - 4.162
     - 42.76
     - 894.3
     - 21.00
   * - ff_hot_low
     - 7.815
     - 3.376
     - 0.918
     - 4.294
     - 61.29
     - 604.7
     - 24.39

Verification
~~~~~~~~~~~~

The bench ``rcf`` puts 1 V of AC on DVDD at the corner's supply, sweeps 1 kHz to 100 MHz, and prints the
loss to VF at 10 MHz (``attenuation_db``) and the -3 dB frequency (``pole_khz``). DVSS and AVSS are at 0,
and VF carries no load, so it sits at DVDD. The rows ``rcf_attenuation`` (at least 20 dB) and
``rcf_pole`` (at most 1000 kHz) hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Loss, schematic (dB)
     - Loss, extracted (dB)
     - Pole, schematic (kHz)
     - Pole, extracted (kHz)
   * - tt
     - 22.42
     - 22.60
     - 759.2
     - 743.8
   * - ss_hot_low
     - 23.82
     - 23.99
     - 645.7
     - 633.4
   * - ff_cold_high
     - 21.01
     - 21.20
     - 894.2
     - 874.8
   * - ff_hot_low
     - 24.39
     - 24.56
     - 604.6
     - 593.3

Both columns come from a configuration that lists only this cell with the ``rcf`` bench and rows of
``signoff/primitives.toml``, at commit 6999748: ``signoff sim CONFIG rcf --schematic`` for the schematic
and ``signoff run CONFIG`` for the extracted figures, where drc, lvs, pex and spec passed.
``signoff run signoff/primitives.toml`` was not run on this cell. The extracted loss is 0.2 dB above the
schematic, from the capacitance of the wiring on VF.

A test runs the bench once on the schematic with the kit's tt models and holds it to the hand value within
0.3 dB, and once on an ideal RC of known value. A second test simulates the netlist that
``signoff extract signoff/primitives.toml rcf_r10x0p35x4p015_m6x6x6x2`` writes to ``build/extracted/``,
drives VF at tt and takes the capacitance at VF at 10 MHz. Less the MIM by hand, it is held to the
fingers' hand value within 10 %. At commit 6999748 it read 4.281 pF in all, and 3.466 pF against
3.412 pF for the fingers. The drivers' supply current, the DC drop that it makes across RF and the droop
at a major carry belong to the ripple and settle benches of dac6, which are not built yet.

Switch drivers
--------------

``wakrim/blocks/drivers.py`` draws ``dac6_drivers``, the twelve inverters that drive the switch gate lines
of ``dac6_array``, in their own deep-n-well island. For each bit k a complement inverter takes D_k to SWB_k
and a true inverter takes SWB_k to SW_k. The pfets' sources are on VF, the filtered supply of the
driver-supply filter, and their nwell joins the N-ring on DVDD. The nfets' sources and the isolated
p-well are on DVSS, and a P+ ring on AVSS encloses the island. The inverters stand in one column, the true
inverters of SW0 to SW5 at the bottom and the complement inverters of SWB0 to SWB5 above them, so that
the outputs leave the right edge in the order of the array's switch pins. Each row holds its nfet on the
left and its pfet, twice as wide, on the right. A device of more than four fingers is drawn as several
devices of at most four, each with a gate contact at both ends where its last region is a source, so
that no gate is reached through a long li strap. SWB_k runs down to its true inverter on a met3 track
left of the nfets. Each row's sources have a strap with a via every 0.6 um, on met2 to the DVSS spine
and on met3 to the VF spine.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pin
     - Function
   * - D0 to D5
     - code inputs, met2 on the left edge
   * - SW0 to SW5, SWB0 to SWB5
     - switch gate lines, met2 on the right edge, from bottom to top in that order
   * - VF
     - supply of the pfets, met3 on the top edge
   * - DVDD
     - N-ring and pfet wells, met2 on the top edge and the ring's met1
   * - DVSS
     - nfet sources and isolated p-well, met2 on the top edge
   * - AVSS
     - P+ ring, met1

``wakrim/sizing/drivers.py`` sizes every inverter in proportion to its load, so that each sees the same
load per um of nfet and the six bits switch after the same delay. The load of SW_k is 2^k switch gates,
the gate line of SW_k in ``dac6_array`` and the drivers' own routing of SW_k. The load of SWB_k adds the
input of its true inverter. The switch gate is the charge that a 0 to 1.8 V ramp puts on the gate of
the 1.2/0.15 um switch in two fingers at tt, with drain and source at the lowest OUT, over the swing,
1.274 fF (the model's cgg leaves the overlap out and reads near half of it). The gate lines take their
lengths from the router's report and the area and fringe capacitance of each metal from the kit's Magic
tech file. The drivers' own routing is measured on the cell's layout, with twice the sidewall coupling
of each input line to the output line beside it, and the widths are sized again until the routing moves
by under 0.05 fF. The lightest load gets 1.5 um of nfet, the pfets are twice the nfets, L is 0.18 um for
the nfets and 0.15 um for the pfets, and no finger is wider than 3 um. The nfets are longer than the least
length because at ff and -40 C an nfet of 0.15 or 0.16 um makes an inverter's ``.dc`` step fall into gmin
stepping (``tests/test_driver_convergence.py``). A device over 2 um has an even number of fingers, so that every drain region
is shared by two fingers and its wiring grows with W alike in every inverter. Layouts that were never
committed showed why: with a 1.0 um lightest inverter bit 0 lagged the others by about 10 ps at
ss_hot_low in the extracted cell, and with odd finger counts bits 1, 3 and 5 lagged by 2 to 3 ps. ``python3 -m wakrim.sizing.drivers`` prints the loads, the
widths and the 50 % delays of SW_k and SWB_k from a D_k edge at every corner of ``dac.limits.toml``,
with the loads as capacitors and the drivers and VF at the corner's vdd. The build sizes the widths as it
draws the cell, and writes each output's own routing that its inverter was sized for and the inverter as
drawn to ``build/route/dac6_drivers.txt``. The delay sizing reads that report, sizes the widths again from
it and stops where they differ from the drawn ones, so it runs after the build (``make`` orders it so).

The bench ``drivers`` loads each output of the extracted cell with the array's share of its load as a
capacitor, feeds VF and DVDD from vdd, steps every D_k at once, and prints the delay of each output
for both directions of the D edge. ``skew_rise_ps`` and ``skew_fall_ps`` are the spread over the six bits,
largest less smallest, the larger of the SW_k and SWB_k spreads. The rows ``driver_skew_rise`` and
``driver_skew_fall`` allow 5.8 ps, twice the largest spread of the sizing's delays at any corner when the
nfets were 0.15 um long (2.89 ps at ss_cold_low with D falling), so that the layout may add as much skew as
the widths leave. With the nfets at 0.18 um the sizing's largest spread is 2.93 ps, and the rows keep
5.8 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Spread, sizing, D rising (ps)
     - Spread, sizing, D falling (ps)
     - Spread, extracted, D rising (ps)
     - Spread, extracted, D falling (ps)
   * - tt
     - 0.63
     - 1.00
     - 2.06
     - 3.17
   * - ss_hot_low
     - 1.49
     - 2.60
     - 3.77
     - 5.37
   * - ff_cold_high
     - 1.42
     - 1.84
     - 1.99
     - 3.00
   * - ff_hot_low
     - 0.67
     - 1.49
     - 1.98
     - 3.42

The sizing figures were printed by ``python3 -m wakrim.sizing.drivers`` and the extracted ones by the
fresh-clone ``.ci/run`` at commit 4091aba. The largest extracted spread, 5.37 ps at ss_hot_low with D
falling, is SW0's fall, 124 ps against 119 to 121 ps for the other bits; with the nfets at 0.15 um (commit
033afa6) that spread was 3.14 ps, so the longer nfets took most of the rows' margin there. The island is
31.45 by 62.96 um, 1980 um2, against 31.15 by 62.5 um with the 0.15 um nfets.

Router
------

``wakrim/route/router.py`` wires a list of nets on met1, met2 and met3. Each net gives its pins as boxes
on a layer, its average current, a shield flag, the layers it may run on and, if it needs them, boxes it
must keep its wires out of. The layers run in their preferred directions on the track pitches of the
kit's technology LEF (``PITCH`` and ``DIRECTION`` in ``wakrim/tech.py``): met1 along x at 0.34 um, met2
along y at 0.46 um and met3 along x at 0.68 um. A block may turn the layers, as long as neighbouring
layers cross. The centre line of every pin is added to the tracks, so every pin has a node at its centre.

The nets are routed one after the other in the order given. A net grows from its first pin, and each
search, an A* search over the nodes, joins the unconnected pin nearest to a connected one. A step costs its
length along the preferred direction and four times its length the wrong way. A layer change costs 2 um.
A node is open to a net when the net's wire, and at a layer change its cut array's landings, keep the
spacing rule to every shape of another net, drawn before or by the router. A pin on a layer that the net
may not run on is left through a via. A keep-out box bars the net's wires but not its via landings. A
pin that no search reaches is an error naming the net and the pin; a search stops after 3,000,000
expansions and fails.

A wire is as wide as the larger of the layer's least width and the net's current over the layer's limit,
rounded up to an even number of grid steps so that it stays on the grid about its track
(``wakrim/route/density.py``). Every layer change places ceil(I / limit) cuts in a line along the upper
layer's direction, and each metal takes its larger enclosure along its own direction. The current-density
table is ``CURRENT_LIMIT`` in ``wakrim/tech.py``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layer or cut
     - Limit
     - OUT at 0.63 mA
   * - met1, met2
     - 2.8 mA/um
     - 0.23 um
   * - met3
     - 6.8 mA/um
     - 0.3 um (least width)
   * - licon, mcon
     - 0.36 mA a cut
     - 2 cuts
   * - via
     - 0.29 mA a cut
     - 3 cuts
   * - via2, via3
     - 0.48 mA a cut
     - 2 cuts

The technology LEF gives licon no limit, so licon takes the limit of mcon.

A net with the shield flag moves only in the preferred direction of each layer and only where both of its
shield lines are clear of every metal but the ground net's. The shield lines lie on the same layer, as
wide as the ground net's current asks, at the larger of the track pitch and the net's widest landing plus
the spacing rule plus half the shield width from the net's centre. Every run of 1 um or more gets one on
each side, lengthened by up to 0.9 um at each end where clear, so that it crosses the shields of the run
that meets it on the next layer. Where ground metal crosses a shield on the layer above or below, a cut
array of the ground net's count ties the two, and a shield that only touches ground metal of its own
layer is joined to it. Each shield must reach the ground metal that the drawing held already, through
ties and other shields, or the route fails. After the last net, each shielded run gets a ground wire as
wide as the run on the layer below, where that layer is free by the wide-metal spacing rule and the wire
meets ground metal of its own layer. A run on met1 has li1 below it, which the router does not use, so it
gets none.

The router then lengthens pieces under the least area, closes gaps and notches under the spacing rule
inside one net, and checks the spacing, width and area rules on met1 to met3 and every touch between two
nets. A fault in any of them is an error. The route report, ``build/route/<cell>.txt``, gives for each net
its current, the length and width of its wire on each layer, the cut count of its layer changes and its
shield net. The layout checks do not read it. ``tests/test_router.py`` holds the report's widths and cut
counts to the hand values above and runs the density and shields checks on small routed layouts.

Routed unit array
-----------------

``wakrim/blocks/dac6_array.py`` places 10 by 10 tiles of the unit cell at a pitch of 9.2 um. The 63 units
and the reference unit take the common-centroid placement of ``mirror_b6_w12_l3_f2``, and the outer ring
of 36 tiles are dummy units. A dummy keeps M1, M2 and the diffusion of the unit but leaves out the switch
gates, so that M2's drain reaches the contacted switch drains, and every terminal is tied to AVSS in li1.
LVS drops the dummies as shorted devices. Rows alternate in orientation, so the tops of two rows (switch,
VCASC and G pins) face one channel of 3.4 um and their bottoms (SWB pins and the tap buses) face one of
2.72 um. Two rows and their channels take 20.4 um, 30 met3 tracks. The cell is 106.2 by 99.6 um
(10,580 um2), with 8.28 um on the left for the switch lines and G and 6.44 um on the right for OUT, OUTB
and VCASC.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Layer
     - Function
   * - OUT, OUTB
     - met3
     - drains of the OUT and OUTB switches of the 63 units, right edge
   * - SW0 to SW5, SWB0 to SWB5
     - met3
     - switch gates of bit k's 2^k units and their complements, left edge
   * - SWREF, SWBREF
     - met3
     - switch gates of the reference unit, held on and off from outside, left edge
   * - VCASC
     - met3
     - cascode gates of all 64 units, right edge
   * - G
     - met3
     - source-nfet gates of all 64 units and both switch drains of the reference unit, which is a diode
       through its cascode and switch, left edge
   * - AVSS
     - met2, met4
     - sources, taps and dummies; the bottom ends of the outer straps and the met4 plane

The subcircuit holds the unit's subcircuit and one instance a unit (``XD5_0`` to ``XD5_31`` down to
``XD0_0`` and ``XREF``), so each unit's node P can be found by its instance name.

The nets are routed in the order OUT, OUTB, VCASC, SW5 to SW0, SWB5 to SWB0, SWREF, SWBREF and G. Inside
the array every net is kept off met2 except in a window about each of its pins, so the shielded nets run
on met3 over the rows, one wire a row each, and the others run in the channels. OUT, OUTB and VCASC turn
down the right edge on met2 and the switch lines and G down the left edge. The route report of the run
below gives OUT 600 um of met3 and 69 um of met2, 63 layer changes of three via cuts and 72 of two via2
cuts.

AVSS carries the 64 units' 0.64 mA and, in dac6, the 10 uA of the cascode bias branch, 0.65 mA in the
table, so every AVSS wire on met1 and met2 is at least 0.233 um wide and every via change holds three
cuts. A met2 strap 2.3 um wide runs over the M1 side of each column of tiles, clear of node P's met2, with
three via cuts onto each tile's tap bus. The met3 left free by the routing is filled with an AVSS plane
kept 0.4 um off every other met3 shape (the wide-metal rule), with two-cut via2 arrays every 2 um onto the
straps, and a solid met4 plane over the whole array is cut down to it every 4 um. A unit's current moves
by gm/I = 13.1 %/V of its source potential, about 1.3 % a mV, so the straps were judged by the spread of
the source potential of the 128 M1 fingers that an extracted run shows. The command bench
``avss_drop`` (``benches/avss_drop.py``) reads each finger's AVSS terminal from the rc netlist, sets
code 111111 with OUT and OUTB at 0.9 V, and prints the spread; the own row ``array_source_drop`` holds it
to a tenth of the unit's sigma, 0.1 x 0.747 % / 13.08 %/V = 57.1 uV. A layout that was not committed read
105 uV at tt with the straps and the met3 plane alone and 29 uV with the met4 plane added (``signoff sim``
of the bench), and 34 uV with via3 every 2 um. The committed layout, with via3 every 4 um because that
halves the array's factorization time (see the design review, AVSS drawing), reads 43.3 uV at every corner,
which moves a unit by 0.057 %. A test runs the bench's script on a hand-written netlist
of known resistors and currents and holds both figures to the hand values.

The bench ``array_weights`` feeds 10 uA into G and biases VCASC from the sizing's replica diode. OUT and
OUTB are held at 0.9 V. One operating point sets code 111111, and then each bit alone is steered to OUTB
by ``alter`` of the switch lines' sources, each point starting from the last (a ``.dc`` over a selector fell
into gmin stepping at every point at ff_hot_low).
The fall of I(OUT) is bit k's weight at full scale, and its error against 2^k times the mean unit
current (I(OUT) at 111111 over 63), in LSB, is 2^k times its relative error. The row ``array_weights``
takes the largest of the six, at most 0.1 LSB. The solver is KLU, which takes one operating point of the
extracted array (some 50,000 resistors) from 28 s to under 1 s. A test runs the deck on a stand-in array
of current sources with planted weight errors and holds each figure to the hand value.

``signoff run signoff/primitives.toml`` at commit 35961d4 passed drc, lvs and pex on ``dac6_array`` and
read, in LSB:

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 11 11 11 11 10 9

   * - Corner
     - D0
     - D1
     - D2
     - D3
     - D4
     - D5
     - I(OUT) (uA)
     - drop (uV)
   * - tt
     - 0.0011
     - -0.0047
     - -0.0022
     - -0.0023
     - -0.0010
     - 0.0092
     - 633.6
     - 33.7
   * - ss_hot_low
     - 0.0010
     - -0.0039
     - -0.0019
     - -0.0021
     - -0.0008
     - 0.0076
     - 632.9
     - 33.8
   * - ff_cold_high
     - 0.0013
     - -0.0055
     - -0.0027
     - -0.0030
     - -0.0013
     - 0.0106
     - 634.3
     - 33.7
   * - ff_hot_low
     - 0.0009
     - -0.0039
     - -0.0019
     - -0.0021
     - -0.0008
     - 0.0075
     - 633.1
     - 33.8

The worst weight is D5 at ff_cold_high, 0.0106 LSB against the row's 0.1. The shields and density checks
pass on the built array in pytest. The centroid check is not run on it, because the array's drains are
the units' own nodes P and carry no weight label.

Cascode bias
------------

``wakrim/blocks/dac6_bias.py`` draws the branch that makes VCASC from the reference current, with the
sizes of ``wakrim/sizing/dac6.py``. MN is a copy of the unit's source nfet (12/3 um in two fingers) with
its gate on the gate line G. It sinks the current of the diode-connected pfet MP1, and MP2 mirrors it
into the diode-connected nfet MB (2/3.7 um), whose gate and drain are VCASC. MP1 and MP2 are 12/3 um in
three fingers each and share one nwell, which their bulk taps hold at AVDD. MN takes no cascode from
VCASC, because that loop has a stable state with no current. Two nfet MOS capacitors hold the two bias
nets to AVSS, CG on G and CV on VCASC, each five fingers of 8/4 um with drain, source and bulk on AVSS.
The capacitors lie along the bottom, upside down, so their taps face the row of MN, MP1, MP2 and MB, and a
P+ ring on AVSS encloses everything. The cell is 46.6 by 20.7 um (963 um2), of which 320 um2 is the
capacitors' gate. AVSS shields stand beside every VCASC run, the least spacing off it: on met1, 0.24 um
wide, beside MP2's drain columns and bus and round MB's gate column, drain bus and drain column, joined to
MB's source and bulk; on met2, 0.26 um wide, round the column from CV's gate to MP2's drain and along both
sides of the wire to the pin, cut down to CV's and MB's bulk buses by three via cuts each. VCASC's pin
reaches 0.4 um in from the edge, so that the block's via2 onto it ends inside the cell, between the wire's
shields.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Layer
     - Function
   * - G
     - met2
     - gates of MN and CG, left edge
   * - VCASC
     - met2
     - drain of MP2, gate and drain of MB, gate of CV, right edge
   * - AVDD
     - met2
     - sources and nwell of MP1 and MP2, top edge
   * - AVSS
     - met1
     - the guard ring, which every nfet's source and tap and the capacitors' terminals join, bottom edge

The sizing's cascode step simulates this branch in place of an ideal 10 uA, so the error of MN's drain
voltage and of the pfet mirror is part of each corner's margins. MN's drain sits at AVDD less the pfet's
source-gate voltage, 0.25 to 0.63 V against about 0.2 V for the reference unit's M1, so the branch runs
1.2 to 5.1 % above 10 uA. The margin rule takes the branch's mismatch too. MN adds one unit's sigma(I)/I
(0.747 %), and MP1 against MP2 adds sqrt(2) times gm/I times AVT / sqrt(W L), with AVT = 5.856 mV um read
from the pfet's model as ``spice.pfet_01v8_mismatch``. The kit adds the pfet's term to delvto outside its
geometry factors, so the reader takes a geometry factor of one. The needed margin is 2 x sqrt(sigma_Vt(MB)^2
+ (sigma(I)/I / (gm/I)_MB)^2), the largest of every corner. The pfets are tried from 8/2 um upwards, and
the first size for which some MB holds its needed margin is taken with the MB of the largest worst margin.
The capacitors are sized from the gate capacitance of the kit's model at 1 MHz, with the gate at the net's
bias at each corner, to at least 1 pF at every corner.

The bench ``bias_mirror`` draws 10 uA at G through a bench unit, a diode-connected source nfet (12/3 um)
through its cascode (4/0.5 um), whose gate is the cell's VCASC, and an on switch. The current into the
VCASC diode is read from a copy of MB in the bench whose gate and drain are held at V(VCASC) by a
voltage-controlled source, so the reading draws nothing from the net. The bench prints the deviation from
10 uA in percent. The row ``bias_mirror`` takes the sizing's largest systematic deviation (5.104 % at
ff_cold_high) plus the slack of the worst cascode margin as current at the least gm/I of MB,
(8.32 - 6.66) mV x 3.58 /V = 0.59 %, so at most 5.69 %. The row ``bias_mirror_hot`` holds the hot
low-supply corners, where the margins are tightest, to 1.849 + 0.59 = 2.44 %. A test runs the deck with a
stand-in cell that feeds a known current into MB and holds the figure to it in both senses.

``signoff run`` of a configuration with this cell and bench alone, on the layout of commit 12c7aff, passed
drc, lvs and pex and read, with the schematic's figure beside it:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - I(MB) (uA)
     - deviation (%)
     - schematic (%)
     - VCASC (V)
   * - tt
     - 10.338
     - 3.376
     - 2.996
     - 0.960
   * - ss_hot_low
     - 10.165
     - 1.653
     - 1.371
     - 0.998
   * - ff_cold_high
     - 10.561
     - 5.607
     - 5.110
     - 0.931
   * - ff_hot_low
     - 10.216
     - 2.159
     - 1.861
     - 0.950

The extracted cell reads 0.3 to 0.5 % more than the schematic. Shorting the AVSS resistors of the
extracted netlist takes ff_cold_high back to 5.09 %. MB's source terminal reaches the AVSS pin through
about 100 ohm of contacts and wires, which lifts VCASC by about 1 mV at 10 uA. Straps from MN's and MB's
buses straight to the ring's sides changed the figure by less than 0.001 %.
