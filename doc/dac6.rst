dac6
====

dac6 is the 6-bit binary-weighted current-steering DAC. ``wakrim/blocks/dac6.py`` assembles it from five
parts, each a primitive signed off on its own in ``signoff/primitives.toml`` and described in the
primitives reference. The block's subcircuit is written from the topology (``block_schematic``), apart from
its layout (``block_layout``), and ``make cells`` commits it as ``cells/dac6.spice`` with the parts'
subcircuits ahead of it. Nothing in the block is an ideal element.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - Pin
     - Direction
     - Domain
     - Layer and edge
     - Function
   * - D0 to D5
     - input
     - DVDD
     - met2, left
     - code, D5 is the MSB
   * - OUT
     - output
     - AVDD
     - met3, right
     - AVDD at code 0, AVDD minus the full scale at code 63
   * - OUTB
     - output
     - AVDD
     - met3, right
     - complementary output
   * - IREF
     - input
     - AVDD
     - met2, right
     - 10 uA reference current into the chip; it is the gate line G of the unit array
   * - AVDD, AVSS
     - supply
     - analog
     - met2, right; met1 on the array's P+ ring
     - loads, bias branch, array and guard rings
   * - DVDD, DVSS
     - supply
     - digital
     - met2, left
     - driver-supply filter, drivers, the islands' N-rings and isolated p-wells

Parts
-----

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Instance
     - Cell
     - Function
   * - XA
     - ``dac6_array``
     - 63 units and the reference unit in the common-centroid placement, with a ring of dummy units
   * - XB
     - ``dac6_bias``
     - VCASC from the diode MB, fed 10 uA from the gate line through MN and the pfet mirror MP1, MP2;
       MOS decoupling capacitors on G and on VCASC
   * - XD
     - ``dac6_drivers``
     - for each bit a complement inverter (D_k to SWB_k) and a true inverter (SWB_k to SW_k) on VF, nfets
       in a deep-n-well island
   * - XF
     - ``rcf_r10x0p35x4p015_m6x6x6x2``
     - the drivers' supply VF from DVDD through RF, with CF as an nfet MOS capacitor and a MIM over it, in a
       deep-n-well island
   * - XL
     - ``res_pair_w1p41_l5p685_d1``
     - the loads from OUT and OUTB to AVDD, bulk on AVSS

IREF is the array's gate line G, so the reference current enters the reference unit, a diode through its
own cascode and switch. The reference unit's switch gates sit on VF and DVSS, the levels of an on and an
off switch of the units, so that its switch drop matches theirs. The true inverter of each bit takes its
input from the complement inverter's output, so on a rising D_k both switches of the bit's units are off
for about one inverter delay, and on a falling D_k both are on for as long.

Floorplan
---------

The unit array lies in the middle inside a P+ ring on AVSS. The drivers' island faces the array's switch
gate lines on its left, and the filter's island stands turned upright beyond it, a deep-n-well spacing
(dnwell.3, 6.3 um) away. The loads sit above OUT's pin on the right, and the bias cell, turned upright,
sits below them with its VCASC pin facing the array's. The placed parts' boxes are written to
``build/cells/dac6.parts``:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Part
     - lower left (um)
     - upper right (um)
   * - filter
     - (-66.950, -2.160)
     - (-46.810, 54.290)
   * - drivers
     - (-43.390, 17.015)
     - (-11.940, 79.975)
   * - array with its ring (tap)
     - (-9.815, -2.035)
     - (99.480, 100.635)
   * - bias
     - (101.605, 7.020)
     - (122.285, 53.580)
   * - loads
     - (101.605, 55.450)
     - (110.715, 67.325)

The block's cell is 192.2 by 103.7 um, and signoff's lvs figure for its area is 19,904 um2 (fresh-clone
``.ci/run`` at commit 4091aba), under the 20,000 um2 of S_area. The drivers' nfets at 0.18 um took 31 um2
of the margin. The first driver-supply filter of 4 pF of MIM and 40 kohm alone took 7,500 um2. The
filter now holds 4.2 pF in a MOS capacitor with a MIM over it in 1,137 um2.

Routing
-------

``wakrim/route/router.py`` routes every signal and supply net of the block except AVSS, in the order
VCASC, OUT, OUTB, the switch lines from SW5 down and from SWB5 down, VF, DVSS, IREF, AVDD, DVDD and the
inputs. OUT and OUTB run with AVSS shields on met3 to their pins and reach the loads' met1 pads. VCASC
runs shielded from the array's pin over the bias cell's pin, on met3 across the ring and met2 down to
the pin. Every net that crosses into an island (the switch lines, VF, DVSS, DVDD and the inputs) is held
to met2 and met3. The router keeps its wires the wide-metal spacing (m1.3ab, m2.3ab, m3.3cd) off every
shape 3 um wide or more, such as the array's met3 plane.

AVSS is drawn, not routed. met2 from every strap of the array runs out over the ring and is cut down to
it at both ends; a met2 rail over the ring's right side carries the shields' ties. met1 bars join the
rings of the drivers, the loads and the bias to the array's ring, and a met2 bar joins the filter's ring
to it under the drivers' island. Short AVSS shields on met1 stand beside and between the loads' OUT and
OUTB pads. The bias cell draws its own AVSS shields beside every VCASC run inside it: on met1 beside MP2's
drain columns and bus and round MB's gate column, drain bus and drain column, joined to MB's source and
bulk, and on met2 round the column from CV's gate up to MP2's drain and along both sides of the wire to the
pin, cut down to CV's and MB's bulk buses. Every cut on AVSS and AVDD, in the parts too, is as many as the
block's current asks at a layer change (three via cuts for 0.67 mA and 0.66 mA).

Layout checks
-------------

The project's layout checks run on the built ``build/gds/dac6.gds`` in ``tests/test_dac6_block.py``.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Check
     - On dac6
   * - rings
     - declared as five AVSS P+ rings (the array's and the outer rings of the drivers, the filter, the bias
       and the loads) and two DVDD N-rings; the block copies the parts' ring labels so that each ring is
       found by its own label, and every gate lies inside a ring of its domain
   * - shields
     - OUT, OUTB and VCASC over the whole block, the parts' own wiring included (VCASC: 18 runs, 778.8 um),
       and again over the block's routed wiring alone, with the metal inside the placed parts' boxes left
       out; the bias cell passes it alone on VCASC (8 runs, 67.0 um)
   * - density
     - the block's current table (``CURRENTS`` in ``wakrim/blocks/dac6.py``) on every wire and layer change
   * - centroid
     - run with ``--key switch`` by the tests, on dac6 and on dac6_array alone, and by the fault
       ``row_placement_dac6``. Each weight's units are traced from its switch line SW0 to SW5, and the
       reference unit is the one whose switch drains lie on the gate line (IREF). As placed, the worst
       weights are D0 and REF at 0.707 pitch. The fault places the array row by row and fails the check
       with REF at 5.015 pitch

Sign-off
--------

``signoff/dac.toml`` includes the locked ``signoff/dac.limits.toml`` and signs off dac6 with rc
parasitics: drc, lvs, pex, the committed subcircuit and pin list against the build, the benches and the
faults. ``[spice] options`` sets ``rshunt`` so that a floating node settles instead of stopping a run.
Every bench feeds IREF through a pfet mirror (4/2 um) from an ideal 10 uA on a supply of its own, so IREF
cannot rise above the supply and the reference current is not counted in AVDD's.

.. list-table::
   :header-rows: 1
   :widths: 12 44 24 20

   * - Bench
     - Stimulus
     - Figures
     - Row
   * - supply
     - DC operating point at code 111111
     - ``iavdd_ma``; ``idvdd_ua``, ``iref_ua``, ``vout`` and ``vref_gate`` beside it
     - B6
   * - ramp
     - binary-counter pulses on D0 to D5, 800 ns a code, edges of 100 ps 1 ns after each code boundary,
       largest time step 400 ns; ``linearize`` samples the output at the end of each code into
       ``transfer.txt``
     - ``inl_endpoint_lsb``, ``inl_bestfit_lsb``, ``dnl_max_lsb``, ``gain_error_lsb`` and ``offset_lsb``
       from ``linearity.py`` as the post script
     - B1_endpoint, B1_bestfit, S_gain
   * - carry
     - one operating point at each of 000000, 000111, 111110, 011111 and 100000, stepped by ``alter``
     - ``y_000000`` to ``y_100000`` (V); ``lsb_v`` and ``dnl_carry_lsb`` from ``carry.py --run`` as the post
       script
     - B2
   * - steps
     - one operating point at each of the 64 codes, stepped by ``alter`` of a code source that the bench
       decodes; ``transfer.txt`` holds y = V(AVDD) - V(OUT) at each code
     - ``full_scale_v``, and ``min_step_lsb`` from ``linearity.py`` as the post script
     - B3, run outside CI from ``benches/steps.toml``
   * - settle
     - 011111 to 100000 and back after 200 ns, edges of 100 ps at DVDD levels, 1 pF from OUT to ground,
       largest time step 1 ns; operating points at 000000, 111111 and 100000, each after a reset from its
       own code's nodesets
     - ``settle_rise_ns``, ``settle_fall_ns``, ``settle_ns`` (the larger), ``glitch_lsb``,
       ``iref_kick_mv`` and ``lsb_mv``
     - B4
   * - ripple
     - ``.ac`` with 1 V on DVDD at 10 MHz and then on AVDD at 1 MHz, at 000000 and 111111, each code from
       its own nodesets after a reset, the drivers fed through the island's RC filter as drawn, D0 to D5
       held at clean DC levels
     - ``dvdd_rejection_db`` (the worse code), ``avdd_rejection_db``, each code's figure, and the
       rejection of OUT minus OUTB (``_diff_db``)
     - B5, S_avdd_rejection
   * - gradient
     - a command bench (``wakrim/analysis/gradient_bench.py``): a copy of the extracted netlist with a series
       gate source of G d on every unit source finger, then one operating point at each of the 64 codes as
       in the steps bench
     - ``inl_lsb`` (the larger of ``inl_endpoint_lsb`` and ``inl_bestfit_lsb``, both printed),
       ``units`` and ``largest_shift_mv``
     - B1_gradient

``tests/test_bench_dac6.py`` runs the decks on a stand-in block of six switched sinks with ideal loads.
The ideal block reads back every code in order with steps of exactly one LSB, in the steps, ramp and carry
decks alike. A bit order swapped in the steps decoder reads a step of -1 LSB, and a carry weight of 31.01
and of 30.99 units reads the step worked out by hand on either side of B3's limit. The supply deck counts
the loads' 630 uA and not the reference's. A load 12 % high and 15 % low reads a ramp gain error of 63 times
the load's deviation (7.56 and -9.45 LSB) with no INL, which is the mechanism of R13. A carry weight of
32.6 and of 31.4 units reads the carry DNL worked out by hand on either side of B2's limits, and a swapped
bit order reads 111110 as 61 units.

The steps bench is not listed in ``signoff/dac.toml``. It converges at every corner, but each of its 64
codes is a fresh operating point of 17 to 20 iterations (see DC convergence below), and B3's 200 runs do
not fit CI. B3 is run outside CI from ``benches/steps.toml`` and stands open in ``signoff/pending`` with its
figures, which are given under B3 below.

Ramp
~~~~

The ramp drives D0 to D5 as a binary counter of pulse sources, bit k toggling every 2^k code times, with
100 ps edges 1 ns after each code boundary. ``linearize`` puts y = V(AVDD) - V(OUT) on a grid of one code
time, so the sample at (k + 1) tc is the end of code k. The code time is 800 ns and the largest time step
400 ns. A marker source with a corner 2 ns after each edge sets the first step after the edge to 0.2 ns,
and the steps then double up to the largest one. The step rules, the variants tried and the cost of a run
are recorded in ``doc/ramp_study.txt``. A run at tt takes 3,430 Newton iterations, against 6,557 with a
code time of 500 ns, 100 ps edges and a largest step of 50 ns.

The code time is set by the mirror gate line, not by OUT. The switching pumps the gate line (IREF), whose
level sets every unit's current, and it recovers over hundreds of ns. In a ramp at 20 ns a code the gate line
stood 0.3 to 0.6 mV above its DC level after a few codes, and the drivers' supply VF sagged from 1.79 V to
1.41 V, although VF itself moved the DC output at 111111 by only 0.2 mV over that range (both runs with the
AVSS mesh merged, as below). The source was later traced to the switch lines' wiring beside the gate line
in the array, not to the drivers' break-before-make (see Gate-line kick). Against the
per-code DC operating points at tt, with the AVSS mesh of the extraction merged into one node (see DC
convergence), the largest difference of a ramp sample was:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Code time (ns)
     - Largest step (ns)
     - Largest difference (LSB)
   * - 20
     - 2
     - 0.594 (code 63)
   * - 100
     - 2
     - 0.321 (code 60)
   * - 300
     - 5
     - 0.065 (code 32)
   * - 400
     - 40
     - 0.046 (code 48)
   * - 500
     - 50
     - 0.027 (code 32)
   * - 800
     - 400
     - 0.013 (code 48), the bench as it stands, on the extracted block as signoff runs it

On the extracted block as signoff runs it, the ramp at tt differs from the steps bench's ``.dc`` transfer
(``tests/cases/steps_tt.txt``, from ``signoff sim benches/steps.toml steps --corner tt --samples 0`` at
commit 994eafc) by at most 0.013 LSB (code 48). ``make test`` repeats this comparison on every CI run,
``python3 -m wakrim.analysis.linearity build/signoff/dac/spec/ramp/tt/transfer.txt --against
tests/cases/steps_tt.txt --within 0.05``, and fails above 0.05 LSB. The comparison names the largest
difference in the smaller of the nominal and the reference's endpoint LSB. The stand-in tests show that a
code time doubled against the sample grid, a sample read one code late and two bits swapped each leave a
transfer that the comparison refuses or that differs by whole LSBs.

B1 and the gain error on the extracted block, from the fresh-clone ``.ci/run`` at commit 4091aba:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - INL endpoint (LSB)
     - INL best fit (LSB)
     - DNL (LSB)
     - gain error (LSB)
     - offset (LSB)
   * - tt
     - 0.033
     - 0.020
     - 0.030
     - 0.81
     - 0.332
   * - ss_hot_low
     - 0.151
     - 0.136
     - 0.043
     - 12.25
     - 0.330
   * - ff_cold_high
     - 0.022
     - 0.018
     - 0.029
     - -9.03
     - 0.333
   * - ss_cold_low
     - 0.054
     - 0.039
     - 0.036
     - 6.81
     - 0.330
   * - ff_hot_low
     - 0.172
     - 0.164
     - 0.051
     - 13.46
     - 0.331

B1_endpoint and B1_bestfit (0.5 LSB) are met at every corner, the worst at ff_hot_low. The gain error
follows the load resistor's corner, as R13 foresaw: the full scale is the reference current times the
load, and nothing in the block tracks the load. S_gain (2 LSB) is missed at four corners and printed. The
offset of 0.33 LSB at every corner is the drop along AVDD from the pin to the load pair. At code 000000 at
tt the load's AVDD terminal stood 5.2 mV below the pin, carrying the block's whole current, and since the
OUT and OUTB currents always add up to the full scale the drop is the same at every code.

Carry
~~~~~

The carry bench takes one operating point at each of 000000, 000111, 111110, 011111 and 100000, the
codes of the Monte Carlo study in chapter 5 of the Padova thesis "Analysis and simulation of a CMOS
current-steering digital-to-analog converter" with the major carry's two codes added. Between codes the
bench sets a code source with ``alter``, and ngspice starts each operating point afresh from the bench's
nodesets (see DC convergence). A run keeps its mismatch sample across the codes. The bench prints y at each
code, and its
post script, ``python3 -m wakrim.analysis.carry --run``, prints the run's endpoint LSB from 000000 and
111110, lsb_v = (y(111110) - y(000000)) / 62, and the DNL of the carry step,
dnl_carry_lsb = (y(100000) - y(011111) - lsb_v) / min(VLSB, lsb_v), with the smaller LSB as in
``linearity.py``.

B2 over 40 samples at every corner, from the fresh-clone ``.ci/run`` at commit 5a0b1b8, as
``python3 -m wakrim.analysis.carry`` printed it after signoff. Every figure but VLSB is in LSB of the
corner's VLSB, the mean of its samples' lsb_v, and every sigma is over the 40 samples with n - 1:

============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========
corner           VLSB  sigma y  sigma y  sigma y  sigma y     DNL    DNL      DNL    estimate  estimate
                 (mV)  000000   000111   111110   011111      mean   sigma    worst  raw       corrected
============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========
tt            16.1147   0.0061   0.1420   1.2117   0.6020  +0.0121  0.0715  +0.1944    0.8513     0.0515
ss_hot_low    19.0049   0.0041   0.1229   1.0194   0.5244  +0.0144  0.0696  +0.1936    0.7417     0.0446
ff_cold_high  13.6329   0.0083   0.1616   1.3710   0.6804  +0.0139  0.0823  +0.2186    0.9623     0.0607
ss_cold_low   17.6326   0.0062   0.1575   1.3427   0.6682  +0.0160  0.0910  +0.2491    0.9450     0.0595
ff_hot_low    19.3107   0.0041   0.1245   1.0238   0.5314  +0.0140  0.0712  +0.1976    0.7514     0.0477
============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========

B2 (mean plus and minus 3 sigma within 0.5 LSB) is met at every corner. The widest bound is 0.289 LSB
at ss_cold_low, and the per-sample sigma is 0.070 to 0.091 LSB against the Pelgrom hand value of the
sizing, 0.747 % times sqrt(63) = 0.0593 LSB at tt. The small DNL sigma also shows that a run keeps one
mismatch sample across its codes. Were the units drawn again at each code, the two levels of the step would
be independent and the DNL sigma would come near the raw estimate below.

The same bench and seeds at commit 4091aba, before the AVSS drawing of via3 every 4 um and the bias cell's
shields, read a widest bound of 0.250 LSB and a DNL sigma of 0.056 to 0.073 LSB. A sigma from 40 samples is
itself uncertain by about 11 %, and 0.0715 against 0.0581 at tt is a change of about two of those. A second
draw on the same layout, ``signoff sim signoff/dac.toml carry --corner tt --samples 40 --seed 2`` at commit
5a0b1b8 outside CI, read a DNL sigma of 0.057 LSB and bounds of -0.175 and +0.166 LSB at tt. The two draws
together give about 0.065 LSB against the hand value of 0.0593, so the rise at seed 0 is read as the spread
of a 40-sample draw and not as a property of the drawing.

The raw estimate, sigma(y(011111)) x sqrt(2) / VLSB as the thesis takes it, reads 0.94 to 1.19 LSB, more
than ten times the per-sample sigma. The sigma of a single level carries each sample's own full scale,
which moves by about 2.4 % at tt (sigma of lsb_v) with the load resistor, the reference unit and the
bench's mirror, and the carry DNL, a step in the sample's own LSB, cancels it. The corrected estimate takes
the same sigma of (y(011111) - y(000000)) / lsb_v, after each sample's own offset and gain correction, and
reads 0.043 to 0.062 LSB. It stays under the DNL sigma because a level measured against the endpoints
shares their errors: by hand the corrected level's sigma is about 4.1 sigma_u and the step's about
7.9 sigma_u, so the corrected estimate is about 0.72 of the step's. At tt it is 0.0425 LSB, 28 % under the
Pelgrom hand value, and ``test_estimate_against_pelgrom`` holds it within 30 % on the 40 tt samples
committed in ``tests/cases/carry_tt.csv``. The same test on the raw estimate stands as a listed miss.

B6 on the extracted block (``signoff sim signoff/dac.toml supply`` at commit 0c84cd1; the fresh-clone
``.ci/run`` at commit 4091aba read the same currents to 0.1 uA):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - AVDD current (mA)
     - V(OUT) (V)
     - V(IREF) (V)
   * - tt
     - 0.6514
     - 0.782
     - 0.687
   * - ss_hot_low
     - 0.6477
     - 0.420
     - 0.662
   * - ff_cold_high
     - 0.6541
     - 1.118
     - 0.703
   * - ss_cold_low
     - 0.6481
     - 0.507
     - 0.735
   * - ff_hot_low
     - 0.6482
     - 0.401
     - 0.629

The AVDD current is the full scale of the 63 units, which follow the reference current, and the two
branches of MP1 and MP2, about 10 uA each.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Fault
     - Must fail
     - Planted in a copy, rebuilt
   * - cascode_bias_open_lvs
     - lvs:dac6_array
     - the array's router leaves the reference unit's cascode gate off VCASC, and the schematic keeps it on
       VCASC; lvs reports a layout net of one nfet gate that the schematic lacks. The entry is in
       ``signoff/primitives.toml``, on the lvs of the array that the patch draws, so that the four spec
       faults of ``signoff/dac.toml`` get two jobs each
   * - cascode_bias_open_supply
     - spec:B6
     - the cascode gate is cut in the layout and in the schematic alike; the reference branch stops, the
       bench's mirror pulls IREF to the supply, and the AVDD current reads 0.88 to 1.60 mA over the corners
   * - cascode_bias_open_ramp
     - spec:B1_endpoint
     - the same patch; the full scale follows the raised gate line until OUT runs out of headroom, and the
       ramp reads an endpoint INL of 66 to 91 LSB over the corners
   * - msb_unit_removed_carry
     - spec:B2
     - one of D5's 32 units is left out of the array and its place drawn as a dummy, in the layout and in
       the schematic alike; the carry step falls to about 0 LSB and the carry DNL to about -1 LSB

B3
~~

B3 asks for a smallest step of at least 0 LSB in every one of 40 samples at every corner. The steps bench
is run outside CI from ``benches/steps.toml``, because each run costs 64 fresh operating points (see DC
convergence below). It converged in every run below, none of them in gmin stepping:

.. list-table::
   :header-rows: 1
   :widths: 20 14 26 40

   * - Corner
     - samples
     - smallest step (LSB)
     - iterations a run
   * - tt
     - 40
     - 0.891 (sample 27), 0.891 to 1.059
     - 1,162 to 1,196
   * - ff_cold_high
     - 40
     - 0.873 (sample 27), 0.873 to 0.989
     - 1,032 to 1,103
   * - tt, ss_hot_low, ff_cold_high, ss_cold_low, ff_hot_low
     - nominal
     - 1.005, 1.156, 0.993, 1.096, 1.164
     - 1,076 to 1,418

The runs with mismatch are ``signoff sim benches/steps.toml steps --corner tt`` at commit 440b7bc and
``--corner ff_cold_high`` at commit 45bb65d, and the nominal runs ``--samples 0`` at commit 994eafc; the
steps bench and the layout are the same at the three commits. B3 is met wherever it was run, with a margin
of about 0.87 LSB. The samples at ss_hot_low, ss_cold_low and ff_hot_low were not run, and B3 stands open in
``signoff/pending`` until the bench can be part of CI.

The msb_unit_removed patch must also fail B3. Its entry, msb_unit_removed_steps, waits for the steps bench
in ``signoff/dac.toml`` and stands open in ``signoff/pending``. Run outside CI at tt on an earlier layout,
the patched block read a smallest step of 0.017 LSB at nominal, just above B3's limit of 0, and -0.0145 LSB
in one mismatch sample, so B3 catches it only through the samples whose carry step turns negative.

B4
~~

The settle bench steps the code from 011111 to 100000 and back, with 1 pF from OUT to ground and input edges
of 100 ps at DVDD levels. settle_ns is the time from the input edge to the last time OUT leaves a band of
0.5 LSB around its final value, in each direction, and the row takes the larger. The figure is a settling time
only where OUT ends the hold inside the band. The LSB is the endpoint LSB of the run,
(y(000000) - y(111111)) / 63. The bench prints the largest glitch beyond the two levels, in LSB, and the
largest excursion of the gate line (IREF) from the DC level of the code in force.

The final value is the bench's own operating point at the new code. The level at 100000 comes from an
operating point and the level at 011111 from the transient's initial point, which is the same operating
point. A level read at the end of the hold would carry what is left of the gate line's recovery, whose time
constant is near 85 ns at tt (see Gate-line kick below), so the band would be centred on a level that is
still moving and a slow tail could pass unseen. The operating point is where the output ends.

The hold is 200 ns, more than twice the recovery's time constant, so that an exit from the band in the tail
is seen. The largest time step is 1 ns. At 5 ns the stand-in's settling read up to 15 % short, because the
band's crossing is interpolated between time points. At the major carry OUT ends both holds inside the band
at every corner, so the figures below are settling times. This was read from a copy of the deck that also
prints OUT's largest distance from the final level over the last 5 ns of each hold, and from a second copy
that steps from 000000 to 111111 and back, both listed in a scratch copy of ``signoff/dac.toml`` and run
outside CI with ``signoff sim`` at each corner (``--samples 0``) on the layout of commit 405f897; neither
copy is kept.

B4 at every corner, ``signoff sim signoff/dac.toml settle ripple`` at commit 34086f3 on the extraction of
that commit, whose layout is the one in main:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Corner
     - rising (ns)
     - falling (ns)
     - glitch (LSB)
     - IREF kick (mV)
     - LSB (mV)
     - iterations
   * - tt
     - 4.70
     - 2.01
     - 3.22
     - 2.82
     - 16.08
     - 1,407
   * - ss_hot_low
     - 2.59
     - 2.70
     - 3.09
     - 3.34
     - 18.96
     - 1,309
   * - ff_cold_high
     - 9.57
     - 17.96
     - 3.70
     - 3.21
     - 13.60
     - 1,421
   * - ss_cold_low
     - 1.10
     - 3.32
     - 4.41
     - 6.55
     - 17.59
     - 1,406
   * - ff_hot_low
     - 2.44
     - 2.63
     - 2.81
     - 3.15
     - 19.26
     - 1,181

B4 (at most 50 ns) is met at every corner. The worst is 17.96 ns at ff_cold_high, falling, a margin of
32 ns. The glitch of 2.8 to 4.4 LSB is the charge of the switch lines' edges on OUT and on the gate line,
and it settles within the figures above. On this step the bits' couplings to the gate line (see Gate-line
kick below) cancel in part.

``tests/test_bench_settle.py`` runs the deck on the stand-in block. A step from 000000 to 111111 settles in
ln(2 x 63) time constants of the load with 1 pF, and with 0.5 pF of the block's own beside it, within 5 %.
The major carry of an ideal block settles in ln 2 time constants with no glitch and no kick. An MSB edge 5 ns
late on one edge only glitches by 31 (1 - exp(-5 ns / tau)) LSB and settles later in that direction alone.
10 fF from D5 onto a gate line of 1 pF kicks it by 17.8 mV. A load of 300 pF never enters the band, and a
run with no code change prints no figure.

The hand check on the extracted block is ``tests/extracted/test_dac6_hand.py``, which ``make test`` runs
after the sign-off. It steps the block from 000000 to 111111 and back and compares each direction with
ln(2 x 63) R (1 pF + C), where R and C are the output's own at the code that the step ends on, from the
admittance of OUT at 10 MHz (``tests/cases/output_admittance.sp``). At tt R and C read 1,617.5 ohm and
286 fF at 000000 and 1,548.7 ohm and 769 fF at 111111, where the on switches are in triode and join their
switch nodes to OUT. On the layout of commit 34086f3 the step back to 000000 settled in 10.12 ns against
10.06 ns by hand. The step to 111111 fails the hand check, and the case stays in as a listed miss. The
switch lines' kick on the gate line (below) raises every unit's current, so OUT overshoots beyond the band
and is still outside it when the 200 ns hold ends, and the deck prints its exit from the band, not a
settling time. The second copy named under B4 ends this step's hold outside the band at the other four
corners as well, and the step back inside it. With the gate line guarded (the trial below) the deck
printed 9.00 ns for this step; whether OUT ended that hold inside the band was not read.

B5 and S_avdd_rejection
~~~~~~~~~~~~~~~~~~~~~~~

The ripple bench runs ``.ac`` with 1 V on DVDD at 10 MHz, and then with 1 V on AVDD at 1 MHz, at 000000 and
at 111111. The drivers run from VF, the output of the RC filter in the deep-n-well island, as drawn. Each
code's operating point starts afresh from that code's nodesets, switch lines included, after a reset,
because an ``alter`` of the code fell into gmin stepping at ff_cold_high. A run takes 26 to 34 iterations.
The same runs as the B4 table, at commit 34086f3:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - DVDD, 000000 (dB)
     - DVDD, 111111 (dB)
     - DVDD, OUT - OUTB (dB)
     - AVDD (dB)
     - AVDD, OUT - OUTB (dB)
   * - tt
     - 98.6
     - 49.05
     - 49.1
     - 0.0007
     - 30.1
   * - ss_hot_low
     - 98.6
     - 50.68
     - 50.7
     - 0.0046
     - 15.6
   * - ff_cold_high
     - 91.3
     - 43.74
     - 43.8
     - 0.0005
     - 33.7
   * - ss_cold_low
     - 99.4
     - 48.85
     - 48.9
     - 0.0016
     - 22.8
   * - ff_hot_low
     - 98.3
     - 49.91
     - 50.0
     - 0.0056
     - 14.0

B5 (at least 40 dB) is met at every corner, worst at 111111, where every unit is on OUT. The worst is 43.74 dB
at ff_cold_high, a margin of 3.7 dB. The ripple bench holds D0 to D5 at clean DC levels while DVDD ripples.
Inputs that follow DVDD, as logic in the DVDD domain drives them, read lower at ff and 125 C, and with such
inputs B5 fails at ff, 125 C, AVDD = DVDD = 1.98 V, res and cap low, at 111111. With the gate line guarded
(the trial below) B5 read 47.39 to 59.24 dB, because the filtered ripple on the switch lines then no longer
reached every unit's gate. At 000000 no gate that switches current into OUT follows VF, and OUT rejects DVDD
by more than 90 dB. S_avdd_rejection (at least 40 dB, a stretch row) reads 0 dB at every corner, as R12
foresaw: OUT is AVDD minus I R, and at 000000 it is AVDD itself. The rejection of OUT minus OUTB is printed
beside it as this project's own figure. It is 14 to 34 dB at 1 MHz, and it is set by how far the two loads and
the two sides' currents differ at the corner, worst at ff_hot_low.

``tests/test_bench_ripple.py`` runs the deck on the stand-in block. 10 fF from DVDD onto OUT reads
2 pi f R C within 0.05 dB, AVDD reaches OUT at 0 dB, and 100 kohm beside OUTB's load gives the differential
figure by hand. A path of 1 uA/V at one code only is found at that code, with D5 high and with D5 low. A
block without the nets that the nodesets name gives no figure.

The hand check in ``tests/extracted/test_dac6_hand.py`` ties VF to the DVDD pin in a copy of the deck, so
the filter is bypassed, and compares the rejection at 111111 with steer_kick's printed
``rejection_alone_db`` at tt from the primitives' sign-off (43.32 dB, 1.086 fF a unit with the 1,587 ohm
load), within 3 dB. On the layout of commit 34086f3 the copy read 26.25 dB, 17 dB worse. At 111111 all
six SW lines carry the ripple, and their 44 fF to the gate line moved every unit's current, which outweighed
the 68 fF of the on switches' own gates into OUT. With that wiring deleted from the netlist the copy read
38.09 dB, and with the gate line's wiring to the M1 drains deleted as well, 38.33 dB. With the gate line
guarded (the trial below) it read 35.85 dB, 7.5 dB under steer_kick's figure, and that rest has not been
traced. The case stays in as a listed miss.

B5 holds with its margin because of the filter (R7). Without it the block reads 26.25 dB at tt, and the
leading path is the switch lines' coupling to the gate line, not the on switches' gate coupling that
steer_kick measures.
steer_kick's limit of 1.319 fF is the coupling that alone would meet B5 with no filter, and the row is missed
at three corners (1.52 to 1.79 fF). At the five corners, with the bench's clean inputs, the margin of B5 does
not rest on that row. The row keeps its limit and stays listed.

Gradient
~~~~~~~~

B1_gradient is the INL of the extracted block under the stated threshold gradient, 0.2 mV/um along the
array diagonal. The gradient bench is a command bench (``wakrim/analysis/gradient_bench.py``, ``cell =
"dac6"``) that works on its own copy of the rc netlist that signoff hands it in ``$SIGNOFF_NETLIST``.

The units and their places come from the built ``build/gds/dac6.gds``, through the gate extraction of the
centroid check. Each weight's units are traced from its switch line (the centroid check's switch key), so a
unit keeps its weight wherever its tile is placed. A unit's place is the centroid of its two M1 fingers, and
its distance is d = ((x - xc) + (y - yc)) / sqrt(2) from the centre of the unit gates' bounding box, dummies
included, as in the hand model of ``wakrim/analysis/gradient.py``.

In the netlist an M1 finger is an nfet of the units' W and L (6/3 um) with one side on AVSS and the other on
a net that a device gated by VCASC also has on a side. That net is the unit's own node P, between M1 and
M2. Extraction renumbers the devices and keeps the schematic's name of P for few units, so the bench keys
each unit by a point of its node P:

* The rc netlist names an unlabelled net after a point on it, in um with ``_`` for the decimal point and
  ``n`` for a minus (``net_12_49_41_315`` is the point (12.49, 41.315) um). A name that reads two ways
  (``net_12_41_315``) is tried both ways.
* A node that keeps a schematic name (``xa_xref_p`` and ``xa_xd0_0_p`` on this layout) is placed by
  Magic's own point in its piece names (``xa_xd0_0_p__a_8018_8263t0``). Magic's unit, 0.005 um, is read
  from the pieces that carry both kinds of name.
* The node belongs to the unit whose gate centroid lies within half a pitch of the point, and to no other.

The point lies on the drawn node, so it moves with whatever a layout fault moves, and the place is read from
the same GDS, never from a name or the order of the devices. The bench fails unless each of the 64 units owns
exactly one node with two fingers. A finger of another size leaves its node with one finger, a node that
joins two units lies near both of them, and a unit with no node is named in the message.

Every finger's gate is moved behind a series source of G d, so it sees the gate line less G d and its
threshold rises by G d. A unit above and to the right of the centre (d > 0) loses current. The bench then
runs the steps bench's own deck (``benches/steps.sp``) on that copy, one fresh operating point a code, because
the figure is static. At tt the ramp's transfer lies within 0.05 LSB of the DC transfer (``make test``). The
figure ``inl_lsb`` is the larger of the endpoint and the best-fit INL of ``linearity.py``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - inl_lsb
     - Endpoint
     - Best fit
     - B1_endpoint (ramp, no gradient)
     - Iterations
   * - tt
     - 0.032
     - 0.032
     - 0.025
     - 0.033
     - 1,171
   * - ss_hot_low
     - 0.192
     - 0.192
     - 0.177
     - 0.151
     - 1,542
   * - ff_cold_high
     - 0.030
     - 0.030
     - 0.025
     - 0.022
     - 1,082
   * - ss_cold_low
     - 0.060
     - 0.060
     - 0.046
     - 0.054
     - 1,395
   * - ff_hot_low
     - 0.236
     - 0.236
     - 0.222
     - 0.172
     - 1,418

B1_gradient (at most 0.5 LSB) is met at every corner, worst 0.236 LSB at ff_hot_low (``signoff sim
signoff/dac.toml gradient`` with the bench of commit 15881ef, on the layout of main at 1af0c8d). The ramp's
B1_endpoint beside it is from the fresh-clone CI run at commit 82156a4. The stress gradient moves the units by up to 9.6 mV (a corner
unit 48 um from the centre along the diagonal), and the common-centroid placement cancels its linear part
between the weights.

The planted fault ``row_placement_gradient`` of ``signoff/dac.toml`` (the patch
``tests/faults/row_placement_dac6.patch``, the array filled row by row) reads 1.070 LSB at tt, and 0.965
(ss_hot_low) to 1.257 LSB (ff_cold_high) over the five corners in the faults check of the fresh-clone CI run
at commit 9005c80, so it fails B1_gradient at every corner. The hand model of ``wakrim/analysis/gradient.py`` (each finger's current scaled by
1 - (gm/I) G d, gm/I = 13.08 /V from the sizing, on the same two GDS files) gives 1.146 LSB for the row fill
and 0.017 LSB for the common centroid at the same G. The simulated row figure is 7 % under the hand one,
because the unit's gm is degenerated by the AVSS wiring and its sources' own resistance (the known-shift test
below reads 2.5 % under gm times the shift on one unit).

The known-shift test (``tests/extracted/test_gradient_shift.py``, run by ``make test`` after the sign-off)
shifts the two fingers of the D5 unit at (67.835, 85.115) um by 2 mV at code 111111 and compares the change
of their drain current with gm times the shift, gm being the sum of the fingers' kit operating-point gm. At tt
it read -253.3 nA against -259.8 nA, within the test's 5 %. The same file checks that 64 units and 128
fingers are found, with the count of each weight, and that a finger made 5.9 um wide and two units' nodes
joined under one name each fail the bench.

INL against G at tt, both placements, for the datasheet. The runs are the bench's module run by hand with
``--g`` on the extracted netlists of ``signoff sim signoff/dac.toml gradient --corner tt`` (at commit
15881ef for the common centroid, and on a copy of it with ``tests/faults/row_placement_dac6.patch``
applied for the row fill), with the environment that signoff gives a command bench:

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - G (mV/mm)
     - Common centroid, endpoint (LSB)
     - Common centroid, best fit (LSB)
     - Row fill, endpoint (LSB)
     - Row fill, best fit (LSB)
     - Common centroid, hand (LSB)
     - Row fill, hand (LSB)
   * - 0
     - 0.022
     - 0.018
     - 0.107
     - 0.092
     - 0.000
     - 0.000
   * - 10
     - 0.022
     - 0.017
     - 0.066
     - 0.044
     - 0.001
     - 0.057
   * - 20
     - 0.023
     - 0.017
     - 0.050
     - 0.042
     - 0.002
     - 0.114
   * - 50
     - 0.024
     - 0.019
     - 0.198
     - 0.190
     - 0.004
     - 0.286
   * - 100
     - 0.026
     - 0.021
     - 0.483
     - 0.474
     - 0.009
     - 0.572
   * - 200
     - 0.032
     - 0.025
     - 1.070
     - 1.059
     - 0.017
     - 1.145
   * - 300
     - 0.047
     - 0.036
     - 1.682
     - 1.665
     - 0.026
     - 1.720

The hand columns are the endpoint INL of the gradient alone from the hand model of
``wakrim/analysis/gradient.py`` on the same two GDS files (1 - (gm/I) G d for each finger, gm/I = 13.08 /V),
computed in a Python session with that module's ``table`` at commit 15881ef, the arrays read with the
centroid check's switch key. At 200 and 300 mV/mm the row fill's simulated INL is within 7 % of the hand
figure. Below that the row fill's own error at G = 0 adds to or takes from the gradient's, and the common
centroid's simulated figures are mostly the block's own error, which the hand model leaves out.

The G = 200 row is the sign-off run at tt. At G = 0 the row fill already reads 0.107 LSB against 0.022 LSB
for the common centroid, because its weights sit at different places in the array's own systematic errors
(AVSS drop and wiring), which the common centroid cancels as it cancels a gradient. That error and a small
gradient partly cancel in the row fill, so its INL dips at 10 and 20 mV/mm before the gradient takes over.
Near 10 mV/mm, the gradient expected beside the microcontroller core, the two placements read 0.022 and
0.066 LSB, both far inside B1's 0.5 LSB, so only the stress value tells them apart, as the architecture
states. One gradient run took 229 s of ngspice time (the row-placed copy, alone on one core) at tt against the architecture's 70 s for a ramp run
(pending under R16): its 64 fresh operating points cost 1,143 Newton iterations of about 0.14 s of
factorization each.

Gate-line kick
--------------

A code change kicks the gate line of the 63 units' M1 (IREF), and the gate line recovers through the
reference unit with a time constant near 85 ns at tt, so every unit's current is off for some 100 ns. The mechanism was split on the extraction of commit 34086f3 at tt. Each run is a copy of the settle bench
with code_a = 0 and code_b = 32 (D5 alone), 1 pF, a hold of 200 ns and waveforms written out, in which one
path at a time is removed: coupling capacitors between the gate line's nodes and a named net deleted from the
netlist, or VF held at 1.8 V by a source on the island's node. The kick is read against the DC level of the
gate line, 686.793 mV at both codes.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Copy
     - D5 rising, peak (mV)
     - D5 falling, peak (mV)
     - at 100 ns, rising (mV)
     - settle rising (ns)
     - settle falling (ns)
   * - as drawn
     - +3.33
     - -3.64
     - +1.00
     - 106.9
     - 8.69
   * - VF held
     - +3.67
     - -3.20
     - +1.03
     - 108.0
     - 8.70
   * - gate line to SW5 and SWB5 deleted (23.69 and 3.17 fF)
     - +1.01
     - -1.57
     - -0.17
     - 7.67
     - 8.69
   * - gate line to every switch line and VF deleted (53.6 fF)
     - +0.86
     - -1.49
     - -0.16
     - 7.65
     - 8.69
   * - the same, VF held
     - +0.97
     - -1.35
     - -0.16
     - 7.45
     - 8.71
   * - the same, gate line to the M1 drains deleted as well (68.5 fF)
     - +0.92
     - -1.33
     - -0.16
     - 7.48
     - 8.72

The kick that follows the direction of the code change comes from the wiring between the switch lines and
the gate line inside the array. The gate line (G of dac6_array) is routed last and runs beside SW5 in four
places, 5.92 fF each, while SWB5 couples 0.79 fF at each of the same places. Since SW5 and SWB5 swing in
opposite directions, the unbalanced 20.5 fF moves about 36 fC onto the gate line on a D5 edge of about
1.75 V. The gate line holds 16.3 pF at 10 MHz, mostly the gates of the units' M1 of 12/3 um (from the
admittance of IREF in a copy of the output-admittance deck), so by hand the kick is 2.2 mV, against the
2.3 mV (rising) and 2.1 mV (falling) that deleting the two couplings removed. The other switch lines are
balanced no better (SW2 8.35 fF against SWB2 1.20 fF, SW4 5.95 against 1.33, SW3 4.41 against 0.46). On the
major carry their pull partly cancels that of SW5, so the B4 step is kicked less than a D5 step alone.

VF drooped by 61 mV on D5 rising and by 151 mV on D5 falling. Holding it at 1.8 V raised the rising peak by
0.34 mV and lowered the falling one by 0.44 mV. The droop lowers the on gates and so every switch node, and
pulls the gate line down on both edges through the M1 drains and the high lines' wiring. It does not follow
the code's direction. With the wiring deleted and VF held, a spike of about -1.0 mV (rising) and -1.3 mV
(falling) is left in the first 0.2 ns, with +0.9 mV at 0.9 ns on the rising edge. It comes through the M1
drains: the 68.5 fF of wiring between the gate line and the M1 drains changed it by less than 0.05 mV, so
it is M1's own gate-drain capacitance, moved by the switch nodes as the steering pair changes sides. The
switch nodes themselves couple 0.09 fF to the gate line.

A D5 step alone takes 107 ns to settle to 0.5 LSB into 1 pF, and 7.5 to 7.7 ns with the switch lines'
coupling to the gate line deleted. The major carry of B4 settles in 4.7 ns at tt and 18 ns at worst,
because its bits' couplings oppose each other. The ramp's code time of 800 ns is set by this kick, since at 20
ns a code the ramp read 0.59 LSB off the DC transfer, at 100 ns 0.32 LSB and at 500 ns 0.032 LSB. The code
time costs the ramp almost nothing, because its time steps double through the settling (see the ramp's
time-step study), so a mend of the kick would not shorten the ramp's run.

The mend is to guard the gate line in the array, and it was drawn and tried (commit 0f00032, on branch
gshield). G runs on met1 along the row edges that carry its pins, between the edge and a met1 AVSS guard in
the channel, and leaves the array on the right beside the bias side, so no switch line comes within 1.5
track pitches of it. It uses no area: the guards lie in the channels, and dac6 stays at 19,904 um2 against
S_area's 20,000 um2. On its extraction (commit 467516f) the gate line couples at most 2.13 fF to any switch
line (SW5 2.13 fF, SWB5 2.11 fF) and at most 0.49 fF between SW_k and SWB_k, and the same copy of the settle
bench reads:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - D5 alone at tt
     - settle rising (ns)
     - settle falling (ns)
     - glitch (LSB)
     - IREF kick (mV)
   * - as drawn, commit 34086f3
     - 106.9
     - 8.69
     - 1.10
     - 3.64
   * - guarded, commit 467516f
     - 7.74
     - 8.72
     - 0.61
     - 1.46

A D5 step alone then settles like the copies with the coupling deleted. The kick that is left is the spike
through M1's gate-drain capacitance in the first nanosecond, which does not follow the direction of the
code. B4 read 2.68 to 13.24 ns and B5 47.39 to 59.24 dB over the corners, and the fresh-clone ``.ci/run``
at commit 13e9911 met both. The mend did not change the ramp's cost.

The mend is not in main. In that run two planted faults of ``signoff/primitives.toml``, shield_deleted and
unit_cascode_bypassed, no longer built: in each patched copy the router left one of the reference unit's
drain pins on G unreached (met1 at 54.405, 52.380 um), so the faults check failed. The guarded route of G
reaches that pin with too little room to survive a change elsewhere in the array, and it must be made
robust before the mend comes in. Until then the kick stands as described above, under R18.

DC convergence on the extracted block
-------------------------------------

The cost of every run on the extracted block is set by two things, the netlist load and the factorization
of its matrix. ``make cost`` extracts dac6 and prints both (at commit eae8e95, with the drivers' nfets at
0.18 um):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - devices (kit subcircuits)
     - 629
   * - resistors, of which both ends on AVSS
     - 68,450, 63,575
   * - capacitors
     - 4,905
   * - AVSS pieces at a device terminal
     - 494
   * - circuit equations, non-zeroes after fill-in
     - 6,044, 511,806
   * - netlist loading, expansion, parsing at tt (s)
     - 6.25, 1.67, 0.88
   * - one operating point at tt (code 111111)
     - 15 iterations, 3.9 s, of which 3.1 s factorization

The load grows with the resistor lines and the length of their net names, and only when the kit's model
files are in the deck: on copies of the run deck, half of the resistors loaded in 3.7 s, a quarter in 2.2 s,
the same netlist with short net names in 4.3 s, and the whole netlist without the model files in 0.6 s. With
``set skywaterpdk`` in the ``.spiceinit``, which ``signoff/dac.toml`` adds through ``[spice] init``, ngspice
skips checks that the kit's models do not need: the loading then takes 0.8 s and the whole load 3.2 s, and
the carry bench at ff_cold_high printed the same five levels to 11 digits with and without it. The
factorization is set by the AVSS net, whose pieces signoff's node removal leaves joined nearly all to all.
One factorization took 66 ms alone on this machine and up to 200 ms in repeated runs of the same deck, as
other work on the host shared its 8 MB cache, and about 300 ms with thirteen runs on eight cores. Iteration
counts are therefore the figures to compare, and every time below names its conditions.

With via3 every 4 um between the array's met3 and met4 planes (commit c047b1f; the drawings tried are in the
design review, AVSS drawing), ``make cost`` prints the following for the block and for its array alone. AMD's
figures are the nonzeros below the diagonal of L and twice the multiply-subtract pairs of an LU in the
ordering that KLU takes, counted from the netlist's pattern; they do not move with the machine's load. The
times are one run each, with a 2-core CI run beside them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - dac6
     - dac6_array
   * - devices
     - 629
     - 428
   * - resistors, of which both ends on AVSS
     - 61,208, 56,332
     - 44,427, 42,988
   * - capacitors
     - 4,928
     - 4,225
   * - AVSS pieces at a device terminal
     - 494
     - 454
   * - matrix nodes, AMD's nonzeros of L
     - 2,896, 225,278
     - 1,925, 164,181
   * - AMD's LU count (Mflop)
     - 109.2
     - 71.5
   * - one operating point at tt (code 111111)
     - 15 iterations, 141.5 ms each
     - 15 iterations, 67.0 ms each

DC sweeps in ngspice's HSPICE mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff runs ngspice with ``set ngbehavior=hsa``, which the kit needs for its scale. In that mode ngspice
solves every point of a ``.dc`` with a full operating-point search from the nodesets (the HSPICE branch of
its ``dctrcurv.c``) and never continues from the point before. A swept source that changes nothing costs a
whole cold start a point: 16 iterations on the schematic dac6, 8 on a diode with its resistor, where the
same decks with ``ngbehavior=a`` take 5 and 2. A nested sweep is therefore no different from a plain one,
and the earlier readings of failed continuations, the sub-step study of R14 among them, were fresh starts.

Continuation does not help this block even where ngspice offers it. With ``ngbehavior=a``, in a study of the
schematic deck only, the continuation from one code to the next failed at every step (about 100 wasted
iterations and a cold start), and at the major carry it failed with the switch lines driven by ideal sources.
The switch node X hangs on the cascode, a current source, and swings far in Newton's first iterations when
the switches swap. A pseudo-transient with one backward-Euler step a code took 14,377 iterations for the 64
codes of the schematic, where the fresh starts take about 1,150.

Fresh starts on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every DC bench therefore solves each code from its nodesets, and they must converge at every code and
corner. The nodesets on OUT, OUTB, IREF, VCASC and the drivers' filtered supply VF serve. Nodesets on the
switch lines at one code's levels led most other codes into gmin stepping, and nodesets on every node but
the switching ones cut a start from 16 to 20 iterations to 12 to 15 on the schematic, but the extraction
renames the units' inner nodes, so they are not used.

With the drivers' nfets at 0.15 um a lone driver inverter fell into gmin stepping at ff_cold_high, and so
did the block's codes there. At 0.18 um the inverter converges (``tests/test_driver_convergence.py``), and
on the extracted block the start converges at every code of ff_cold_high. The points of one ``.dc``,
which start from the previous code's solution, still fell into gmin stepping at 8 or more codes at tt and
7 or more at ss_hot_low before those runs were stopped, and a variant that put a point with every supply at
0 V before each code fell into it too. An operating point of its own, after ``alter`` of the code source,
converged at every code of every corner:

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Corner
     - steps, 64 codes
     - carry, 5 codes
     - gmin steppings
   * - tt
     - 1,166
     - 90
     - none
   * - ss_hot_low
     - 1,181
     - 102
     - none
   * - ff_cold_high
     - 1,076
     - 84
     - none
   * - ss_cold_low
     - 1,418
     - 104
     - none
   * - ff_hot_low
     - 1,396
     - 117
     - none

These are iterations of one run each, ``signoff sim benches/steps.toml steps --samples 0`` and
``signoff sim signoff/dac.toml carry --samples 0`` at commit 994eafc. The steps bench's transfer at tt
agrees with that of the earlier nested ``.dc`` within 0.04 uV at every code.

The steps and carry benches step their codes by ``alter`` and ``op`` and need no reset. A fresh start costs
17 to 20 iterations, so a steps run costs about 1,100 to 1,400, and B3's 200 runs and the 200 of a fault on
it do not fit CI (see the design review, Run times). B3 is run outside CI from ``benches/steps.toml``.


Linearity figures
-----------------

``wakrim/analysis/linearity.py`` takes every figure from y(i) = V(AVDD) - V(OUT) at code i. Offset and
gain error are read in nominal LSB (VLSB = 1.0 V / 63). After the offset and the gain error are removed
as a ramp, INL and DNL deviations are divided by the smaller of the nominal LSB and the measured endpoint
LSB, (y(63) - y(0)) / 63. The gain error alone stays in nominal LSB.

Without this rule the load-resistor corner loosens B1 and B2. At ff_cold_high the gain error is near
-15 LSB, the full scale is 48 nominal LSB, and a real step is 48/63 = 0.76 nominal LSB: a major-carry
step 0.6 real LSB too large would read 0.46 nominal LSB and pass B2. A short Python calculation of the
64-code correction with that step gave a carry DNL of 0.45 in nominal LSB and 0.59 in endpoint LSB.
The test of ``linearity.py`` holds this case: a gain error of -15 LSB and a planted carry error of 0.6
real LSB, which must read at least 0.59 LSB and fail B2.

Linearity module
~~~~~~~~~~~~~~~~

A bench's post script runs ``python3 -m wakrim.analysis.linearity [FILE] [--figures a,b,...]``. FILE is
what an ngspice ``wrdata`` of the ``.dc`` sweep over the code writes, and defaults to ``transfer.txt`` in
``$SIGNOFF_DIR``. Each line holds the code and y, or the ``wrdata`` form in which the sweep column is
repeated before each further vector (y is then the second column). The codes must run from 0 to 63 in
order, each within 1e-6 of an integer. The command prints each figure as a ``name = number`` line to
1e-6 LSB, in the order of ``--figures`` or of the table below.

In the table, y'(i) = y(i)/VLSB - Eoff - (i/63) Egain is the corrected code, and the deviation LSB is the
smaller of VLSB and the endpoint LSB in volts.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Figure
     - Definition
     - Unit
   * - offset_lsb
     - Eoff = y(0)/VLSB
     - nominal LSB
   * - gain_error_lsb
     - Egain = (y(63) - y(0))/VLSB - 63
     - nominal LSB
   * - inl_endpoint_lsb
     - largest magnitude of y'(i) - i
     - deviation LSB
   * - inl_bestfit_lsb
     - largest magnitude of the distance of y(i) from the least-squares line through y
     - deviation LSB
   * - dnl_max_lsb
     - largest magnitude of y'(i+1) - y'(i) - 1
     - deviation LSB
   * - min_step_lsb
     - smallest y(i+1) - y(i), which is 1 for an ideal transfer
     - deviation LSB
   * - dnl_carry_lsb
     - y'(32) - y'(31) - 1, with its sign
     - deviation LSB

The module refuses a transfer that does not hold exactly 64 codes, holds a value that is not finite, or
whose full scale y(63) - y(0) is negative (a rising OUT, or V(OUT) taken for y) or under half the nominal
1.0 V. It refuses a file that is missing, empty, short or long, or that holds a line of other than
numbers, a code out of order or a repeated code, and names the file and the line. After a refusal the
command prints no figure and exits with 1, so a row that reads the transfer fails instead of reading
0 LSB. Other code can call ``transfer(path)`` for the 64 values of y, ``figures(y, nominal, names)`` for a
dictionary of the named figures and ``analyse(y, nominal)`` for the signed deviation of every code and
step. Each raises ``LinearityError``.

The module's test holds the S1 case on a transfer whose measured full scale is exactly 48 nominal LSB
(gain error -15 LSB), with a carry step of 1.6 endpoint LSB and the other 62 steps equal. It reads
dnl_carry_lsb = 0.600, against 0.457 in nominal LSB. When every step is 48/63 VLSB and the carry step is
made 0.6 of a step longer, the error itself widens the full scale to 48.46 nominal LSB. That transfer
reads 0.585 in endpoint LSB and 0.450 in nominal LSB, so it fails B2 as well. The 0.59 above divides
0.450 by the step of 48/63 VLSB from before the error was added. These figures are from
``python3 -m pytest -q tests/test_linearity.py`` at commit b82531e.

Carry table
~~~~~~~~~~~

B2 is judged on the mean plus and minus 3 sigma of the carry bench's dnl_carry_lsb, and ``spec/values.csv``
holds only those two values. The per-sample figures are read from the runs that signoff keeps, by
``python3 -m wakrim.analysis.carry [FOLDER]``, which ``make test`` runs after signoff. FOLDER defaults to
``build/signoff/dac/spec/carry``, which holds the run of sample n at a corner in
``<corner>_sample_<n>/``. The corners and the sample count are those of B2 in
``signoff/dac.limits.toml``. Each run folder must hold these figures as ``name = number`` lines, the levels
in the bench's ``run.log`` and the other two in the post script's ``post.log``:

.. list-table::
   :header-rows: 1
   :widths: 36 48 16

   * - Figure
     - Definition
     - Unit
   * - y_000000, y_000111, y_111110, y_011111, y_100000
     - V(AVDD) - V(OUT) at the code
     - V
   * - lsb_v
     - endpoint LSB of the run, (y_111110 - y_000000) / 62
     - V
   * - dnl_carry_lsb
     - DNL of the 011111 to 100000 step
     - LSB

The command prints a reStructuredText simple table with a row for each corner, which can be placed in a
document as printed. Every sigma is the sample sigma (n - 1) over the samples, and every value but VLSB is
in LSB of the corner's VLSB.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Column
     - Value
   * - VLSB
     - mean of the samples' lsb_v, in mV
   * - sigma y
     - sigma of y at 000000, 000111, 111110 and 011111
   * - DNL mean, sigma
     - mean and sigma of dnl_carry_lsb
   * - DNL worst
     - the sample value of largest magnitude, with its sign (the earlier sample of two equal magnitudes)
   * - estimate, raw
     - sigma(y(011111)) x sqrt(2) / VLSB
   * - estimate, corrected
     - sigma of (y(011111) - y(000000)) / lsb_v, times sqrt(2)

The raw estimate is the Monte Carlo DNL estimate of the thesis's chapter 5, which treats the two levels of
a step as independent. Below the table the command prints the Pelgrom hand value sigma_i_rel x sqrt(63),
where sigma_i_rel in ``build/sizing/dac6.json`` is the unit's sigma(I)/I at tt (0.00747, giving 0.0593
LSB).

A figure printed twice in a run takes its last value. The command prints no table and exits with 1 when
the folder is missing, when a corner has fewer sample folders than B2 asks, or when a log is missing,
lacks a figure, holds a figure line whose value is not one finite number, or gives an lsb_v that is not
positive. Every such problem at every corner is listed, each with its corner and, where it applies, its
sample. A sample folder outside B2's count (``tt_sample_41``) is not read and is named in a note after the
table.

``--csv CORNER OUT`` writes one corner's samples to OUT in place of the table, with the columns sample,
the five y values, lsb_v and dnl_carry_lsb, under a first line that names the command. ``read_csv(path)``
reads such a file back. ``tests/test_carry.py`` builds run folders in a temporary directory and checks the
table against values worked by hand and every failure above. Its ``test_estimate_against_pelgrom`` reads
``tests/cases/carry_tt.csv``, written by ``--csv tt`` from the runs of the Carry section above, and
requires the corrected estimate at tt within 30 % of the Pelgrom hand value. The test fails if the file is
missing.

Current density
---------------

Each wire and each change of layer carries its net's current within the kit's limits. The table takes
its figures from the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef`` under ``$PDK_ROOT``):

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Layer or cut
     - average current limit at Tj = 90 C
   * - met1, met2
     - 2.8 mA/um of width
   * - met3
     - 6.8 mA/um of width
   * - mcon
     - 0.36 mA a cut
   * - via (met1 to met2)
     - 0.29 mA a cut
   * - via2, via3
     - 0.48 mA a cut

The router draws each wire at least as wide as the net's current over the layer's limit, and places at
each layer change at least the net's current over the cut's limit, rounded up. At code 111111 OUT carries
630 uA, so a met1-to-met2 change on OUT needs three via cuts; one cut would carry 2.2 times its limit.
The density check counts the cuts at every layer change of each net in the block's current table, as well
as the wire widths, and fails a change with too few. Both are built and run on ``dac6_array`` (see the
primitives reference); the table of dac6 itself adds AVDD when the block is assembled.

Simple-mirror variant
---------------------

``dac6_simple`` is dac6 without the cascode, for the comparison of specification item 5. The build draws it
from the same generators with ``cascode=False``. Its unit has no M2, and M1's drains reach the shared source
of the steering pair through the diffusion that M2 stood on, so the unit stack is otherwise drawn as in dac6.
The array routes no VCASC, and the bias part keeps only CG, the capacitor on the gate line. The VCASC
generator (MN, MP1, MP2 and MB) and its capacitor CV are left out. The drivers, the supply filter and the
loads are dac6's own parts, placed by the same code, and the bias part sits under the loads. LVS matches 439
devices, and the block's area is 19,006 um2 against dac6's 19,904 um2. ``make cells`` commits the views of the
block and of the three parts drawn without the cascode (``dac6_unit_simple``, ``dac6_array_simple`` and
``dac6_bias_simple``), which are not signed off on their own. Adding the variant left ``cells/dac6.spice`` and
``cells/dac6.pins`` unchanged, and ``strmcmp`` found no difference between ``build/gds/dac6.gds`` built before
and after (the two files differ only in the eight bytes of their time stamps).

``signoff/dac_simple.toml`` runs DRC, LVS and rc extraction of dac6_simple and the ramp at the five corners of
dac6. Make writes the ramp deck from ``benches/ramp.sp`` with the cell name changed and the VCASC nodeset
removed. Its two rows, S_simple_endpoint and S_simple_bestfit, hold the ramp's INL to the 0.5 LSB of B1 as
stretch rows, so they gate nothing.

Ramp INL on the extracted blocks, in LSB:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - dac6, endpoint
     - dac6, best fit
     - dac6_simple, endpoint
     - dac6_simple, best fit
   * - tt
     - 0.033
     - 0.020
     - 0.374
     - 0.297
   * - ss_hot_low
     - 0.151
     - 0.136
     - 0.865
     - 0.719
   * - ff_cold_high
     - 0.022
     - 0.018
     - 0.178
     - 0.106
   * - ss_cold_low
     - 0.054
     - 0.039
     - 0.601
     - 0.486
   * - ff_hot_low
     - 0.172
     - 0.164
     - 0.878
     - 0.747
   * - thesis, in its own process
     - not given
     - 0.105
     - not given
     - 2.62

The dac6 columns are from ``signoff sim signoff/dac.toml ramp -j 3 --out build/sim/dac6_ramp`` at commit
d6c254e, and equal those of the fresh-clone CI run of main at 82156a4 to the printed digits. The dac6_simple
columns are from ``signoff run signoff/dac_simple.toml`` at commit d6c254e. The thesis figures are from
"Analysis and simulation of a CMOS current-steering digital-to-analog converter" (bachelor's thesis,
University of Padova, 2010/2011), section 5.4.4 for the simple mirror and section 6.3.4 for the cascode
mirror. Both are taken from the least-squares line after offset and gain removal, in the thesis's own
process and with a 2.8 V swing, so only the ratio of the two carries over. There the cascode cut the INL 25 times. Here it cuts
the best-fit INL at tt 14.5 times. The simple version misses the 0.5 LSB of B1 in endpoint INL at ss_hot_low,
ss_cold_low and ff_hot_low, and in best-fit INL at ss_hot_low and ff_hot_low.

The difference is the unit's output resistance. With n of N units on the load R_L, each unit's current falls
from its value I at OUT = AVDD by (AVDD - V(OUT)) / r_out, and AVDD - V(OUT) is about n I R_L. The output is
then n I R_L (1 - n R_L / r_out). Its deviation from the line through the end codes is n (N - n) R_L / r_out
in LSB, so the endpoint INL is N^2 R_L / (4 r_out), at mid-scale. The best-fit line leaves two thirds of it,
at the end codes. With N = 63 and R_L = 1,617.5 ohm (R of OUT at 000000 at tt, from the hand check of the
settle step in the Sign-off section) the numerator is 1.60 Mohm. ``tests/cases/unit_rout.sp`` sweeps OUT of
one unit from 0.7 to 1.8 V at tt, each unit with its own reference unit and dac6's bias part for VCASC, and
``tests/test_dac6_simple.py`` runs it:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at tt (schematic)
     - with M2
     - without M2
   * - r_out over OUT from 0.8 to 1.8 V
     - 296 Mohm
     - 12.5 Mohm
   * - r_out at OUT = 1.3 V
     - 661 Mohm
     - 27.1 Mohm
   * - r_out at OUT = 0.9 V
     - not printed
     - 3.9 Mohm
   * - INL_endpoint from N^2 R_L / (4 r_out), r_out over the range
     - 0.005 LSB
     - 0.128 LSB
   * - INL endpoint and best fit of the ramp that the swept unit current predicts on R_L
     - 0.013 and 0.012 LSB
     - 0.303 and 0.281 LSB
   * - ramp on the extracted block, endpoint and best fit
     - 0.033 and 0.020 LSB
     - 0.374 and 0.297 LSB

The formula with one r_out underestimates the simple version. Its steering switch M3 sits in series with M1
and, with its gate at VF, holds M1's drain (X) as a source follower while it is saturated. X stood at 0.92 V
with OUT at 1.7 V and at 0.89 V with OUT at 1.3 V, so M1 saw 26 mV of a 400 mV swing, and the unit's r_out
stood near 30 Mohm over the upper part of the swing. M3 is thus a partial cascode. Near full scale OUT comes
within M3's saturation voltage of X, M3 enters triode, X follows OUT (0.83 V at OUT = 0.9 V), and r_out falls
to 3.9 Mohm, for which the formula gives 0.41 LSB. The error therefore gathers in the top codes. The ramp
predicted from the swept unit current keeps that shape and comes within 0.071 LSB (endpoint) and 0.016 LSB
(best fit) of the extracted block at tt. The other 0.020 LSB of dac6's endpoint INL at tt lies beyond what the
units' output resistance predicts and has not been traced here. The simple version is worst at the three
corners with AVDD at 1.62 V and the resistor high, where OUT falls furthest (about 0.44 V at code 63 at
ss_hot_low, 1.62 V less a full scale with a gain error of +11.3 LSB). The unit was not swept at those corners.
