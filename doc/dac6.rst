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
