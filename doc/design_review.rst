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
       model bench (row model_wake)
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
     - controller logic bench (PD falling in TM=01, 10 and 11: READY 48 CLK cycles after
       release); planted fault tm_sync_reset
   * - DR-4
     - A 1/900 tap from single 2 kOhm units mismatches by up to 4 %, so the TM=10 gain reads up
       to 0.37 dB off.
     - serious
     - The divider is 58 kOhm units, 29 in parallel over 31 in series.
     - testmode bench at every corner; ``make mismatch``, 30 samples in ``doc/mismatch.md``
       (sigma 0.008 dB)
   * - DR-5
     - Power-up with PD already low leaves the controller in an unknown state.
     - serious
     - The controller's reset is PD or not bias_ok, and bias_ok comes through a Schmitt buffer.
     - startup bench (AVDD ramp with PD low); ``make ramp``, recorded in ``doc/ramp.md`` (see
       DR-25); controller reset test (row logic_reset, with PD low and bias_ok low from time
       zero); logic bench (power-up with PD low)
   * - DR-6
     - A single-unit 20 kOhm leg gives a 3 sigma gain spread of 0.22 dB.
     - serious
     - The gain network is 20 equal 180 kOhm units, 11 in series over 9 in parallel.
     - gain bench at every corner; ``make mismatch``, 30 samples in ``doc/mismatch.md``
       (sigma 0.004 dB)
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
     - offset bench; ``make mismatch``, the TM=01 offset beside the offset over the same 30
       samples in ``doc/mismatch.md`` (0.13 uV apart on average, 0.22 uV worst)
   * - DR-12
     - READY stays high for two to three CLK cycles (8 to 12.5 us) after a TM change, because
       the change must first pass the synchronizer, so a tester that reads 1 us after setting
       TM=01 takes the old mode's output as offset.
     - serious
     - READY is gated by the equality of the raw TM pins and the mode in use, so it falls within
       gate delays of any TM change and stays low until the new count ends.
     - tmchange bench (row ready_tm_change); controller logic bench (READY falls within
       100 ns of every TM change and rises 52 CLK edges after it)

Whole-circuit design
--------------------

These cases were read from the waveforms of a sign-off run of the whole macro on the schematic
(``signoff run signoff/groca.toml`` on a clean clone), each with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - OUT leaves its range at every wake. Within 0.2 us of PD falling OUT jumps to 1.64 V (tt),
       1.58 V (ss_cold) and 1.68 V (ff_hot) and stays above 1.4 V for 3.2, 7.2 and 1.5 us,
       because Cc holds the 0.9 V between OUT at VREF and out1 clamped to VSS, and out1 then
       climbs to about 0.6 V. The same kick set most of the wake time. The wake deck run here at
       tt before the fix gave 1.640 V, above 1.4 V for 3.17 us.
     - serious
     - Stage 2 now starts from its operating point. Until the controller releases (amp_hold), OUT
       is held at VREF by a transmission gate and out1 at a replica of the common-source device,
       so Cc already holds its running voltage. See DR-18 to DR-22 for the review of this change.
     - wake bench at every corner, rows wake_out_high and wake_out_low (own rows)
   * - DR-14
     - The start-up bench loaded groca_bias with replica devices and an ideal source (EMID) in
       place of the core and stage 2, and ramped the supply over 10 us only.
     - minor
     - The start-up bench loads the bias with the macro's own core, stage 2 and gain network.
       The 1 ms ramp of AVDD and DVDD together with PD low, whole macro with the controller, is a
       recorded make target.
     - startup bench at every corner (row startup); ``make ramp``, recorded in ``doc/ramp.md``
   * - DR-15
     - Every deck called the kit by an absolute path in its ``.lib`` line, so ``make sim-BENCH``
       failed on a machine whose kit is elsewhere.
     - minor
     - The decks name the kit through ``$PDK_ROOT``, which ngspice expands and signoff replaces.
     - ``PDK_ROOT=`` another path ``make sim-startup``
   * - DR-16
     - The power-down current at ff_hot was 0.20 uA, twice the plan's 0.1 uA, with no breakdown.
       Nearly all of it (0.20 uA) was three driver inverters of the core whose off
       pfet_01v8 at L = 0.15 um leaks 57 nA/um at ff, 85 C, 1.98 V.
     - minor
     - The driver pfets are drawn at L = 0.25 um (2 pA/um there). The power-down current at
       ff_hot is now 0.5 nA.
     - powerdown bench at every corner (row powerdown_current)
   * - DR-17
     - The noise stretch goal was missed at ss_cold (0.604 uVrms against 0.6), and the ripple
       stretch goal was met at tt by 0.1 mVpp. The breakdown at 120 kHz showed the bias block's
       noise reaching OUT through stage 2's load, whose gate takes vbp directly, at about
       16 nV/rtHz referred to the input.
     - minor
     - Stage 2's load gates see vbp through 4 MOhm (about 30 kHz with their own 1.3 pF),
       bypassed while holding so that the load starts with the bias.
     - noise bench at every corner (rows noise and noise_stretch); offset bench (row
       ripple_stretch)

Changed power-down state
------------------------

The hold state of DR-13 changes the architecture, so before it was built the changed plan was
given, with the specification only, to one reviewer who had no part in it. Its findings are
hand calculations, each checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - PD rising while running at -4 mV (OUT at 0.5 V): a hard out1 clamp gated by PD pulls out1
       to VSS in nanoseconds, and through Cc it drags OUT below 0.4 V before amp_hold, which
       comes through the controller, closes the OUT gate.
     - serious
     - The hold is decoded in stage 2 from PD or amp_hold, so PD closes the OUT gate at once,
       and the out1 clamp is weak (W = 0.42 um, L = 8 um), so out1 takes microseconds to fall.
     - function bench, which ends with PD rising at -4 mV: rows entry_out_low and entry_out_high
       (own rows)
   * - DR-19
     - The plan gave Cc as 22 pF in one place and 32 pF in another. With 22 pF and a 3 sigma
       offset before chopping of 2.4 mV at ff_hot, the hand estimate of the ripple is 85 mVpp.
     - serious
     - Cc is 22 pF, which keeps the wake at ss_cold well inside READY. The ripple is judged on the
       mismatch runs: the ripple_mismatch row at tt and the 30-sample records at all three
       corners.
     - offset bench (rows ripple, ripple_mismatch); ``make mismatch``, recorded in
       ``doc/mismatch.md`` (worst of 30 samples 42.0, 34.6 and 53.5 mVpp at tt, ss_cold and
       ff_hot, core extracted)
   * - DR-20
     - At the start of the hold the OUT gate carries the load's 10 uA and Cc's charging current,
       about 14 uA, and neither switch had an on-resistance target.
     - minor
     - The OUT gate is the input mux's lvt transmission gate (under 2 kOhm at ss, -20 C, 1.62 V)
       and the join switch is an nfet with about 1 V of gate drive.
     - wake bench, rows wake_out_high and wake_out_low
   * - DR-21
     - The wake budget counted 10 us for the bias and the release, but the release comes two CLK
       edges after bias_ok, 11 to 18 us after PD falls.
     - minor
     - The wake budget counts the release as measured (about 10 us after PD at tt). The model of
       the wake-up must start its settling at the release too.
     - wake bench (row wake); model bench (row model_wake)
   * - DR-22
     - Taking the replica's 4 uA from the load's 10 units would leave the load 4 uA short while
       holding and step OUT at release.
     - minor
     - The replica has 4 vbp units of its own. It stays on while running (see DR-24).
     - wake bench; offset bench (row supply_current)

Found by the records
--------------------

These cases came up in the start-up bench with its real loads, the ramp record and the crossings,
each run on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - With a 5 pF filter capacitor on vbp while holding, the bias overshot to five to nine times
       its final current at PD falling, and the bias_ok timer, which integrates that current,
       rose 2.9 us (tt) and 1.4 us (ff_hot) after PD, before the currents had settled.
     - serious
     - The load filter has no capacitor of its own (4 MOhm onto the load's gates), and the timer
       capacitor is 22 x 22 um in place of 18 x 18 um.
     - startup bench at every corner (row startup, with its bias_ok ordering check)
   * - DR-24
     - Cutting the replica at release took its feed out of saturation and kicked vbp, so the
       core's currents dipped 9 to 10 % just after release at tt and ff_hot.
     - minor
     - The replica stays on while running (4 uA).
     - startup bench (release inside the judged window)
   * - DR-25
     - On a 1 ms ramp of AVDD and DVDD with PD low, bias_ok fires while AVDD is at 1.0 to 1.2 V
       and the bias is starved, so READY rises before OUT has settled: 30.0 us early at ss_cold
       and 116.3 us early at ff_hot (13.2 us late at tt).
     - serious
     - bias_ok knows the supply: the timer runs only while a replica headroom sensor shows the
       bias branches in their operating region, and is cleared as soon as they leave it (DR-35
       to DR-37). On the first attempt the 10 ms ramp at ff_hot still showed READY 503 us
       before OUT had settled, because OUT follows AVDD below its level through the lower
       mirror's I R level shift (note on the 10 ms ramp). With the sensor resized for its
       mismatch (DR-41), which releases at 1.55 V at ff_hot, READY comes after OUT has settled
       on both ramps at every corner: 117, 91 and 127 us after it on the 1 ms ramp and 122, 98
       and 108 us on the 10 ms ramp at tt, ss_cold and ff_hot. In the AVDD dip READY falls
       1.3, 1.5 and 1.1 us after AVDD starts to fall and rises again 116, 91 and 136 us after
       OUT has settled. The margin at ff_hot on the 10 ms ramp rests on the release: a part
       releasing under about 1.527 V, 1.7 sigma low, would show READY first. That stands in
       ``signoff/pending`` (ramp_ready_mismatch) until the drift itself is cut.
     - ``make ramp`` on the circuit of 8a7f824, recorded in ``doc/ramp.md`` (1 ms and 10 ms
       ramps, AVDD dip, schematic with the core extracted); startup bench
   * - DR-26
     - With AVDD at 0 V and VREF at 0.9 V, the macro takes 92 to 633 uA from VREF into AVDD
       through forward-biased junctions.
     - minor
     - No circuit change. The datasheet must require VREF to be applied only once AVDD is up.
     - ``make ramp`` (start of the ramp); the datasheet's power-up sequence
   * - DR-27
     - At ff, 1.62 V, 85 C with resistors and MIM low, the wake bench took a live circuit for a
       dead one: its aliveness check compared the wake's final step with 100 mV within 2.3 %,
       and the step also carries the residual offset (-30 uV there, 3 mV at OUT).
     - minor
     - The wake bench ends with a check step of the input back to zero, and the gain read from
       it is held to 100 within 2.3 %, free of the offset.
     - wake bench; ``tests/test_measure.py`` wake cases; ``make crossings``
   * - DR-28
     - At release the controller handed the input mux from the raw TM decode to its registered
       selects on the same edge on which those were still reset, so amp_in floated for one CLK
       period. At ff_hot the charge and leakage moved it far enough to kick OUT a good part of
       the way, and the wake bench read 51.8 us where the loop alone settles in about 74 us.
       The model's release block, which keeps its mux closed, did not show the kick.
     - serious
     - A two-flop chain (``handover``) hands the mux to the registered selects two edges after
       release, once they are stable, and the reset request picks the raw pins at once. The logic
       bench found the hazard of a single flop on the selects' own edge.
     - controller logic bench (mux never open from PD falling to READY, no pulse shorter than a
       CLK period); reset test (selects known from time zero); wake bench; model bench
   * - DR-29
     - The mode register's reset is released by PD and bias_ok directly, not through the release
       synchronizer, so a release near a CLK edge can leave it metastable.
     - minor
     - None needed: mode reloads from the synchronized TM on every edge until run rises two edges
       later, and ready_q and the count are held by run meanwhile. The flow's SDC drops only the
       removal check into the two reset pins (release_sync and mode) and keeps recovery timed.
     - flow (rows flow_setup, flow_hold); logic bench (PD 1 ns before and after a CLK edge)

The whole macro drawn
---------------------

The plan for drawing every block and the macro was reviewed in the same way before any of it was
built. DR-33 is mended by the hold change below, and DR-30 and DR-31 by drawing the five blocks
(commits e8ba968 to 44a2164 and their CI runs), and DR-34 and DR-43 by the macro (commits
04ddb1b to 50580ec and the CI run of 50580ec). DR-32 stays open against the ripple-reduction loop
and DR-44 against the clock-loss detector.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - Each block's configuration holding its row with a whole-circuit bench at three corners
       (gain 4, testmode 9, offset 5 CPU-minutes a corner), and a flat macro of about 1 300
       MOSFETs with the controller in transistors taking 25 to 30 minutes for one function run,
       would grow CI from 19 to about 65 minutes against 30.
     - serious
     - Every row of groca.toml is held with every drawn block extracted, and a block's own
       configuration shows its row on a short deck of its own (settled operating points with
       static choppers for the arrays, the start-up and loop-gain decks, a short chopped run
       for the mux). The macro's run is timed first and gets its own short deck.
     - ``.ci/run`` on a clean clone of 44a2164, 26 min 15 s on 8 cores: every row of groca.toml
       met at the three corners with all six blocks extracted, and each block's configuration
       holding its row on its own deck in 16 to 151 s at the three corners. The first run, of
       e8ba968, took 42 min 38 s (see DR-47). The macro's function run on its own short deck
       (DR-49) took 1 330 s beside groca.toml's runs, in the CI run of 50580ec of 25 min 14 s
       on a clean clone, and 1 535 s in that of 2493f14 (27 min 24 s); its row is open (DR-50)
   * - DR-31
     - The planted faults miller_plate_on_out and feedback_parallel_units patch the schematics
       only. Once stage 2 and the gain network are drawn, every bench simulates their extracted
       layout, so the faults check fails and no circuit fault moves a model figure.
     - serious
     - A drawn block's fault goes into its layout script and its schematic alike, so LVS still
       matches and the extracted row moves.
     - signoff's faults check in CI: the patches change ``layout/groca_stage2.tcl`` and
       ``layout/groca_feedback.tcl`` with the schematics, LVS still matches, and on the
       extracted blocks the phase margin falls to -112 to -101 degrees and the gain to 38.98 dB
       at the three corners (groca_stage2 and groca_feedback configurations; in the run of
       e8ba968 the same faults in groca.toml failed the whole-circuit rows alike)
   * - DR-32
     - The ripple-reduction loop as planned demodulates the triangle at OUT with a chopper on
       CH2's edges. Each half period is a straight ramp between its peaks, so the demodulated
       average is zero and the loop sees no error.
     - serious
     - Sense the ripple as a current through a capacitor into a virtual ground, which gives a
       square wave in phase with CH2, or demodulate a quarter chopper period late.
     - open: the loop's own design review when it is built
   * - DR-33
     - Keeping only stage 2's load off during the start-up kick leaves the replica units kicked
       (20 to 45 mV at OUT). The hold's 14 uA through a gate of up to 2 kOhm at ss_cold alone
       gives 28 mV. A gate stiff enough for the whole kick is 16 times today's.
     - minor
     - The kick is limited at its source and the OUT gate widened (see DR-36).
     - wake bench at every corner, row hold_deviation
   * - DR-34
     - Stage 2's area budget of 9 000 um2 leaves out its 4 MOhm vbp filter (about 5 000 um2),
       the input mux was missing from the list, and one 537 um filter unit is longer than a side
       of a 75 000 um2 macro.
     - minor
     - Stage 2 about 13 000 um2, the macro about 80 000 um2, long units drawn as equal series
       segments.
     - groca_macro's area figure, groca.area_um2 = 113 960 um2 (440.0 x 259.0 um), with no unit
       longer than a side. The plan's estimate is missed: the blocks as drawn take 69 077 um2
       with the controller (61 %), and the rings, channels and unequal columns the rest, since the
       gain network (202 um) and the core over the controller (about 230 um) set the height of
       every column (README, layout section)

Three changes before drawing
----------------------------

Three changes come before the blocks are drawn, so that none is drawn twice: bias_ok knows the
supply (DR-25), the hold holds at PD falling (DR-33), and the residual offset gets margin
(DR-40). The changed plan, with the circuit as built and the breakdown of the offset by device
group (``doc/offset_breakdown.md``), was given with the specification only to one reviewer who
had no part in it. DR-35 to DR-39 are its findings, hand calculations that the designs then
answered. It checked and found sound that the sensor cannot stop the start-up (it only clears
and blocks the timer), that READY can fall within 2 us of an AVDD dip because the controller's
reset gates READY at once (the drawn bias is slower, DR-51), that chatter on a slow ramp can
only restart the timer, that a current-limited start-up still leaves the zero-current state, and
that the larger cascodes cost under a degree of phase margin, since the loop crosses over near
7.5 kHz.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-35
     - A sensor node between the replica stack and a 0.7x sink is not a logic level: while the
       replica is in its region the node only rises until the replica is squeezed to 0.7x, so
       at ss_cold and 1.62 V it sits 0.15 to 0.20 V above VSS, below any gate threshold, and
       bias_ok never rises. Under a vcasp-biased cascode the replica's headroom is pinned and
       tracks no branch.
     - serious
     - The replica is closed to VSS through its own diode and compared at 0.93 of an unstarved
       unit: a vbp unit through a narrow cascode on vcasp (W3.5 L6, so its top source has about
       60 mV less Vsd than the core's) into an nfet diode, whose 1:1 mirror pulls the sensor node
       down against a W3.6 L4 vbp unit, so the node swings rail to rail. A Schmitt trigger reads
       it (24 to 48 mV of hysteresis in AVDD), clears tc in nanoseconds and stops the timer's
       feed. In PD the node is held at its not-ok level. In slow sweeps of AVDD it trips at
       1.478 to 1.555 V and releases at 1.502 to 1.583 V over tt, ss_cold, ff_hot and the
       crossings, 28 to 86 mV above the core branch's knee.
     - startup, wake and powerdown benches at every corner; ``make ramp`` (1 ms and 10 ms ramps
       and the dip) in ``doc/ramp.md``
   * - DR-36
     - The OUT gate sized for 0.7 kOhm at ss_cold has no margin: with out1 starting at VSS, M1
       is off for about 4 us and the load's 10 units and Cc's current, about 14 uA, pass the
       gate, 9.8 mV at 1.0x current and 14.7 mV at the 1.5x that the kick limit allows.
     - serious
     - The kick is limited at its source: the start-up device on vbp (MS1, W1.5 L4) mirrors
       the st pull-up current from a W0.42 L4 diode in place of switching vbp to VSS, so no vbp
       unit peaks above 1.08 times its final current at any corner. The hold gate was then sized
       from the current measured through it, about 11 uA at ss_cold: four times wider (W20 and
       W40, four fingers), 0.49 kOhm at ss_cold.
     - wake bench at every corner, row hold_deviation
   * - DR-37
     - READY's budget does not follow: a current-limited start-up slews vbp (3 to 4.5 pF) more
       slowly, the timer loses the kick's early charge, and with the start-up row's 25 us, the
       timer's 15.9 us and 2 + 48 CLK cycles READY could reach 249 us at ss_cold.
     - minor
     - With the kick limited the currents settle 3 to 7 us after PD falls and READY stays under
       the design target of 235 us at ss_cold (225.8 us in the wake bench during design).
     - startup and wake benches at every corner (rows startup, ready)
   * - DR-38
     - The breakdown was made on 8 schematic samples, while the wider draw (sigma 39 uV) was
       extracted. If the cascodes' 75 % share holds there, cutting their Vt spread by three still
       leaves \|mean\| + 3 sigma at 71.7 uV, and if the extracted excess came from elsewhere the
       specification's 100 uV would be missed.
     - serious
     - The cascodes grow from W16 L4 to W96 L6 (nine times the area, about a third of the Vt
       spread) at W/L = 16, which gives the top sources 59 to 89 mV more Vsd and cuts their gds
       3.5 times at ss_cold. On eight samples at ss_cold (schematic) the sigma fell from 30.3 to
       7.9 uV, and on eight samples of the second draw with the core extracted \|mean\| + 3 sigma
       is 40.7 uV against the 55 uV that the review asked for. The record over both draws of 30
       at every corner is the check.
     - ``make mismatch`` and ``make mismatch SEED=2`` in ``doc/mismatch.md``, core extracted
   * - DR-39
     - Lowering the cascodes' Vsg takes the same voltage from their own Vsd, so the core's
       branch leaves its region 40 to 50 mV higher in AVDD, inside the sensor's window.
     - minor
     - The sensor's threshold was set from DC sweeps of AVDD with the new cascodes.
     - startup bench; ``make ramp``
   * - DR-40
     - The residual offset row held only by the draw: the 30-sample record gave a sigma of
       22.8 uV at ss_cold, and another draw of 30 on the extracted core spanned -99.9 to
       +95.5 uV (sigma 39 uV), so 3 sigma was over the specification's 100 uV. The breakdown
       puts three quarters of the variance at ss_cold on the unchopped cascodes, whose Vt
       difference holds the folding nodes apart and reaches the input as that difference times
       (gds of the top sources and the pair) over gm1.
     - serious
     - The cascodes' Vt difference is cut by growing them (DR-38). Their lower gm/gds at L = 6
       adds a systematic part: the two drains sit 0.23 V apart (ng and out1), which holds the
       folding nodes 0.48 mV apart and moves the offset without mismatch from -7.8 to -16.8 uV
       at ss_cold, core extracted. It is left, since it stays inside the budget.
     - ``make mismatch`` and ``make mismatch SEED=2`` in ``doc/mismatch.md``, core extracted:
       \|mean\| + 3 sigma over both draws of 30 is 36.6, 43.2 and 51.7 uV at tt, ss_cold and
       ff_hot, against a budget of 70 uV

The sensor over mismatch
------------------------

The landing of the three changes was then tried as a review would: its CI run, the netlists, the
waveforms of the sign-off benches, and runs that the project had not made (shallow AVDD dips to
1.50 and 1.40 V, PD pulses, overload, an ECG slice against the model, the offset bench over 30
samples of another draw at each corner). The hold, the dips, the PD pulses, the overload, the ECG
slice and the offset's margin held. Four cases did not.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-41
     - Over 30 samples of a draw never run before, at ss_cold, 4 parts never wake: the sensor
       node sn stays near 1.09 V (not ok) at 1.62 V, the timer is held cleared, bias_ok and
       READY never rise. The comparison of the replica with 0.93 of a unit, through small
       devices, leaves about 1.5 sigma of its own mismatch. The start-up bench over its own 30
       samples finds bias_ok never rising in 7 parts at ss_cold, 2 at tt and 1 at ff_hot.
     - serious
     - The comparison moved to where the replica has lost a third of its current (MR3, two
       W1.5 L15 units, mirrored onto three against one unit), where its current falls a percent
       every 6 mV of AVDD instead of 17. MR1 and MR5 are one geometry, W8 L8, and the replica
       cascode is W1.2 L12. The beta multiplier went from K = 4 to K = 16, which halves the unit
       current's spread, since that spread moved the sensor about 3 mV per percent. Over 30
       samples (slow sweeps, core extracted) the mean release plus 4 sigma is 1.567, 1.556 and
       1.605 V at tt, ss_cold and ff_hot, and the least trip lies 50, 32 and 96 mV above the
       greatest knee of the core's cascode branch (note on the sensor's mismatch). Mirror units
       of W2 L20 slowed READY's fall in the AVDD dip to 2.1 us at ss_cold (note on the sensor
       after a dip); at W1.5 L15 the dip record of 8a7f824 gave 1.3, 1.5 and 1.1 us at tt,
       ss_cold and ff_hot.
     - ``make sensor`` in ``doc/sensor.md``; own row startup_mismatch (start-up bench over 30
       samples at ss_cold) in CI; the start-up bench over both draws of 30 at every corner in
       ``doc/mismatch.md``; ``make ramp`` (the dip) in ``doc/ramp.md``
   * - DR-42
     - vcasp sits at 0.060 V at ss_cold (0.139 V at tt, 0.241 V at ff_hot): its generator's
       sink is in triode, so the cascodes' gates, the replica's among them, are set by VSS.
     - minor
     - Kept, with the reason in the note on vcasp on the rail: at 1.62 V and ss_cold the
       core's top sources keep 0.32 V of Vsd against a Vdsat of 0.13 V and its tighter cascode
       0.42 V against 0.07 V. A generator that sets vcasp at every corner took Vsd from the top
       sources at every corner, moved the offset's DC residue at ff_hot by 7 uV and its spread
       by about 15 %, and cut the offset's supply dependence there by only a fifth.
     - ``make headroom`` in ``doc/bias_headroom.md``; ``make ramp``; ``make mismatch``
   * - DR-43
     - groca_core's 108.6 x 162.9 um outline holds about 4 000 um2 of device cells, and about a
       third of its 5 um tiles are empty, so in a hard macro the outline wastes area.
     - minor
     - Compact the core's outline when the macro is floorplanned, or give the floorplan a
       reason for it, and give each block's utilisation beside its area.
     - Kept, with the reason in the README's layout section: the three bias lines reach the
       core's inner ports through its empty upper left from the channel above, and a narrower
       core could take up to about 45 um off the macro's width only by redrawing a block whose
       rows and matching hold. The utilisation of every block is in the README's area table
       (``layout/floorplan.py``): the core 23 %, the bias 27 %, the input mux 10 %, the arrays
       and stage 2 83 to 95 %
   * - DR-44
     - CLK stops while PD is low (gated by the SoC, or lost): with CLK stopped at 352 us in four
       mismatch samples at tt, the choppers freeze in one phase, OUT moves 51 to 198 mV from
       VREF (the unchopped offset, 0.5 to 2 mV at the input) and READY stays high, since the
       controller cannot count without its clock.
     - minor
     - The datasheet requires CLK to run whenever PD is low, and says what OUT and READY do if
       it stops. A clock-loss detector (a capacitor that each CLK edge resets, read by a
       Schmitt, which drops READY and holds stage 2 within about 20 us of the last edge) is
       planned as a mode beyond the specification.
     - the datasheet; open: the clock-loss detector, in ``signoff/pending``

Drawing the blocks
------------------

Drawing the five blocks brought up three cases that no review had named. Each was found on the
drawn blocks and is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-45
     - Magic extracts the metal-3 to metal-4 and metal-4 to metal-5 overlap under the stacked
       MIM of Cc as 928 fF of wiring between OUT and the zero plate, although the capacitor's
       own plates shield that area, so the benches see Cc about 4 % above its drawn value and
       a loop slower than the silicon's.
     - minor
     - Kept: the error makes the benches pessimistic for the wake-up and READY's margin and
       optimistic for the ripple by the same 4 %, inside every row's margin. The extraction
       rules are the kit's, and no layout change removes the overlap.
     - every whole-circuit row with stage 2 extracted; the README's layout section
   * - DR-46
     - The bias's two 125 um resistors drawn as eight interleaved segments carry six contact
       heads more than the schematic's two, about 2.7 % more resistance in the kit's model, so
       the drawn bias runs 3.3 % lower in current than its schematic (0.957 against 0.989 uA at
       tt) and the start-up and wake-up take a few percent longer.
     - minor
     - Kept, since every row holds on the drawn bias; the design note on the bias resistor's
       heads gives the segment length that would restore 1 uA.
     - startup and startup_mismatch rows, and every whole-circuit row, with the bias extracted
   * - DR-47
     - With every block drawn, the first CI run took 42 min 38 s against 30: the configurations
       ran side by side with six of the eight cores for the whole circuit, whose rows took
       34 min 52 s, and its faults check then took 7 min 19 s more, most of it the gain fault
       rerunning the whole-circuit gain bench (about 5 CPU-minutes a corner).
     - minor
     - The whole-circuit configuration takes every core, each drawn block's fault sits in that
       block's configuration, where its row runs on the short deck in seconds, and the gain
       network is drawn as two strips a unit in place of four (design note on CI time). The
       second run, of 6a03c8f, took 30 min 40 s, the third, of 44a2164, 26 min 15 s, and the
       fourth, of 1e32b6c, 22 min 45 s with the same figures.
     - ``.ci/run`` on a clean clone of 44a2164

The macro
---------

Assembling the macro brought up three more cases, found on the macro as drawn, and a review run
on the drawn blocks a fourth (DR-51). Each is covered as below, or stays open where it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-48
     - The controller as routed passes the flow's own checks, but in the macro Magic's full rules
       find 22 licon.8a errors in it, all in the kit's clkdlybuf4s15_1 cells that the flow had
       chosen as port buffers and for hold repair. The flow never runs Magic, so nothing showed
       the case until the controller was placed in a layout that signoff checks in both decks.
     - minor
     - The flow may not use the clkdlybuf4s cells (design note on the controller's delay cells),
       and its own rows still hold (no violation, hold slack 0.139 ns in the flow run of the
       final floorplan).
     - groca_macro's DRC in both decks; the flow rows of groca.toml
   * - DR-49
     - With the controller as about 1 450 transistors, one function run on the macro costs about
       40 ms a time point against 4 ms with the controller under d_cosim. A run of 475 us took
       25 minutes on the flat macro at ngspice's default reltol, and on the schematic groca.toml's
       reltol of 1e-4 made the same run 2.2 times as long, against CI's 30 minutes.
     - minor
     - The macro's own deck (``benches/function_short.sp``) keeps the release and the two 4 mV
       levels, steps at 230 us, ends at 420 us and reads each level over four chopper periods,
       with a maximum step of 100 ns and the default reltol, where the gain moves by about
       0.015 dB against 1e-4, and Gear integration, since the trapezoidal rule at that reltol
       flipped the controller's READY logic in mismatch samples (design notes on the macro's
       function run and on READY flipped by the integration).
     - ``.ci/run`` on a clean clone of 50580ec, with groca_macro's function run beside
       groca.toml's: 1 330 s, and the whole run 25 min 14 s on 8 cores; its gain of
       39.988 dB is not trusted (DR-50)
   * - DR-50
     - At a 100 ns maximum step ngspice takes a first step of 0.8 ns instead of 0.2 ns at some
       CLK edges (18 of 192 in a run), and within that step the flat controller's flops can
       flip. Over 30 samples at ss_cold (``make macro-mismatch`` on 50580ec) 3 samples lost
       READY and 11 read gains 0.025 to 0.11 dB off, still inside the limit, with Gear
       integration. In the CI run at tt the chopper phase left its CLK period at four edges,
       and the gain still read 39.988 dB.
     - serious
     - The short deck writes the chopper phase, and its measurement fails a run whose phase
       leaves its CLK period (2493f14). A 20 ns maximum step, reltol 1e-4 or trtol 1 kept every
       first step at 0.2 ns and the same samples clean, at twice the time points (design note
       on the controller's flops flipped by a long first step). Open: a deck that keeps those
       steps short within CI's 30 minutes, and the record over 30 samples, both in
       ``signoff/pending``.
     - open: groca_macro's function run in CI fails on the phase's check, and its row stands
       in ``signoff/pending``
   * - DR-51
     - On the drawn bias READY falls over 2 us after AVDD starts falling at ss_cold; OUT moves
       first.
     - minor
     - Documents only: the dip's times name 8a7f824's schematic bias.
     - the dip in ``make ramp``, not yet made on the drawn design

