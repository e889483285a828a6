dac6
====

Rules for the parts of dac6 that are not built yet. Each rule stands in ``signoff/pending`` under
``wakrim:review`` until the part and its test exist.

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
