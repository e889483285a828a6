Design review
=============

This table holds the project's answer to each finding of the design review of the dac6 and charge pump
architecture (findings R1 to R13), to the findings of its second round on the cost of the extracted block
(R14 to R18) and to the cases of the second review of the specification (S1 to S3).
A finding whose test or run does not exist yet keeps a row ``wakrim:review:<finding>`` in
``signoff/pending`` until it does.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the cascode-bias net open, VCASC settles near AVSS, the AVDD current falls to about 0.02 mA and
       B6 passes; with the gates pulled to AVDD the run is singular and the correction turns a flat
       output into INL = 0.
     - serious
     - The benches feed IREF through a pfet mirror, the fault cuts the reference cascode's gate from VCASC
       so that the mirror gate line rises to AVDD, ``rshunt`` is set, and ``linearity.py`` refuses a full
       scale under half the nominal.
     - The faults ``cascode_bias_open_lvs`` of ``signoff/primitives.toml``, on the lvs of dac6_array, and
       ``cascode_bias_open_supply`` and ``cascode_bias_open_ramp`` of ``signoff/dac.toml``, on B6 and
       B1_endpoint, and the linearity tests
       ``test_flat_transfer_is_refused`` and ``test_flat_transfer_prints_no_figure`` in
       ``tests/test_linearity.py``.
   * - R2
     - A row-by-row placement of the 8 by 8 array moves INL by only 0.03 to 0.05 LSB under a 10 mV/mm
       gradient, so B1 cannot tell it from the common-centroid placement.
     - serious
     - The gradient is a stated stress value of 0.2 mV/um along the array diagonal, with the single-unit
       weights at point-symmetric central positions.
     - The row_placement fault against the centroid check, and a test of the gradient model against a
       hand calculation on the built 6-bit array. Both exist. The fault row_placement_dac6 plants the
       same placement in dac6's array, which the centroid check fails, and row_placement_gradient of
       ``signoff/dac.toml`` plants it against B1_gradient, which reads 1.070 LSB at tt with it against
       0.032 LSB as drawn (hand model 1.146 and 0.017 LSB).
   * - R3
     - The kit's nfet_01v8 has no threshold-shift instance parameter and extracted devices are renumbered,
       so the gradient cannot be applied in a plain deck.
     - serious
     - A command bench reads the extracted netlist, finds each M1 by its own source-to-cascode net, and
       adds a series gate source of G times d.
     - ``test_known_shift_moves_the_unit_by_gm_times_the_shift`` in ``tests/extracted/test_gradient_shift.py``
       (2 mV on one D5 unit at tt, -253.3 nA against -259.8 nA), with the tests beside it that a netlist
       with an M1 finger of another size or two units' nodes joined fails the bench and that 64 units are
       found; ``tests/test_gradient_bench.py`` for the netlist reading.
   * - R4
     - The MIM top plate connects only through via3 to met4, so a router on met1 to met3 leaves C1 and C2
       open in LVS.
     - serious
     - The cap_mim_m3_1 array straps its top plates on met4 and brings both plates out to met3 pins
       beyond the capm keep-out.
     - LVS of ``mim_2x2_w11p03_l11p03`` and ``mim_4x4_w11p03_l11p03`` in ``signoff/primitives.toml``,
       whose unit top plates are joined only by the met4 straps. The charge pump's LVS waits for its
       layout under ``charge_pump:lvs:*``.
   * - R5
     - OUT falls as the code rises, so a correction taken on V(OUT) gives an offset of 113.4 LSB and a gain
       error of -126 LSB for an ideal DAC, and every step reads -1 LSB.
     - serious
     - Every figure is taken from y = V(AVDD) - V(OUT).
     - ``test_ideal_falling_transfer_reads_no_error_and_unit_steps`` in ``tests/test_linearity.py``
       (Eoff = Egain = 0, smallest step 1 LSB, and V(OUT) taken for y is refused).
   * - R6
     - A ring check that loops over the rings it finds passes on zero rings, and a shield list taken from
       the router's flags empties when the flag is patched.
     - serious
     - The rings check starts from the devices and the declared rings, the shields check from the fixed
       list OUT, OUTB, VCASC, and an item not found fails.
     - Test cases with each ring removed and the guard_ring_deleted fault. The shields check takes its
       net list from its own code; its tests remove each of OUT, OUTB and VCASC in turn, and the
       shield_deleted fault, which tells the router to draw no shield beside OUT, must fail it on
       dac6_array.
   * - R7
     - At code 111111 the ON switches couple DVDD ripple into OUT through their gate capacitance and the
       switch node; a schematic stand-in gave 27 to 41 dB against the 40 dB of B5.
     - serious
     - The inverters run from an RC-filtered DVDD (pole at or under 1 MHz) in the deep-n-well island,
       VCASC and the mirror gate line are decoupled, M2's drain and the switch sources share one
       uncontacted diffusion, and the gate lines stay away from OUT.
     - The shared diffusion is drawn in the unit cell and held by the unit cell's layout test. The filter
       cell of the drivers' supply is held to at least 20 dB at 10 MHz and a pole at or under 1 MHz at
       every corner by the rows rcf_attenuation and rcf_pole. The steering pair's gate coupling to OUT is
       the row steer_kick. The ripple bench runs dac6 with the filter as drawn at every corner in the
       sign-off (B5, worst 43.74 dB at ff_cold_high), and ``test_unfiltered_ripple_against_steer_kick`` in
       ``tests/extracted/test_dac6_hand.py`` bypasses the filter in a copy (a listed miss, see the dac6
       reference, B5).
   * - R8
     - With the load at 1918 ohm (ff poly width, 125 C) the lowest OUT is 0.411 V at ff_hot_low, while
       6/3 um sources needed 0.44 V with margin.
     - serious
     - M1 is 12/3 um, VCASC holds Vds of M1 at its Vdsat plus 50 mV at every corner from a replica
       branch, and the stack is closed at ff_hot_low from kit operating points.
     - The sizing test against one ngspice operating point at ff_hot_low, and the own row
       unit_compliance of the extracted unit cell at every corner of ``signoff/primitives.toml``, and
       B1_endpoint and B1_bestfit on the extracted dac6's ramp at every corner (worst 0.172 and 0.164 LSB
       at ff_hot_low).
   * - R9
     - The per-run ceilings gave about 37 min for the DAC's main run and at least 40 min of faults on
       2 cores.
     - serious
     - Runs have budgets and the cause of gmin stepping is found on the extraction. Single ``.dc`` sweeps
       proved no cheaper than one operating point a code, because signoff's HSPICE mode starts every
       ``.dc`` point afresh, so steps and carry step their codes by ``alter`` and ``op``.
     - ``.ci/run`` timed on 8 and on 2 cores, with each part's time in the run-time table below, which also
       gives the per-run times and iterations of the supply, carry, steps, ramp, settle and ripple benches;
       the cause of the gmin stepping is in the dac6 reference (DC convergence). The gradient bench's runs
       are in the same table. The run on 2 cores at commit 1a220d8 took 6,702 s (R17).
   * - R10
     - For a 3sigma row ``spec/values.csv`` holds only mean minus and plus 3 sigma.
     - minor
     - The sigma times sqrt(2) over VLSB estimate is read from the 40 runs' own logs.
     - ``python3 -m wakrim.analysis.carry``, which ``make test`` runs after signoff on the runs that
       signoff keeps, and ``tests/test_carry.py``, whose ``test_estimate_against_pelgrom`` holds the
       estimate at tt, after each sample's own gain correction, within 30 % of the Pelgrom hand value.
   * - R11
     - At 1.4 V out and AVDD 1.62 V only 220 mV is left for the pump's pfet source, cascode and switch.
     - minor
     - None in the circuit; the stretch mismatch row is expected unmet at the low-supply corners.
     - The pump bench at every corner. Not built yet (pending).
   * - R12
     - OUT = AVDD minus I R follows AVDD ripple at about 0 dB.
     - minor
     - None; S_avdd_rejection is unmet by construction and the differential output is printed beside it.
     - The ripple bench prints S_avdd_rejection (0 dB at every corner) and the rejection of OUT minus OUTB
       (14.0 to 33.7 dB at 1 MHz) in the sign-off.
   * - R13
     - The gain error follows the load resistor corner, about +12 and -15 LSB.
     - minor
     - None until a reference that tracks the load resistor is added; S_gain is expected unmet.
     - The ramp bench, which prints S_gain at every corner (-9.0 to +13.5 LSB), and
       ``test_ramp_gain_error_follows_the_load`` in ``tests/test_bench_dac6.py``, in which a load 12 % high
       and 15 % low reads 63 times its deviation.

Findings R14 to R18
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At ff_cold_high a driver inverter's ``.dc`` step fell into gmin stepping, and moving the inputs in
       sub-steps did not help. A lone inverter with its nfet at 0.15 um took 239 iterations for one step.
     - serious
     - The drivers' nfets are 0.18 um long (0.16 um still fails, 0.17 um converges). The sub-step study is
       void: signoff runs ngspice in its HSPICE mode, in which every ``.dc`` point is a fresh operating
       point, so the sub-steps were fresh starts at inputs half way between the rails.
     - ``tests/test_driver_convergence.py``: the bit 5 true inverter at ff_cold_high converges in 14
       iterations a step, and the same deck with a 0.15 um nfet must fall into gmin stepping. The steps
       bench converges at every corner on the extracted block (DC convergence in the dac6 reference).
   * - R15
     - One netlist load a run left only ``alter``, whose operating point at ff_cold_high fell into gmin
       stepping.
     - serious
     - With the 0.18 um drivers, an operating point of its own after ``alter`` of the code converges at every
       code and corner from fixed nodesets; the points of one ``.dc`` did not at 3 to 8 codes of tt and
       ss_hot_low. The carry and steps benches step their codes by ``alter`` and ``op`` and need no reset.
     - The iterations of each DC bench at every corner in the run-time table below.
   * - R16
     - Fewer dummy terminals on AVSS could not bring a factorization near the first ceilings.
     - serious
     - The AVSS drawing is chosen by the measured factorization time and the source drop.
     - ``make cost`` prints the counts, AMD's multiply count and the times of dac6 and of its array. Fifteen
       drawings are recorded in the AVSS drawing table below; via3 every 4 um is in. The aims of 15 and 20 ms
       an iteration and the carry, steps, ramp, settle, ripple and gradient ceilings are still missed (pending).
   * - R17
     - The ceilings times the runs did not add up to 60 minutes on 2 cores.
     - serious
     - The budget is set for the whole ``.ci/run``: 60 minutes on the CI machine and at most 12,000 core-s.
     - ``.ci/run`` timed on a fresh clone under ``/usr/bin/time -v``, on 8 cores and under
       ``taskset -c 0,1``, in the run-time section below. Four runs of the code of commit 5409947 on
       8 cores meet 60 minutes (2,569 to 3,165 s) and miss 12,000 core-s (12,096 to 16,050), and at
       commit 1a220d8 under ``taskset -c 0,1`` the run took 6,702 s and 12,377 core-s (pending).
   * - R18
     - D5 alone kicked the mirror gate line by +3.25 mV rising and -3.92 mV falling, which recovered in 75
       to 105 ns and did not come from break-before-make.
     - serious
     - The kick comes from the gate line's wiring beside SW5 in the array (23.69 fF against 3.17 fF to
       SWB5). The mend is to guard the gate line from the switch lines.
     - The study of the kick in the dac6 reference (Gate-line kick), with copies of the settle bench that
       delete one coupling at a time, and the settle bench in the sign-off (B4 at every corner). The
       guarded drawing settled a D5 step alone in 7.74 ns against 106.9 ns, but two planted faults no
       longer built with it, and it is not in main (pending).

Second review, S1 to S3
-----------------------

Each case was worked from the specification as stated. S1 was checked with a short Python calculation
of the 64-code correction (a carry DNL of 0.45 in nominal LSB against 0.59 in endpoint LSB for a step
0.6 real LSB too large at a gain error of -15 LSB); S2 by reading the current limits of the kit's
technology LEF; S3 by reading the charge pump section of the architecture, since the pump is not built
and no simulation could show it. All three hold, and the rules are written into ``doc/dac6.rst`` and
``doc/charge_pump.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Result
     - Rule
     - Covered by
   * - S1
     - At ff_cold_high the gain error is near -15 LSB, so a real LSB is 48/63 = 0.76 nominal LSB. With
       deviations left in nominal LSB, a carry step 0.6 real LSB too large reads 0.46 and passes B2, and a
       true INL of 0.65 LSB passes B1.
     - holds
     - INL and DNL deviations are divided by the smaller of the nominal LSB and the measured endpoint LSB
       after offset and gain removal; the gain error alone stays in nominal LSB.
     - ``test_carry_error_at_minus_15_lsb_gain_reads_in_endpoint_lsb`` (0.600 LSB) and
       ``test_carry_error_planted_on_a_minus_15_lsb_transfer_fails_b2`` (0.585 LSB) in
       ``tests/test_linearity.py``.
   * - S2
     - At code 111111 OUT carries 630 uA. The kit's technology LEF allows 2.8 mA/um on met1 and met2 but
       0.29 mA for each via cut (0.36 mA for mcon, 0.48 mA for via2 and via3), so a single cut at a layer
       change carries 2.2 times its limit while every wire and row passes.
     - holds
     - The current-density table holds the kit's limit per contact and via cut; the router places at least
       I divided by that limit cuts at every layer change, and the density check counts them.
     - The router's cut arrays (test of the route report at 0.63 mA: three via and two via2 cuts) and
       the density check, whose test case of OUT at 0.63 mA through one via cut fails. The
       strap_narrowed fault must fail the density check on dac6_array.
   * - S3
     - The charge pump's control pins and their sense are not defined, so a phase detector that drives UP
       high for current, joined to a pump whose UP is the pfet switch gate, sources 10 uA at rest.
     - holds
     - The charge pump has a pin table: UP and DN active high in the DVDD domain, complements made inside,
       and a stated output for each of the four UP and DN states (``doc/charge_pump.rst``).
     - The pump bench driven through UP and DN at every state. Not built yet (pending).

Documentation faults
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Fault
     - Found and corrected
   * - D1
     - The dac6 reference took the full-scale step's exit from the band for a settling time, and called B5
       met although the ripple bench holds D0 to D5 clean; inputs following DVDD fail it at ff, 125 C, 1.98 V.

Run times
---------

Every run on the extracted dac6 costs about one netlist load and, for each Newton iteration, one
factorization of its matrix, whose AVSS net makes a nearly dense block (see the dac6 reference, DC
convergence). On this machine in this session a factorization took 180 to 200 ms with nothing else running
and 200 to 300 ms with eight runs side by side, where the architecture (Simulation cost of the extracted
block) gives 33 to 45 ms for the extraction of commit 2762dc2. The times below are those of this machine, and
the iteration counts are the figures to compare.

Per run
~~~~~~~

One run of each dac6 bench, against the per-run budgets of the architecture. The load is ngspice's
netlist loading, expansion and parsing. "Alone" runs were made one after the other on copies of the run
decks with signoff's ``.spiceinit`` and nothing else running, on the extraction of commit 45bb65d. "In CI"
runs are signoff's own, from the fresh-clone ``.ci/run`` at commit 4091aba, with eight runs side by side;
for the carry bench the figure is the mean of the 40 samples of the corner. The last column is ngspice's
elapsed time in the fresh-clone ``.ci/run`` at commit 5409947, run on 2026-12-26 on the machine that
replaced the one of the other columns, with the three configurations side by side on 8 cores; its iteration
counts are those of the third column to within 1 % (the carry's means of 40 samples, 90.5 and 84.2).

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 20 20 20

   * - Bench
     - Budget (s)
     - Iterations, tt and ff_cold_high
     - Alone, tt and ff_cold_high (s)
     - In CI, tt and ff_cold_high (s)
     - In CI at 5409947, tt and ff_cold_high (s)
   * - load
     - 5
     - 
     - 3.2 and 3.2
     - 
     -
   * - supply
     - 10
     - 15 and 17
     - 6.2 and 7.1
     - 7.3 and 11.1
     - 3.9 and 3.8
   * - carry
     - 6
     - 90 and 84
     - 23.8 and 23.6
     - 26.6 and 29.0
     - 11.2 and 10.0
   * - steps
     - 12
     - 1,166 and 1,076
     - 309 and 306
     - not in CI
     - not in CI
   * - ramp
     - 70
     - 3,444 and 3,872
     - 252 (tt, at 5409947, on the machine of the last column)
     - 806 and 1,044
     - 480 and 513
   * - settle
     - 10
     - 1,407 and 1,421
     - 288 (tt)
     - 330 and 338
     - 93.8 and 97.1
   * - ripple
     - 10
     - 30 and 34
     - 13.5 and 17.3
     - 19.7 and 25.7
     - 11.3 and 11.0
   * - gradient
     - 70
     - 1,171 and 1,082
     - 229 (tt, the row-placed copy, 1,143 iterations)
     - 619 and 566
     - 265 and 249
   * - ramp of dac6_simple
     - 70
     - 3,337 and 3,752
     - not run
     - 657 and 804
     - 393 and 418

The load meets its budget since ``set skywaterpdk`` is in signoff's ``.spiceinit`` (from the ``[spice] init``
of ``signoff/dac.toml``); without it the same load took 8.8 s. The supply bench meets its budget. The carry,
steps and ramp benches miss theirs (pending under R16) by the factorization alone: at 40 ms an iteration the carry would take
about 7 s, the steps bench 50 s and the ramp 140 s. The settle and ripple benches, added later, were run
on the extraction of commit 8e32bba: "alone" there means one run at a time on one core, with a helper's
runs on four other cores. Their iterations are from ``signoff sim`` at commit 34086f3, and their "in CI"
figures from the fresh-clone run at commit 13e9911, whose layout had the gate line guarded (see the dac6
reference, Gate-line kick) and took 1,408 and 1,430 iterations. The
settle bench misses its 10 s by its transient, 400 ns of time steps of at most 1 ns through two edges of the
extracted block, and the ripple bench misses by its two fresh operating points; both stay under R16. Three attempts on each are recorded:

* carry: a reset before each code (the bench of 2762dc2, 21.8 s at tt on the machine of that commit, 4
  netlist expansions of 1.4 to 3 s each); a point at 0 V supplies before each code in one ``.dc`` (257 to 411
  iterations and gmin stepping at three corners); an operating point after ``alter`` of the code (the bench,
  84 to 117 iterations at the five corners, 82 to 145 over the 200 runs with mismatch of CI, none in gmin
  stepping). A fresh start costs 16 to 20 iterations, and ngspice's HSPICE mode offers no cheaper one.
* steps: one ``.dc`` (fresh starts at every point in the HSPICE mode, with gmin stepping at 8 or more codes
  at tt); a pseudo-transient with one backward-Euler step a code (14,377 iterations on the schematic);
  an operating point after ``alter`` of each code (the bench, 1,032 to 1,418 iterations, no gmin stepping in
  85 runs).
* ramp: about 50 variants of edge time, largest step, integration and code time, recorded in
  ``doc/ramp_study.txt``; the bench halves the iterations of 2762dc2's (6,557 to 3,430 at tt), and no variant
  went much below 3,400 while it stayed within 0.05 LSB of the DC transfer.

The gradient bench, added last, takes the 64 codes as fresh operating points like the steps bench, and
misses its 70 s in the same way (pending under R16). Its iterations are from ``signoff sim signoff/dac.toml
gradient`` at every corner on the layout of main at 1af0c8d, five runs on two cores; its "alone" figure is
ngspice's elapsed time for the row-placed copy at tt, run alone on one core. Its "in CI" figures are ngspice's elapsed
times in the fresh-clone run at commit 9005c80, where the three configurations ran side by side on 8 cores,
as are those of dac6_simple's ramp, which misses the ramp's 70 s like dac6's own.

The next step on all three is the cost of an iteration, which the AVSS drawing sets (R16).

AVSS drawing
~~~~~~~~~~~~

The array's AVSS is drawn as met2 straps over the columns, a met3 plane wherever the routing leaves met3
free, tied down to the straps by via2 every 2 um, and a met4 plane over the whole array, tied to the met3
plane by via3. The drawings below were made by ``doc/avss_study.py`` from commit 00ba1f2 (the array alone)
and from commit c047b1f (the whole block), each extracted by signoff. The source spread is the row
array_source_drop at tt from ``signoff sim signoff/primitives.toml avss_drop --corner tt`` (limit 57.1 uV);
it moved by less than 0.05 uV over the four corners of the row in the runs of the chosen drawing. The
counts and AMD's multiply count come from ``wakrim.analysis.cost`` (``pattern`` and ``ordering``), the
time from ``benches/array_cost.sp`` run by the same module, the least of five runs one after another on one
core.

Times on this machine are not repeatable. Its eight cores share 8 MiB of L3 cache, and a factorization of
the array's matrix took 36 to 115 ms with the same netlist, depending on what else ran; a 2-core ``.ci/run`` was running beside
these runs throughout. The least of five runs is given, and AMD's count of
multiplies for the LU in KLU's own ordering is printed beside it, because it does not depend on the load.
On the as-built drawing the least time was 63.7 ms against the 33.3 ms of the architecture's host, about
1.9 times, and the same ratio held for via3 every 4 um (36.2 against 19.5 ms) and for no met4 (31.7 against
15.7 ms), so the aim of 15 ms an iteration on the array is about 28 ms here and 20 ms on dac6 about 38 ms.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Drawing of dac6_array
     - AVSS resistors
     - Matrix nodes
     - AMD (Mflop)
     - Least time (ms)
     - Source spread (uV)
     - dac6 AMD (Mflop)
   * - as built: via3 every 2 um
     - 62,903
     - 2,070
     - 103.3
     - 63.7
     - 33.7
     - 114.9
   * - via3 every 3 um
     - 57,374
     - 1,979
     - 95.1
     - 50.6
     - 37.0
     -
   * - via3 every 4 um (chosen)
     - 42,988
     - 1,925
     - 71.5
     - 36.2
     - 43.3
     - 109.2
   * - via3 every 5 um
     - 49,922
     - 1,943
     - 76.4
     - 106.0
     - 47.3
     -
   * - via3 every 6 um
     - 50,497
     - 1,966
     - 76.6
     - 39.5
     - 45.4
     -
   * - via3 every 7 um
     - 45,000
     - 1,921
     - 62.0
     - 36.8
     - 56.3
     - 95.9
   * - via3 every 8 um
     - 50,931
     - 1,938
     - 62.4
     -
     - 58.6 (fails)
     -
   * - via3 every 4 um, via2 every 4 um
     - 52,158
     - 1,956
     - 62.5
     - 36.7
     - 48.7
     - 92.8
   * - via3 every 6 um, via2 every 3 um
     - 47,765
     - 1,891
     - 71.2
     - 40.7
     - 50.6
     -
   * - via3 only over the straps, every 2 um
     - 43,708
     - 1,927
     - 70.9
     - 48.2
     - 49.5
     -
   * - via3 only over the straps, every 6 um
     - 44,500
     - 1,937
     - 56.8
     - 53.1
     - 56.5
     - 93.6
   * - met3 plane only in 3 um bands over the straps, via3 there every 3 um
     - 51,276
     - 1,963
     - 58.4
     - 69.6
     - 45.6
     -
   * - the same, via3 every 4 um
     - 49,101
     - 1,962
     - 61.9
     - 102.2
     - 50.9
     -
   * - no met4 plane, no via3
     - 43,524
     - 1,933
     - 51.0
     - 31.7
     - 106.3 (fails)
     -
   * - via3 every 4 um, dummy tiles without devices
     - 38,373
     - 1,537
     - 71.3
     - 38.9
     - 43.3
     -

Via3 every 4 um is chosen (commit c047b1f). Its least time on the array is 0.57 of the as-built drawing's
and its spread keeps 13.8 uV of margin. Between 4 and 7 um the least times are alike, and the drawings that
AMD rates cheaper either come near the spread's limit (via3 every 7 um or only over the straps every 6 um)
or were slower in every timed run (the met3 bands). Via2 every 4 um as well would cut AMD's count on dac6
from 109.2 to 92.8 Mflop for 5.4 uV more spread, with no difference in its time (161 to 168 ms against 165 to
174 ms for the chosen drawing, four runs each, interleaved). Taking the dummies' devices away altogether
changes neither the count nor the time: the cost is set by the AVSS nodes that signoff's node removal keeps
because they have more than 100 links, not by the terminals.

On dac6 the saving is smaller, because the block adds about 1,000 nodes and its own AVSS around the array.
With the chosen drawing an operating point of dac6 took 150 to 173 ms an iteration against 159 to 214 ms for
the as-built drawing (four interleaved runs each), and AMD's count fell from 114.9 to 109.2 Mflop. Neither
aim is reached: 36 ms on the array against about 28 ms, and about 160 ms on dac6 against about 38 ms under
this machine's load. The per-run budgets of the carry, steps and ramp benches stay missed under R16.

The array's own weight bench was the largest single cost of the primitives' sign-off. It swept a selector
with ``.dc`` and drove the switch lines through behavioural sources, and each point fell into gmin stepping
at ff_hot_low, tt and ff_cold_high: 1,171, 511 and 400 s in the CI run at 4091aba, and the faults check ran
it once more on its clean copy. It now alters the switch lines' own sources from one operating point to the
next: 91 iterations at ff_hot_low, no gmin stepping at any corner, and about 30 s for the four corners on
four cores, with the same figures (0.0090 LSB at tt).

Whole CI
~~~~~~~~

``.ci/run`` in a fresh clone at commit 5409947 (cascode_bias_open_lvs moved to ``signoff/primitives.toml``, so
that dac6's faults check has four entries and each copy two jobs on 8 cores), with an empty HOME, under
``/usr/bin/time -v``, on 8 cores, exited 0 after 2,569 s (42 min 49 s) and 12,096 core-s (11,694 s user and
401 s system time), 470 % of one core on average. pytest passed 1,174 tests with 1 expected failure in 111 s.
dac6 ended SIGNOFF OPEN (lef and spec open as listed, faults 4 of 4), the primitives ended SIGNOFF OPEN (lvs
and spec open as listed, faults 8 of 8) and dac6_simple ended SIGNOFF OPEN (its tool row). The checks after
the sign-off passed: the ramp against the committed steps transfer, the carry table, and
``tests/extracted`` with 5 passed and the 2 listed misses. The parts, as signoff and pytest printed them
(the three sign-offs overlap in time):

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,175 tests)
     - 111
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 87
   * - ``signoff/dac.toml``: spec (200 carry runs, 5 each of ramp, settle, ripple, supply and gradient)
     - 918
   * - ``signoff/dac.toml``: faults (4 entries, two jobs each)
     - 1,278
   * - ``signoff/primitives.toml``: drc, lvs, pex
     - 87
   * - ``signoff/primitives.toml``: spec
     - 246
   * - ``signoff/primitives.toml``: faults (8 entries)
     - 796
   * - ``signoff/dac_simple.toml``: drc, lvs, pex
     - 74
   * - ``signoff/dac_simple.toml``: spec (5 ramps)
     - 457
   * - ``tests/extracted``
     - 116

The run was made on the machine that replaced the one of the runs below, on which the same benches take
fewer seconds for the same iterations (the ramp at tt 480 s for 3,436 iterations, against 806 s for 3,444 at
4091aba), so its drop from the run at 9005c80 is partly the machine's. It meets 60 minutes and misses
12,000 core-s by 96 core-s; ngspice's elapsed times in its logs add up to 6,564 s for dac6's spec, 4,014 s
for its faults and 2,004 s for dac6_simple's ramps. Alone on one core of the same machine the ramp at tt
took 252 s of ngspice for the same 3,436 iterations, 54 ms a factorization (``signoff sim signoff/dac.toml
ramp --corner tt --samples 0`` in the run's clone after it ended, 283 s in all), against 480 s in the run,
where ``uptime`` read a load average of 23.5 on the 8 cores ten minutes in. Outside the sign-off,
``make all`` took 131 core-s and pytest 147 core-s, timed again alone in a second fresh clone at the same
commit, and ``tests/extracted`` 184 core-s, timed again alone in the run's own clone after it ended. The
same command in a fresh clone at commit 110a6c9 (documentation only on top of 5409947), on the same machine
with nothing else running, exited 0 after 2,673 s (44 min 33 s) and 12,937 core-s (12,523 s user and 414 s
system time), with dac6's spec in 992 s and its faults in 1,359 s, and in a fresh clone at commit 405f897
(documentation only on top of 5409947) after 2,852 s (47 min 32 s) and 13,663 core-s, with pytest, the three
configurations and ``tests/extracted`` as in the first. In a fresh clone at commit 382740f (documentation
only on top of 5409947), on the machine of 2026-12-27 (an Intel Xeon at 2.60 GHz with 48 MiB of L3 cache, as
``lscpu`` reads it) with nothing else running, it exited 0 after 3,165 s (52 min 45 s) and 16,050 core-s
(15,735 s user and 315 s system time). Its parts: pytest 98 s, dac6's spec 1,339 s and faults 1,455 s, the
primitives' spec 317 s and faults 1,098 s, dac6_simple's spec 647 s and ``tests/extracted`` 157 s; pytest
passed 1,174 tests with 1 expected failure, the three configurations ended SIGNOFF OPEN with only the listed
items open, and ``tests/extracted`` passed 5 with the 2 listed misses. Four runs of the same code took 2,569
to 3,165 s and 12,096 to 16,050 core-s: all four meet 60 minutes and miss 12,000 core-s. R17 stays open.

The same run under ``taskset -c 0,1``, in a fresh clone at commit 1a220d8 (these figures' documentation
commit on top of 5409947, no other change) and otherwise alike, on the same machine with nothing else
running but a short scan of the source on another core in its first minutes, exited 0 after 6,702 s
(1 h 51 min 42 s) and 12,377 core-s (12,002 s user and 375 s system time), so it misses 60 minutes by 86 %
and ends within CI's 7,200 s by 498 s. ``uptime`` read load averages of 4 to 6 in its first half hour and
about 2.0 from then on, and its core-seconds are within 3 % of the 8-core run's. pytest passed 1,174 tests
with 1 expected failure, all three configurations ended SIGNOFF OPEN with only the listed items open, and
``tests/extracted`` passed 5 with the 2 listed misses. Its parts:

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,175 tests)
     - 104
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 187
   * - ``signoff/dac.toml``: spec
     - 3,720
   * - ``signoff/dac.toml``: faults (4 entries)
     - 2,614
   * - ``signoff/primitives.toml``: drc, lvs, pex
     - 407
   * - ``signoff/primitives.toml``: spec
     - 1,061
   * - ``signoff/primitives.toml``: faults (8 entries)
     - 1,441
   * - ``signoff/dac_simple.toml``: drc, lvs, pex
     - 169
   * - ``signoff/dac_simple.toml``: spec (5 ramps)
     - 1,500
   * - ``tests/extracted``
     - 141

dac6's sign-off sets the wall time (6,521 s of checks); the other two end within it.

Before it, ``.ci/run`` in a fresh clone at commit 9005c80 (the gradient bench and row_placement_gradient in
``signoff/dac.toml``, dac6_simple in ``signoff/dac_simple.toml``, the three configurations side by side at
one priority), with an empty HOME, under ``/usr/bin/time -v``, on 8 cores, exited 2 after 7,620 s (2 h 7 min 0 s) and 22,152 core-s (21,840 s user and 311 s system time).
dac6 ended SIGNOFF FAIL: its faults check could not apply ``tests/faults/cascode_bias_open.patch`` for
cascode_bias_open_supply and cascode_bias_open_ramp, because the simple-mirror variant had changed the lines of
``wakrim/blocks/dac6_array.py`` that the patch edits, and it caught the other three. The primitives and
dac6_simple ended SIGNOFF OPEN with only listed items open. ``make test`` stopped there, so the checks after
the sign-off did not run. The parts, as signoff
and pytest printed them (the three sign-offs overlap in time):

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,171 tests)
     - 111
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 111
   * - ``signoff/dac.toml``: spec (200 carry runs, 5 each of ramp, settle, ripple, supply and gradient)
     - 2,043
   * - ``signoff/dac.toml``: faults (5 entries, one job each)
     - 5,359
   * - ``signoff/primitives.toml``: drc, lvs, pex
     - 118
   * - ``signoff/primitives.toml``: spec
     - 296
   * - ``signoff/primitives.toml``: faults (7 entries)
     - 1,403
   * - ``signoff/dac_simple.toml``: drc, lvs, pex
     - 95
   * - ``signoff/dac_simple.toml``: spec (5 ramps)
     - 851

With five entries dac6's faults check gives each copy one job on 8 cores again, so msb_unit_removed_carry's
200 carry runs run one after another and set the wall time, while the other two configurations use the
cores that it leaves idle. The patch was rewritten for the new lines, with the same fault, and leaves
dac6_simple as drawn. The two entries were then run alone outside CI, from a copy of ``signoff/dac.toml`` that
held only them (``signoff run ... --only faults``, not committed), and both patched copies failed their rows
at every corner: B6 read 0.883 to 1.599 mA (at most 0.8) and B1_endpoint 65.6 to 90.7 LSB (at most 0.5). That
run was stopped while its clean copy ran the whole spec, so its own verdict was not printed.
The run misses 60 minutes and 12,000 core-s, and R17 stays open.

Before it, ``.ci/run`` in a fresh clone at commit 33a9504 (the gradient bench and row_placement_gradient in
``signoff/dac.toml``, dac6_simple in ``signoff/dac_simple.toml``, the three configurations run side by side
with the two other than dac6's at nice 10) was stopped after 41 minutes. pytest had passed 1,171 tests with 1
expected failure in 113 s, and dac6's spec had ended 8 of 9 in 1,886 s with B1_gradient met at every corner.
At nice 10 the other two configurations were starved while dac6's spec kept every core busy: the primitives'
spec took 1,361 s against 143 s before, and four of dac6_simple's five ramps passed signoff's 30-minute
time-out, so its rows were not measured and ``tests/extracted/test_simple_mirror.py`` would have failed
``make test``. In that run's faults check row_placement_gradient's copy read 1.070 LSB at tt, as outside CI.
The three configurations now run at one priority, and ``signoff/dac_simple.toml`` sets ``patience = 2``.

Before it, ``.ci/run`` in a fresh clone at commit 82156a4 (the gate line's guards out again), with an empty HOME, under
``/usr/bin/time -v``, on 8 cores, exited 0 after 5,457 s (1 h 30 min 57 s) and 21,443 core-s (21,152 s user
and 291 s system time). pytest passed 1,129 tests with 1 expected failure. dac6 ended SIGNOFF OPEN (spec 7 of
9 in 1,476 s, faults 4 of 4 in 2,534 s) and the primitives ended SIGNOFF OPEN (faults 7 of 7 in 774 s), both
with only listed items open, and ``make test``'s checks after the sign-off passed with the two listed misses
of ``tests/extracted``.

Before it, ``.ci/run`` in a fresh clone at commit 13e9911 (the settle and ripple benches in the sign-off, the gate line
guarded, row_placement_dac6 in ``signoff/primitives.toml`` so that dac6's four spec faults get two jobs
each), with an empty HOME, under ``/usr/bin/time -v``, on 8 cores, took 5,302 s (1 h 28 min 22 s) and
22,084 core-s (21,810 s user and 274 s system time), 416 % of one core on average. It exited 2: dac6 ended
SIGNOFF OPEN with only listed items open, and the primitives ended SIGNOFF FAIL because the planted faults
shield_deleted and unit_cascode_bypassed no longer built with the guarded gate line (see the dac6 reference,
Gate-line kick). The guards were taken out again for the commit that follows it. The parts:

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,131 tests)
     - 133
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 47
   * - ``signoff/dac.toml``: spec (200 carry runs, 5 ramps, 5 settle, 5 ripple, 5 supply)
     - 1,462
   * - ``signoff/dac.toml``: faults (4 entries, two jobs each)
     - 2,681
   * - ``signoff/primitives.toml``: drc, lvs, pex
     - 91
   * - ``signoff/primitives.toml``: spec
     - 143
   * - ``signoff/primitives.toml``: faults (7 entries, two failed to build)
     - 800

With two jobs for each of dac6's faults, msb_unit_removed_carry's 200 carry runs took about 45 minutes
instead of about 85. The run still misses 60 minutes and 12,000 core-s, and R17 stays open.

Earlier, ``.ci/run`` in a fresh clone at commit 5a0b1b8 (via3 every 4 um, the array's weight bench by altered
sources, ``patience = 2``), with an empty HOME, under ``/usr/bin/time -v``, on 8 cores, started at 21:57 and
was still in the primitives' sign-off at the end of the working session, so it has no wall time or
core-seconds yet. Its parts so far, and the primitives' sign-off of a second fresh clone at the same commit
(``make all`` and ``signoff run signoff/primitives.toml`` on six cores beside it):

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,114 tests)
     - 103
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 51
   * - ``signoff/dac.toml``: spec (SIGNOFF OPEN, the listed rows open)
     - 1,346
   * - ``signoff/dac.toml``: faults (5 of 5 caught)
     - 5,154
   * - ``signoff/primitives.toml``, second clone: drc, lvs, pex
     - 81
   * - ``signoff/primitives.toml``, second clone: spec
     - 136
   * - ``signoff/primitives.toml``, second clone: faults (6 of 6 caught, SIGNOFF OPEN)
     - 851

The primitives' spec fell from 1,221 s to 136 s with the weight bench's altered sources. The faults check of
dac6 now sets the wall time: with five entries it gives each copy one job on 8 cores, so
msb_unit_removed_carry's 200 carry runs ran one after another for about 85 minutes. The run misses 60
minutes by more than before and stays open under R17.

Before these changes, ``.ci/run`` in a fresh clone at commit 4091aba, with an empty HOME, under ``/usr/bin/time -v``, on 8
cores, exited 0 after 7,013 s (1 h 56 min 53 s) and 26,176 core-s (25,882 s user and 295 s system time),
373 % of one core on average. Both dac6 and the primitives ended SIGNOFF OPEN with only listed items open.
The parts, as signoff and pytest printed them:

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Part
     - Wall time (s)
   * - pytest (1,022 tests)
     - 130
   * - ``signoff/dac.toml``: lvs, drc, pex
     - 49
   * - ``signoff/dac.toml``: spec (200 carry runs, 5 ramps, 5 supply runs)
     - 1,474
   * - ``signoff/dac.toml``: faults (4 entries, 200 carry runs and 5 ramps among them)
     - 3,256
   * - ``signoff/primitives.toml``: drc, lvs, pex
     - 80
   * - ``signoff/primitives.toml``: spec
     - 1,221
   * - ``signoff/primitives.toml``: faults (6 entries)
     - 803

It misses both limits of the whole run, 60 minutes and 12,000 core-s, by about a factor of two, and stands
open in ``signoff/pending`` under R17. About four fifths of its core-seconds are the 400
carry runs and the 10 ramps on the extracted dac6 (21,100 s of ngspice time by their logs), and most of
that is factorization of its matrix. The faults of dac6 set
the wall time, because signoff runs their copies two at a time: msb_unit_removed_carry's 200 carry runs
alone took most of the 3,256 s. What this change took off a run is kept: the load falls from 8.8 s to
3.2 s with ``skywaterpdk``, the carry needs no reset (four netlist expansions of 1.4 to 3 s each at
2762dc2), and the ramp's iterations are halved. The figure of commit 2762dc2 (45 min 42 s and about 10,450
core-s, with the ramps at 6,557 iterations) came from a host whose factorizations took 33 to 45 ms.

Fewer cores
^^^^^^^^^^^

On fewer than 8 cores the run fails, and not only by its time. The faults check of ``signoff/dac.toml``
runs two copies at a time and gives each a share of the cores: two jobs on 8 cores, one on 6 or fewer.
msb_unit_removed_carry's copy then runs B2's 200 carry runs one after another, about 25 s each, and passes
the check's time-out of 60 minutes. Two fresh-clone runs with an empty HOME showed it, both under
``/usr/bin/time -v``:

* at commit 00ba1f2 under ``taskset -c 0,1``: pytest passed (1,022 tests, 100 s), and the dac sign-off
  ended SIGNOFF FAIL after 2 h 21 min (spec 4,475 s, faults 3,774 s with msb_unit_removed_carry's copy
  stopped at its time-out). The run was stopped in the primitives' sign-off after 2 h 44 min to free the
  machine, so ``/usr/bin/time`` wrote no figure.
* at commit 14fa311 under ``taskset -c 2-7``, beside the first: pytest passed (1,114 tests, 92 s), and the
  dac sign-off ended SIGNOFF FAIL after 1 h 27 min (spec 1,407 s, faults 3,647 s, the same time-out). It was
  stopped in the primitives' spec, with no figure from ``/usr/bin/time``.

``signoff/dac.toml`` now sets ``patience = 2``, which doubles signoff's time-outs, so that the copy can
finish on such a machine. No limit or check changes with it. On 2 cores the whole run cannot end in less
than its core-seconds over two, about 3 hours, so the 2-core aim stays open under R17 with the run-time
ceilings of R16.
