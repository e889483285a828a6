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
     - (-66.650, -2.160)
     - (-46.510, 54.290)
   * - drivers
     - (-43.090, 17.245)
     - (-11.940, 79.745)
   * - array with its ring (tap)
     - (-9.815, -2.035)
     - (99.480, 100.635)
   * - bias
     - (101.605, 6.970)
     - (122.285, 53.530)
   * - loads
     - (101.605, 55.450)
     - (110.715, 67.325)

The block's cell is 191.9 by 103.7 um, and signoff's lvs figure for its area is 19,873 um2, under the
20,000 um2 of S_area. The first driver-supply filter of 4 pF of MIM and 40 kohm alone took 7,500 um2. The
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
OUTB pads. Every cut on AVSS and AVDD, in the parts too, is as many as the block's current asks at a layer
change (three via cuts for 0.67 mA and 0.66 mA).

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
     - OUT, OUTB and VCASC over the block's routed wiring, with the metal inside the placed parts' boxes
       left out; run over the whole block, the check fails on the bias cell's own VCASC wiring (MB, MP2's
       drain and CV's gate, runs up to 22.9 um), which has no shield and is listed in ``signoff/pending``
   * - density
     - the block's current table (``CURRENTS`` in ``wakrim/blocks/dac6.py``) on every wire and layer change
   * - centroid
     - not run on dac6. The check finds each weight's units by labelled drain nets, and the block's unit
       drains are each unit's own node P. It stands open in ``signoff/pending``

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
     - one fresh operating point at each of 000000, 000111, 111110, 011111 and 100000
     - ``y_000000`` to ``y_100000`` (V); ``lsb_v`` and ``dnl_carry_lsb`` from ``carry.py --run`` as the post
       script
     - B2
   * - steps
     - one nested ``.dc`` over the 64 codes, decoded in the bench from the swept source; ``transfer.txt``
       holds y = V(AVDD) - V(OUT) at each code
     - ``full_scale_v``, and ``min_step_lsb`` from ``linearity.py`` as the post script
     - B3, run outside CI from ``benches/steps.toml``

``tests/test_bench_dac6.py`` runs the decks on a stand-in block of six switched sinks with ideal loads.
The ideal block reads back every code in order with steps of exactly one LSB, in the steps, ramp and carry
decks alike. A bit order swapped in the steps decoder reads a step of -1 LSB, and a carry weight of 31.01
and of 30.99 units reads the step worked out by hand on either side of B3's limit. The supply deck counts
the loads' 630 uA and not the reference's. A load 12 % high and 15 % low reads a ramp gain error of 63 times
the load's deviation (7.56 and -9.45 LSB) with no INL, which is the mechanism of R13. A carry weight of
32.6 and of 31.4 units reads the carry DNL worked out by hand on either side of B2's limits, and a swapped
bit order reads 111110 as 61 units.

The steps bench is not listed in ``signoff/dac.toml`` yet, because at ff_cold_high it falls into gmin
stepping at every code (see DC convergence below) and one run takes about 40 minutes. Run outside CI with
the bench in the configuration, it read a smallest step of 1.005 LSB at tt (nominal) and 1.108 to 1.169
LSB over 40 samples at ff_hot_low (``signoff sim signoff/dac.toml steps --corner ff_hot_low``, at commit
220d6fd), against B3's limit of 0 LSB. B3 stands open in ``signoff/pending`` with these figures.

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
level sets every unit's current, and it recovers over hundreds of ns. In a ramp at 20 ns a code the gate line stood 0.3 to 0.6 mV above its DC level
after a few codes, and the drivers' supply VF sagged from 1.79 V to 1.41 V, although VF itself moved the DC
output at 111111 by only 0.2 mV over that range (both runs with the AVSS mesh merged, as below). The likely source is the break-before-make of the drivers (both
switches of a bit's units off for an inverter delay on every rising D_k), which this study did not isolate.
Against the per-code DC operating points at tt, with the AVSS mesh of the extraction merged into one node
(see DC convergence), the largest difference of a ramp sample was:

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
     - 0.013 (code 48), with the bench's marker, xmu and trtol

On the extracted block as signoff runs it, the ramp at tt differs from the steps bench's ``.dc`` transfer
(``tests/cases/steps_tt.txt``, from ``signoff sim benches/steps.toml steps --corner tt --samples 0`` at
commit 9b15a78) by at most 0.013 LSB (code 48). ``make test`` repeats this comparison on every CI run,
``python3 -m wakrim.analysis.linearity build/signoff/dac/spec/ramp/tt/transfer.txt --against
tests/cases/steps_tt.txt --within 0.05``, and fails above 0.05 LSB. The comparison names the largest
difference in the smaller of the nominal and the reference's endpoint LSB. The stand-in tests show that a
code time doubled against the sample grid, a sample read one code late and two bits swapped each leave a
transfer that the comparison refuses or that differs by whole LSBs.

B1 and the gain error on the extracted block (``signoff sim signoff/dac.toml ramp``, at commit 2e3e3d3):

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
     - 0.046
     - 0.035
     - 0.046
     - 0.81
     - 0.332
   * - ss_hot_low
     - 0.150
     - 0.137
     - 0.066
     - 12.26
     - 0.330
   * - ff_cold_high
     - 0.035
     - 0.026
     - 0.035
     - -9.03
     - 0.333
   * - ss_cold_low
     - 0.070
     - 0.040
     - 0.040
     - 6.81
     - 0.330
   * - ff_hot_low
     - 0.167
     - 0.161
     - 0.058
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
bench changes a code parameter with ``alterparam`` and rebuilds the circuit with ``reset``, so that the
D sources and the nodesets on every switch line follow the code, and each code starts afresh (see DC
convergence). A run keeps its mismatch sample across the resets. The bench prints y at each code, and its
post script, ``python3 -m wakrim.analysis.carry --run``, prints the run's endpoint LSB from 000000 and
111110, lsb_v = (y(111110) - y(000000)) / 62, and the DNL of the carry step,
dnl_carry_lsb = (y(100000) - y(011111) - lsb_v) / min(VLSB, lsb_v), with the smaller LSB as in
``linearity.py``.

B2 over 40 samples at every corner (``signoff sim signoff/dac.toml carry``, at commit 2e3e3d3), as
``python3 -m wakrim.analysis.carry build/signoff/dac.sim.carry/spec/carry`` printed it. Every figure but
VLSB is in LSB of the corner's VLSB, the mean of its samples' lsb_v, and every sigma is over the 40
samples with n - 1:

============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========
corner           VLSB  sigma y  sigma y  sigma y  sigma y     DNL    DNL      DNL    estimate  estimate
                 (mV)  000000   000111   111110   011111      mean   sigma    worst  raw       corrected
============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========
tt            16.1348   0.0066   0.1448   1.2370   0.6192  +0.0156  0.0612  +0.1408    0.8757     0.0439
ss_hot_low    19.0297   0.0045   0.1239   1.0283   0.5334  +0.0179  0.0593  +0.1397    0.7543     0.0425
ff_cold_high  13.6480   0.0090   0.1666   1.4146   0.7077  +0.0180  0.0703  +0.1626    1.0008     0.0514
ss_cold_low   17.6519   0.0068   0.1621   1.3856   0.6952  +0.0202  0.0774  +0.1828    0.9831     0.0509
ff_hot_low    19.3354   0.0044   0.1256   1.0332   0.5410  +0.0174  0.0606  +0.1429    0.7651     0.0470
============  =======  =======  =======  =======  =======  =======  ======  =======  ========  =========

B2 (mean plus and minus 3 sigma within 0.5 LSB) is met at every corner. The widest bound is 0.252 LSB
at ss_cold_low, and the per-sample sigma of 0.059 to 0.077 LSB lies near the Pelgrom hand value of the
sizing, 0.747 % times sqrt(63) = 0.0593 LSB at tt. The small DNL sigma also shows that a run keeps one mismatch
sample across its resets. Were the units drawn again at each code, the two levels of the step would be
independent and the DNL sigma would come near the raw estimate below.

The raw estimate, sigma(y(011111)) x sqrt(2) / VLSB as the thesis takes it, reads 0.75 to 1.00 LSB, more
than ten times the per-sample sigma. The sigma of a single level carries each sample's own full scale,
which moves by about 2 % (sigma of lsb_v) with the load resistor, the reference unit and the bench's
mirror, and the carry DNL, a step in the sample's own LSB, cancels it. The corrected estimate takes the
same sigma of (y(011111) - y(000000)) / lsb_v, after each sample's own offset and gain correction, and
reads 0.042 to 0.051 LSB. It stays under the DNL sigma because a level measured against the endpoints
shares their errors: by hand the corrected level's sigma is about 4.1 sigma_u and the step's about
7.9 sigma_u, so the corrected estimate is about 0.72 of the step's. At tt it is 0.0439 LSB, 26 % under the
Pelgrom hand value, and ``test_estimate_against_pelgrom`` holds it within 30 % on the 40 tt samples
committed in ``tests/cases/carry_tt.csv``. The same test on the raw estimate stands as a listed miss.

B6 on the extracted block (``signoff sim signoff/dac.toml supply``, at commit 0c84cd1):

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
     - lvs
     - the array's router leaves the reference unit's cascode gate off VCASC, and the schematic keeps it on
       VCASC; lvs reports a layout net of one nfet gate that the schematic lacks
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

The same msb_unit_removed patch must also fail B3. Its entry waits for the steps bench in
``signoff/dac.toml`` and stands open in ``signoff/pending``. Run outside CI at tt, the patched block read a
smallest step of 0.017 LSB at nominal, just above B3's limit of 0, and -0.0145 LSB in one mismatch sample,
so B3 would catch it only through the samples whose carry step turns negative.

DC convergence on the extracted block
-------------------------------------

The extracted dac6 holds about 69,500 resistors and 4,900 capacitors on 6,051 circuit equations, and a
KLU factorization of its matrix takes 33 to 45 ms on this machine. Each Newton iteration costs that much,
so the number of iterations of a run sets its time. Signoff's rc netlist of ``dac6_array`` alone, with the
rest of the block as schematic, gave the same picture on 4,410 equations.

A plain ``.dc`` sweep over the 64 codes fell into dynamic gmin stepping at 31 of the 64 points. The causes
were found on the schematic deck and on the array's extraction, with ngspice-45 and its source
(``dctrcurv.c``, ``niiter.c``, ``cktop.c``) read beside the runs.

* An operating point from ngspice's junction initialisation does not converge in Newton's method, even
  for one unit on a resistive load. A 0.15 um switch as a follower above the 3 um source nfet fails
  without gmin stepping, and the same stack with a switch of 0.25 um or longer converges. Nodesets on OUT,
  OUTB, IREF and VCASC let the cold start converge on the schematic. On the extracted block the drivers'
  filtered supply VF needs its nodeset too, or the cold start falls back to gmin stepping.
* Between two codes ngspice continues from the previous point. At every step on which D0 falls, and at the
  carries, that Newton solve never converges. ngspice raises any iteration limit under 100 to 100
  (``niiter.c``), so the step costs 101 wasted iterations and then a cold start (about 22 more). itl2,
  abstol and vntol therefore leave the count unchanged. On the schematic deck with D0 alone toggled, tying
  VF to DVDD, or the reference unit's switch gate to DVDD, removes the failures. An iterate of a
  switching inverter that pulls VF down through the filter's resistor, and with it the reference switch
  and the gate line, is therefore the likely mechanism. ngspice's predictor, which extrapolates each
  device's voltages from the last two points, is not the cause, because repeating every code left the
  failures in place.

The steps bench therefore sweeps the code as the outer source of a nested ``.dc`` whose inner source is a
dummy of one point. ngspice starts each outer step afresh from the nodesets (``dctrcurv.c``), so every
code costs a cold start of about 20 iterations and none falls into gmin stepping. Runs of one
``ngspice -b`` at tt, with the iterations from ``rusage all``:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Deck
     - gmin steppings
     - iterations
     - ngspice time (s)
     - netlist
   * - plain sweep, no nodesets
     - 31
     - 14,985
     - 10 to 12
     - schematic
   * - plain sweep, nodesets on OUT, OUTB, IREF, VCASC
     - 0
     - 4,209
     - 1.8
     - schematic
   * - the same
     - 0
     - 4,121
     - 193
     - array extracted, rest schematic
   * - nested sweep, the same nodesets
     - 0
     - 1,428
     - 69
     - array extracted, rest schematic
   * - nested sweep, nodesets with VF (the bench)
     - 0
     - 1,375
     - 66
     - dac6 extracted

On the array's extraction the outputs of the nested sweep agree with the plain sweep's within 0.0003 mV
at every code. At ff_cold_high (-40 C, 1.98 V) neither start works on the extracted block. A cold start
converges in 17 iterations only when the nodesets also hold every switch line at its level for that code,
and a continuation from the previous code fails at every step, rising bits alone included, so each code
falls into gmin stepping (about 500 iterations, 25 s). Nodesets on the switch lines cannot follow the code
inside one ``.dc``, and rshunt from 1e7 to 1e9 ohm, gmin of 1e-9, gminfactor, gminsteps, source stepping
and noopiter each left a code in gmin or source stepping. Every point needs at least two iterations before
ngspice tests convergence, so 64 codes need about 130 iterations, some 6 s, even from a perfect start.
The run budget of 5 s for the steps bench cannot be met on this extraction by any change to the bench.
The supply bench needs its nodesets on the switch lines too, at their code 111111 levels, and then
converges in 14 to 17 iterations at every corner.

The nodesets can follow the code from one operating point to the next. ``alterparam`` followed by
``reset`` rebuilds the circuit from the deck, and the ``.nodeset`` values, written as expressions of a
code parameter, are read again. Each code then starts afresh with every switch line at its level. The
carry bench works this way, and at ff_cold_high each of its five codes converged in 16 or 17 iterations.
One ``ngspice -b`` of the five codes took 13.5 s on the extracted block, against about 25 s a code in gmin
stepping. A reset expands the netlist again in about 1.4 s, so the 64 codes of the steps bench would take
about 170 s a run in this form, which is why the steps bench keeps its nested sweep.

A lone inverter shows the same failure. An nfet of 1/0.15 um and a pfet of 2/0.15 um, supplied at 1.98 V at
ff and -40 C, converge from nodesets in 6 iterations, but a ``.dc`` step of the input from 0 V to 1.7 V or
more fails its Newton solve and falls into gmin stepping, while steps to 1.6 V and from 1.5 V to 1.98 V
converge. At tt and at 27 C the same steps converge. ngspice's transient operating point, which it tries
when gmin and source stepping are turned off, ended at 6.9 mV on that inverter's output where the
operating point is 1.4 uV, so it is not a fallback for these benches.

Most of a factorization's cost lies in one net. Of the 69,499 resistors of the extraction, 64,781 join
the 1,094 nodes of AVSS, nearly every pair of which is joined, with values from 0.001 ohm to 1e15 ohm. The
reduction of the net's resistor network to the nodes that devices and pins touch leaves it this dense.
With AVSS's pieces merged into one node in a copy of the netlist, the circuit had 4,958 equations and
93,944 non-zeroes after fill-in instead of 462,642, a factorization took about 1.5 ms, and the AVDD current
at 111111 moved from 0.65140 to 0.65130 mA. These copies were used only to study convergence and the
ramp's code time, never for a figure of a row.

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
