Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each entry below is a failing case that they showed, with its fix and
the run that now covers it. Entries DR-12 on came from a second reading of the plan. Where the
covering test is not built yet, its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Waking from the real power-down state at ss, -20 C, Cc starts 0.3 to 0.6 V from its
       operating point and OUT settles after READY has risen.
     - serious
     - The power-down state is fixed (out1 clamped to VSS, OUT pulled to VREF by the gain
       network) and f_u raised to about 750 kHz with Cc near 32 pF, so wake takes about 6 tau
       from that state.
     - wake bench at every corner, PD high from t = 0 (rows wake, ready, ready_after_settle);
       model bench (pending)
   * - DR-2
     - A dead circuit (bias never starts, OUT resting at VREF) passes start-up, wake, offset and
       ripple with perfect figures.
     - serious
     - Every whole-circuit figure is printed only after an aliveness check: a 1 mV check step
       that must read 100 mV within 2.3 %, a final wake step of 100 mV within 2.3 % held for the
       last 10 chopper periods, the bias current inside its design window.
     - ``tests/test_measure.py`` dead-circuit cases; startup bench window
   * - DR-3
     - A reset TM synchronizer sees TM change from 00 at release and restarts the READY count,
       so READY comes late in TM=01.
     - serious
     - The TM synchronizer is not reset, and the change detector is loaded with the synchronized
       TM at release.
     - controller logic bench (pending)
   * - DR-4
     - A 1/900 tap from single 2 kOhm units mismatches by up to 4 %, so the TM=10 gain reads up
       to 0.37 dB off.
     - serious
     - The divider is 58 kOhm units, 29 in parallel over 31 in series.
     - testmode bench at every corner; 30-sample mismatch record (pending)
   * - DR-5
     - Power-up with PD already low leaves the controller in an unknown state.
     - serious
     - The controller's reset is PD or not bias_ok, and bias_ok comes through a Schmitt buffer.
     - startup bench (AVDD ramp with PD low); controller reset test (pending)
   * - DR-6
     - A single-unit 20 kOhm leg gives a 3 sigma gain spread of 0.22 dB.
     - serious
     - The gain network is 20 equal 180 kOhm units, 11 in series over 9 in parallel.
     - gain bench at every corner; 30-sample mismatch record (pending)
   * - DR-7
     - The chopper phases cannot be held for .ac while the controller runs under d_cosim.
     - minor
     - The stability deck uses the amplifier's blocks with chop tied by a kit tie cell, one loop
       per phase.
     - stability bench
   * - DR-8
     - The noise estimate counted the resistors twice and used room-temperature resistor noise at
       85 C.
     - minor
     - The core's density at 120 kHz is taken with no resistor of the gain network or source in
       it, and the kit's resistors are simulated by .noise at the corner.
     - noise bench
   * - DR-9
     - 80 dB of loop gain is out of reach with stage 2 driving the 2 MOhm network.
     - minor
     - The budget is 60 dB of loop gain (gain error under 0.1 %).
     - gain bench
   * - DR-10
     - A standard nfet mirror at L = 2 um adds about 20 nV/rtHz at 120 kHz, which CH3 brings to
       baseband.
     - minor
     - The lower mirror uses L of at least 5 um.
     - noise bench
   * - DR-11
     - In TM=01 the charge injection flows into a 10 Ohm VREF source, so the tester reads another
       offset than in use.
     - minor
     - Series poly of 10 kOhm (VREF leg) and 8 kOhm (tap leg) in the input mux.
     - offset bench; a TM=01 offset run beside it (pending)
   * - DR-12
     - READY stays high for two to three CLK cycles (8 to 12.5 us) after a TM change, because
       the change must first pass the synchronizer, so a tester that reads 1 us after setting
       TM=01 takes the old mode's output as offset.
     - serious
     - READY is gated by the equality of the raw TM pins and the mode in use, so it falls within
       gate delays of any TM change and stays low until the new count ends.
     - tmchange bench (row ready_tm_change); controller logic bench (pending)
