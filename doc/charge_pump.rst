Charge pump
===========

The charge pump of the PLL: a cascoded 10 uA pfet source (UP) and a cascoded 10 uA nfet sink (DN), each
with a steering pair that sends its current either to OUT or to a replica node held at the output voltage
by a unity-gain buffer, and the loop filter (R1 in series with C1, and C2, from OUT to AVSS). The pump is
not built yet; its rows stand in ``signoff/pending``.

Pins
----

The phase detector belongs to the pump's user, so the pump defines the sense of its control inputs.
Both controls are active high and are single-ended: the pump makes the complements for its steering
pairs from its own inverters on DVDD and DVSS. No switch gate is brought out.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - UP
     - input
     - DVDD
     - active high: at DVDD the pfet source's 10 uA flows into OUT
   * - DN
     - input
     - DVDD
     - active high: at DVDD the nfet sink draws 10 uA out of OUT
   * - OUT
     - output
     - AVDD
     - control voltage, the top of the loop filter; 0.4 to 1.4 V in use
   * - IREF
     - input
     - AVDD
     - 10 uA reference current into the chip, mirrored to the source and the sink
   * - AVDD, AVSS
     - supply
     - analog
     - 1.8 V +/-10%
   * - DVDD, DVSS
     - supply
     - digital
     - 1.8 V +/-10%

Output state for each input state, with OUT held between 0.4 and 1.4 V:

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - UP
     - DN
     - OUT
   * - 0
     - 0
     - hold: both currents go to the replica node, no current into or out of OUT
   * - 1
     - 0
     - source: 10 uA into OUT
   * - 0
     - 1
     - sink: 10 uA out of OUT
   * - 1
     - 1
     - both on: the source and the sink cancel, and only their mismatch flows into OUT

The pump bench drives UP and DN through these pins at DVDD or DVSS and reads the current into OUT for
each of the four states; CP_up is read in state 10 and CP_dn in state 01. A bench that drove a switch
gate directly could pass with the sense inverted, so no bench reaches a switch gate.
