Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked
concrete cases through it by hand. A second reading of the plan and the specification
added cases S1 to S3, and a reading of the plan for closing the corners and drawing the
core, against the first cut as built, added D1 to D6, and a reading of the plans for the
real-number model and the controller's flow added M1 to M4. Each case below held for the plan, and the table gives the fix
and the test or run that now covers it. Runs are named by configuration and bench, so
``rf`` is the bench of that name in ``signoff/bedside_balun.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On a 100 us supply ramp the stage conducts only after 70 to 80 us, so a start-up
       time counted from the ramp's start can never meet 5 us.
     - serious
     - The specification's start-up row is measured on a 1 us ramp. The 100 us ramp is
       timed from the end of the ramp and held to 5 us by a row of the project's own.
     - ``startup`` and ``startup_slow`` at every corner
   * - R2
     - A balun gain of gm R = 1.8 with about 210 fF per output puts the output pole near
       12.5 GHz, and the flatness reaches 4.1 to 4.6 dB.
     - serious
     - The balun and the stage are tuned together as one path. The balun has 48 ohm loads
       on a pair of seven units, and the stage's load tilts up to absorb the balun's droop.
     - ``rf`` flatness at every corner, ``balun_alone`` gain at 3.1 and 10.6 GHz
   * - R3
     - A small replica, its drain at the comparison node and the source coil's DC drop
       give 4 to 10% of error each, so 19 of 20 trimmed samples pass only 23 to 70% of
       the time.
     - serious
     - Replica of 5.72 um2 in four units beside M1's units, cascoded like M1, with an
       rsil copy of the source drop and its gate on the bias device's node.
     - ``rf`` mismatch row, which prints M1's and the replica's current at the trim point
   * - R4
     - A chip bench that trims inside the corner's own transient trims at -20 C and 1.08 V,
       7 to 12 steps away from the code that a fused part has.
     - serious
     - The chip bench trims with the controller at 1.2 V and 27 C, then runs the corner
       with FUSE set to that code and TEST_MODE low.
     - ``chip`` at every corner, printing the trim code and the code that the DAC took
   * - R5
     - The only configuration is of kind models, which runs no DRC or LVS, so a layout
       fault could not fail anything.
     - serious
     - A configuration of kind analog for the drawn core, with its own locked limits.
     - not built yet (listed in ``signoff/pending``)
   * - R6
     - An MSB-first search returns the last code below the reference and a sweep the
       first code above it, so the trim row would always read one step.
     - serious
     - One definition everywhere: the trim code is the largest code at which the
       comparator reads the replica below the reference. TRIM_ERR flags either end.
     - ``trim`` at every corner, ``logic`` with the flip at every code and beyond the range
   * - R7
     - The balun's input noise resistance and the load's resistors were left out of the
       noise budget, which then reached 6.1 to 7.2 dB at the worst corner.
     - serious
     - The budget is kept in noise factor with every term, and the balun's current
       rises to 8.7 mA.
     - ``rf`` noise figure at every corner, with each block's share printed at 3.1, 6.85
       and 10.6 GHz
   * - R8
     - A DAC range of 0.65 to 1.35 corrects -26% to +54%.
     - minor
     - 0.62 to 1.58 of nominal in 31 steps of 3.1%, wider than planned because the bias
       device's mismatch uses DAC range too.
     - ``trim`` at the slow and fast corners, which prints the code, and the ``rf``
       mismatch row, which prints each sample's code
   * - R9
     - The phase bound left out M4's gate-drain capacitance, which feeds the input
       forward.
     - minor
     - The balun's gates sit at VDD, and a small capacitor at the common source sets the
       balance.
     - ``rf`` phase error at every corner
   * - R10
     - The trim window was stated in current, which the constant-gm bias moves by design
       over temperature.
     - minor
     - The window is stated in gm at the trim point.
     - ``rf`` at the hot and cold corners
   * - R11
     - M1's Miller capacitance and the pad were left out of the match.
     - minor
     - Ls is sized with both in place.
     - ``rf`` S11 with the 50 fF pad
   * - R12
     - Three tones in sequence would take three windows of CPU time.
     - minor
     - The three tones run together in one 20 ns window, with no global step limit.
     - ``chip``, with its CPU time in the design notes
   * - R13
     - A fault planted in a block moves the model and the transistors alike, so the model
       row stays met.
     - minor
     - The model's fault is a slip in the RF path's assembly, which no block's own
       simulation sees, so the model keeps the designed circuit while the transistors
       change.
     - planted fault ``series_coil_to_supply``, caught by ``model`` (gain error 2.01 dB
       at typical against 1 dB, ``signoff sim`` on a patched copy)
   * - R14
     - A part that never sees RST_N could run on an unknown code.
     - minor
     - The DAC takes FUSE combinationally whenever TEST_MODE is low, and the strobe is
       gated by TEST_MODE.
     - ``logic`` (RST_N high from time zero), ``chip`` (reset never asserted)
   * - R15
     - An operating point can land on the zero-current state, and a failed measure keeps
       its old value.
     - minor
     - Every operating point prints the stage's and the balun's currents and fails
       outside half to twice nominal. Every decision is cleared before it is read.
     - ``rf``, ``chip``, ``trim``
   * - R16
     - Behind the 5 kohm gate resistor the replica's gate would lag a 100 ns settling
       cycle.
     - minor
     - The replica's gate is taken from the bias device's node.
     - ``chip`` and ``trim`` at every corner
   * - S1
     - When every bit is cleared the controller strobes code 1, never code 0, so a part
       below the DAC's range is fused without TRIM_ERR. At result 31, plus one wraps to 0.
     - serious
     - The check strobe is at code 0 when the result is 0, and code 31 raises TRIM_ERR
       without a check strobe.
     - ``logic`` with the flip at codes -1, 0, 1, 30, 31 and beyond, and the planted fault
       ``zero_code_unchecked``
   * - S2
     - A bias core that never starts leaves a steady leakage current, which is within 2%
       of its own final value and passes both start-up rows.
     - serious
     - Both start-up decks print a settling time only when the final stage current lies
       within half and twice nominal and agrees with the operating point.
     - ``startup`` and ``startup_slow`` at every corner
   * - S3
     - A comparison threshold of 0.4 to 0.8 V leaves the replica's cascode in triode, so
       the replica's current density differs from M1's by 2 to 5%.
     - serious
     - The threshold sits near 0.85 V, above M1's drain plus the cascode's saturation
       voltage, and the comparator is designed for that level.
     - ``rf`` row ``replica_density`` (replica against M1 current density at the trim point,
       within 1%), ``trim``
   * - D1
     - VB also charges M1's gate line through the 10 kohm gate resistor, so after a code
       step the replica is still about 2% of a step from its settled current at a strobe
       100 ns later. At fast transistors with high-resistance passives, 1.08 V and 85 C,
       a part whose flip lies a few mV from the threshold read above at code 20 and was
       trimmed to 19 with TRIM_ERR.
     - serious
     - Measured first at that corner, by the ``trim`` bench on the schematic: one cycle
       after the step from 24 to 20 the replica
       was 0.17 of a step high and the node 5.5 mV below the threshold, and the node
       followed the replica with the same time constant, so it holds no memory of its
       own. The controller now holds each trial three whole cycles before its strobe
       (four a trial), which leaves 0.02 of a step. No node reset was added.
     - ``trim`` row at the fifth corner ``ff_wcs_1p08V_85C``, and the ``trim`` bench's
       printout of the replica's current at each possible strobe against its settled
       value for the steps 0 to 16 and 24 to 20
   * - D2
     - The benches found M1's, the replica's and the tail's units by schematic name,
       which the flat, renumbered extraction does not keep.
     - serious
     - Currents are read through the coils in the hand-written RF path, the bench's
       supply, and an ammeter between the replica and the comparator in a copy of the
       core made by the bench. The search and the measurement show the same mismatch
       draw by the replica's current at the trim point, measured twice in one run.
     - ``rf``, ``trim`` and ``chip`` on the extraction at every corner
   * - D3
     - The tail-capacitor fault patched the balun's schematic only, so once the balun
       is simulated from its extraction the fault no longer changes any figure.
     - serious
     - The fault changes the balun's layout script and its schematic together.
     - planted fault ``balun_tail_capacitor``, caught by ``phase_error`` on the extraction
   * - D4
     - The trim budget used a quantisation of 0.7%, but a 3.1% step gives 0.9% one sigma.
     - minor
     - The budget is 2.2% in total.
     - ``rf`` mismatch row
   * - D5
     - The benches stopped the controller at a fixed 3.2 us, so a longer conversion
       would never raise TRIM_DONE.
     - minor
     - The benches take the controller's hold from the RTL and stop after its cycle
       count (25 cycles).
     - ``chip`` and ``trim`` at every corner
   * - D6
     - A window that ends on a falling clock edge depends on the tester's duty cycle,
       which is not specified.
     - minor
     - Every window is counted in whole cycles on rising edges.
     - ``logic`` (fails a strobe whose code held for fewer than three rising edges) and
       the ``trim`` row
   * - M1
     - A row that asks the model's gain to rise at every DAC code holds the design to
       something the circuit does not promise. At slow process and 85 C the gain
       flattens at the top codes (0.007 dB from code 30 to 31, model,
       ``make records`` at commit 8dc290b), because the match moves
       as gm grows.
     - minor
     - No such row. The least step is printed by ``model`` and recorded by
       ``make records``, and the model's fault is aimed at the model row instead (R13).
     - ``model`` at every corner, ``doc/records``
   * - M2
     - The controller's bench placed the comparator's flip by hand, so the decisions
       that the replica and the reference actually give at a corner never reached the
       controller.
     - minor
     - The bench also drives the controller with the model's comparator, whose replica
       and reference currents for every code come from the corner's block simulation,
       and expects the largest code that reads below.
     - ``logic`` on the five corner tables in ``doc/records``
   * - M3
     - The model's noise figure needs M1's channel noise, which the extraction hides,
       because devices are renumbered and RF devices split into fingers.
     - minor
     - The stage is simulated alone with every port held at AC ground, its shorted
       output noise current is read at X, and the feedback resistor's known share is
       taken out.
     - ``model`` (noise figure within 0.11 dB of the transistors at every corner, ``make records``
       at commit 8dc290b)
   * - M4
     - An asynchronous reset has no timing check in the flow, so a late release after
       routing would go unseen.
     - minor
     - The constraints bound the release of RST_N at a tenth of the clock period, with
       no hold check, at both corners with the 5% derate.
     - ``flow`` (``flow_setup``, whose worst path is that bound)
