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
     - The faults ``cascode_bias_open_lvs``, ``cascode_bias_open_supply`` and ``cascode_bias_open_ramp``
       of ``signoff/dac.toml``, on lvs, B6 and B1_endpoint, and the linearity tests
       ``test_flat_transfer_is_refused`` and ``test_flat_transfer_prints_no_figure`` in
       ``tests/test_linearity.py``.
   * - R2
     - A row-by-row placement of the 8 by 8 array moves INL by only 0.03 to 0.05 LSB under a 10 mV/mm
       gradient, so B1 cannot tell it from the common-centroid placement.
     - serious
     - The gradient is a stated stress value of 0.2 mV/um along the array diagonal, with the single-unit
       weights at point-symmetric central positions.
     - The row_placement fault against the centroid check, and a test of the gradient model against a
       hand calculation on the built 6-bit array. Both exist. B1_gradient waits for the dac6 layout and
       is open under its own row of the dac configuration.
   * - R3
     - The kit's nfet_01v8 has no threshold-shift instance parameter and extracted devices are renumbered,
       so the gradient cannot be applied in a plain deck.
     - serious
     - A command bench reads the extracted netlist, finds each M1 by its own source-to-cascode net, and
       adds a series gate source of G times d.
     - A test that shifts one unit by a known amount and compares its current change with gm times the
       shift. Not built yet (pending).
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
       the row steer_kick. The ripple bench of dac6 at every corner does not exist yet (pending).
   * - R8
     - With the load at 1918 ohm (ff poly width, 125 C) the lowest OUT is 0.411 V at ff_hot_low, while
       6/3 um sources needed 0.44 V with margin.
     - serious
     - M1 is 12/3 um, VCASC holds Vds of M1 at its Vdsat plus 50 mV at every corner from a replica
       branch, and the stack is closed at ff_hot_low from kit operating points.
     - The sizing test against one ngspice operating point at ff_hot_low, and the own row
       unit_compliance of the extracted unit cell at every corner of ``signoff/primitives.toml``, and
       B1_endpoint and B1_bestfit on the extracted dac6's ramp at every corner (worst 0.167 and 0.161 LSB
       at ff_hot_low).
   * - R9
     - The per-run ceilings gave about 37 min for the DAC's main run and at least 40 min of faults on
       2 cores.
     - serious
     - Steps and carry are single ``.dc`` sweeps, the ramp has an explicit time step, runs have budgets,
       and the cause of gmin stepping is found on the first extraction.
     - ``.ci/run`` timed on 2 cores, with each part's time in the table below. The cause of the gmin
       stepping and the times of the supply, steps, ramp and carry benches are in the dac6 reference (DC
       convergence) and below; the settle, ripple and gradient benches do not exist yet (pending).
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
     - The ripple bench. Not built yet (pending).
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
     - ``make cost`` prints the counts and the times of a drawing. The drawings themselves are not tried
       yet (pending).
   * - R17
     - The ceilings times the runs did not add up to 60 minutes on 2 cores.
     - serious
     - The budget is set for the whole ``.ci/run``: 60 minutes on the CI machine and at most 12,000 core-s.
     - ``.ci/run`` timed on a fresh clone under ``/usr/bin/time -v``, on 8 cores and under
       ``taskset -c 0,1``, in the run-time table below.
   * - R18
     - D5 alone kicked the mirror gate line by +3.25 mV rising and -3.92 mV falling, which recovered in 75
       to 105 ns and did not come from break-before-make.
     - serious
     - The mechanism is to be found before the gate line is resized.
     - The settle bench and the study of the kick. Not built yet (pending).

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

Run times
---------

Times are wall-clock seconds of one run on this machine (8 cores) and of one run under ``taskset -c 0,1``.
All were taken at commit eba2514 in a fresh clone, one after the other, with ``make`` started from an
empty ``build/``. A short pytest run of one test file overlapped the 8-core runs, so those may read a
little high.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Command
     - 8 cores (s)
     - ``taskset -c 0,1`` (s)
   * - ``make``
     - 5.1
     - 5.9
   * - ``python3 -m pytest -q`` (114 tests)
     - 7.4
     - 6.8
   * - ``signoff run signoff/primitives.toml``
     - 64
     - 189
   * - of which drc, lvs and pex
     - 8
     - 18
   * - of which spec (4 corners, 40 samples)
     - 14
     - 34
   * - of which faults (two planted faults and the clean run)
     - 49
     - 154

``.ci/run`` in a fresh clone at the same commit, with an empty HOME, took 77 s on 8 cores. It was not
run under ``taskset -c 0,1``; the sum of the parts above is about 200 s.

At commit 35961d4, which adds the routed unit array with its two benches and two faults,
``signoff run signoff/primitives.toml`` took 683 s on 8 cores with no other run beside it: drc 12 s,
lvs 9 s, pex 20 s, spec 321 s and faults (six planted faults and the clean run) 362 s. ``make`` now
takes about 20 s, most of it the router and the planes of ``dac6_array``, and every fault's build runs it
again. These parts were not timed under ``taskset -c 0,1``.

dac6
~~~~

The sign-off of dac6 runs on an extraction of 6,051 circuit equations, whose KLU factorization takes 33
to 45 ms on this machine, so a run's time is mostly its Newton iterations (see the dac6 reference, DC
convergence). One run of each dac6 bench at tt, alone on the machine, by
``signoff sim signoff/dac.toml BENCH --corner tt``; supply at commit 0c84cd1 and steps at commit 220d6fd,
whose dac6 layout is the one of c83b4f4:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Bench
     - ngspice (s)
     - wall (s)
     - iterations
   * - supply
     - 5.0
     - 25
     - 15
   * - steps
     - 65.7
     - 87
     - 1,375

The wall time holds about 20 s that signoff spends on each run outside ngspice. Both benches miss their
budgets of 5 s, and the steps bench cannot meet it on this extraction by any change to the bench. At
ff_cold_high a steps run takes about 40 minutes, so it is not in ``signoff/dac.toml`` and B3 stands open.

At commit c83b4f4, ``.ci/run`` in a fresh clone with an empty HOME took 1,011 s (16 min 51 s) on 8 cores
and passed: pytest 866 tests in 54 s, ``signoff run signoff/dac.toml`` with drc 6 s, lvs 6 s, pex 21 s,
spec 29 s and faults 57 s, and ``signoff run signoff/primitives.toml`` with drc 12 s, lvs 9 s, pex 21 s,
spec 349 s and faults 468 s. ``taskset -c 0,1 signoff run signoff/dac.toml`` at the same commit took
108 s: drc 12 s, lvs 7 s, pex 22 s, spec 37 s and faults 69 s.

``taskset -c 0,1`` on the whole ``.ci/run`` in a fresh clone at c83b4f4 took 1,244 s (20 min 44 s) and
passed: pytest 55 s, and in ``signoff run signoff/primitives.toml`` drc 14 s, lvs 40 s, pex 49 s, spec
597 s and faults 422 s. It is under 60 minutes only because the steps bench is not in ``signoff/dac.toml``.
With it, B3's 200 runs would take about 87 s each where they converge, two at a time on 2 cores, so about
2.4 hours, and the faults' clean run of the spec repeats them. At ff_cold_high each run takes about
40 minutes. The steps bench alone would therefore put ``.ci/run`` on 2 cores several hours over 60 minutes.

The ramp and carry benches came in at commit 2e3e3d3. ``signoff run signoff/dac.toml`` in the working copy,
with the pending rows that the next commit holds, took 2,266 s (37.8 min) on 8 cores and ended SIGNOFF
OPEN: lvs 7 s, drc 9 s, pex 27 s, spec 850 s and faults 1,415 s. The per-run times below are each run's
wall time in that sign-off, from its deck's writing to its last log, with up to eight runs side by side:

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 38

   * - Bench
     - runs
     - time a run (s)
     - note
   * - ramp
     - 5
     - 530 (mean), 564 (most)
     - 6,581 to 7,478 iterations
   * - carry
     - 200
     - 19.3 (mean), 32.4 (most)
     - five codes of about 16 iterations, each after a reset of about 1.4 s; one ``ngspice -b`` of the
       deck at ff_cold_high, alone and with a reset before the first code as well, took 13.5 s
   * - supply
     - 5
     - 7.2
     -

Both miss their budgets (ramp 15 s, carry 2 s). The ramp's 64 codes of 500 ns at a step of at most 50 ns
need about 7,000 iterations, and each costs a factorization of 33 to 45 ms. The carry's resets and its
fresh starts cost about 2.7 s a code, where a ``.dc`` continuation at ff_cold_high costs about 25 s.

In the faults check two faults run at a time, each as ``signoff run --only =spec -j 2`` on its row.
cascode_bias_open_ramp ran the five ramps two at a time, and msb_unit_removed_carry the 200 carry runs two
at a time, which took most of the 1,415 s. An entry of msb_unit_removed on B3 would be 200 steps runs two
at a time; at about 87 s a run where the nested sweep converges, and about 40 minutes a run at
ff_cold_high, it would take several hours, and it is not in ``signoff/dac.toml``.

On 2 cores the dac sign-off alone would take about the sum of its runs' times halved: the spec's runs sum
to about 6,500 s under the 8-way load above, so about 55 minutes, and the faults about as much again. So
``.ci/run`` on 2 cores would pass 60 minutes by well over an hour, most of it in the carry runs (200 in the
spec and 200 in the msb_unit_removed_carry fault) and the ramps (5 and 5). This was worked out from the
8-core run and not measured under ``taskset -c 0,1``.
