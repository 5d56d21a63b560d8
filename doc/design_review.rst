Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked
concrete cases through it by hand. A second reading of the plan and the specification
added cases S1 to S3, and a reading of the plan for closing the corners and drawing the
core, against the first cut as built, added D1 to D6, and a reading of the plans for the
real-number model and the controller's flow added M1 to M4. A reading of the drawn core, the
model and the controller as landed added F1 to F9, and a reading of the plan for the low-power
mode and power-down added E1 to E5. E6 to E8 were found while the modes were built and measured.
A reading of the modes as built added G1 to G4, and a reading of the plan for the receiver
figures and the assembled macro added H1 to H5. G5 was found while the receiver figures were
built, and J1 while the macro was assembled. J2 came from a reading of the datasheet
against operating points of the extracted core.
Each case below held for the plan or the design as it then stood, and the table gives the fix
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
     - ``signoff/bedside_balun_core.toml`` (DRC, LVS and ``core_gain``) and its planted
       fault ``load_segment_order``, caught by LVS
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
     - planted fault ``balun_tail_capacitor``, caught on the extraction by ``balun_phase``
       (34.9 to 39.1 deg against 10 at the five corners, ``balun_alone``)
   * - D4
     - The trim budget used a quantisation of 0.7%, but a 3.1% step gives 0.9% one sigma.
     - minor
     - The budget is 2.2% in total.
     - ``rf`` mismatch row
   * - D5
     - The benches stopped the controller at a fixed 3.2 us, so a longer conversion
       would never raise TRIM_DONE.
     - minor
     - The benches take the controller's hold and wake-up wait from the RTL and stop after
       its cycle count (46 cycles).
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
   * - F1
     - The replica's source wiring drops about 20 mV against 3.5 mV for M1's, so the
       replica would read its density about 10% low in silicon, which a capacitance-only
       extraction cannot show.
     - serious
     - The replica's source track is drawn like M1's (three via1 a stripe, a 2 um stack of
       Metal2 to Metal4, a Metal5 strap onto Rrep contacted along both terminals). On the
       stage's resistance extraction the wiring balances and the density reads 0.990 to 0.993
       at the five corners with Rrep's heads at the kit's value. signoff's extraction gives
       those heads 1.41 and 1.24 ohm against the kit's 0.22 ohm, so its own figure stays
       0.957 to 0.961 (0.853 to 0.861 as first drawn).
     - ``make density`` (rf on the resistance extraction and the heads bench at five
       corners); the row stands in ``signoff/pending`` with a tool: reason
   * - F2
     - The balun's supply and tail straps carry 2.4 to 15 mA/um against the kit's 1 to 2 mA/um.
     - serious
     - Supply and tail straps on stacked upper metal with their pins on it, sized for the
       corner with the greatest current, in all five cells. The closest strap uses 97% of
       its limit.
     - the strap table of the design notes, section Every block drawn (read)
   * - F3
     - The tail's wiring (125 fF, twelve times C3) is the layout's share of the amplitude
       imbalance.
     - serious for the balance aim
     - M6 under the pair on fourteen 9 um rails. TAIL's capacitance lay in the devices'
       own metal, so three recorded attempts followed: narrower and longer M6 fingers with
       C9 taken out, then a larger load on OUTP and C10 on OUTN. The imbalance at typical
       fell from 4.03 to 0.42 dB in full mode and from 5.00 to 0.73 dB in low-power mode.
     - ``imbalance``, ``imbalance_aim`` and ``lp_imbalance`` from ``rf`` and ``rf_lp``
   * - F4
     - Five altered controllers passed the controller's bench, because it dropped TEST_MODE
       half a cycle after TRIM_DONE, repeated the search's answer at the check strobe and
       never cleared a conversion midway.
     - serious
     - The bench follows the tester's order, checks every strobe's code, clocks 46 edges
       past TRIM_DONE, clears the controller at every edge with the clock running and
       stopped, and answers some check strobes against the search.
     - ``logic`` and its planted faults ``check_plus_two``, ``test_mode_no_clear``,
       ``test_mode_clocked_clear``, ``done_returns_idle``, ``check_answer_ignored``,
       ``state_not_reset``, ``pd_clocked_clear``, ``test_en_in_power_down`` and
       ``wake_after_synchroniser``
   * - F5
     - With TRIM_CLK stopped, TEST_MODE dropped and raised again left TRIM_DONE high over
       the previous code.
     - serious
     - RST_N low, TEST_MODE low and PD high clear the controller at once and are released
       through a synchroniser, so TRIM_DONE only marks a code found since TEST_MODE rose.
     - ``logic`` (the stale-code case and the clears at every edge)
   * - F6
     - The controller's TRIM_ERR was printed but held to no row.
     - serious
     - A row of the project's own holds it at 0.
     - ``trim_err`` from ``chip`` at every corner
   * - F7
     - The datasheet left out the coil pins, their DC currents and the DC resistance allowed
       in the source return, which lowers M1's current where the replica cannot see it.
     - serious for integration
     - The datasheet's pin table gives each coil pin's DC current, the coils' DC resistance
       that the design assumes, and 0.1 ohm as the largest added resistance in the S return
       (at most 0.56% of M1's current, scratch operating points at the five corners).
     - the datasheet, section Integration
   * - F8
     - The model-agreement sentence said that the model's match near 10.6 GHz is deeper
       than the transistors', where it is shallower.
     - minor
     - The sentence is corrected from the records.
     - ``doc/records`` (read)
   * - F9
     - lna_stage.tcl and the design notes still gave Ls as 73 pH, the pending reason of
       ``core_gain`` blamed the command, and the README put the rule measurement in the
       wrong configuration.
     - minor
     - The text, the pending reason and the bench table are corrected.
     - reading
   * - E1
     - With VPD held at VDD in power-down, VC floats and the cascodes starve, so the bias
       generator would wake only in about a millisecond.
     - serious
     - VC is held at VDD in power-down with its bias stack opened. Measured, this alone
       still let VC collapse at release (E6).
     - ``wake`` at typical and the two slow corners
   * - E2
     - An armed start-up sinks about 0.1 mA from the held VP in power-down.
     - serious
     - S is held high and MS3's source is opened by a series switch.
     - ``pd_current`` and the planted fault ``startup_switch_polarity`` (217 uA at typical)
   * - E3
     - Switching half of MT's gates moves about 11% of VPD's gate load and kicks M1's bias
       by several percent.
     - serious
     - MT's switched units stay on and are steered between ITAIL and a dump diode, and LP
       is held static during a trim.
     - ``lp_switch`` and ``lp_stage_shift`` (the stage's current moves by under 1e-6 %)
   * - E4
     - The new benches would push the whole run past 180 CPU minutes.
     - serious
     - The chip bench's tones at 3.1, 6.9 and 10.6 GHz in a 10 ns window, the trim
       bench's sweep over five codes, the wake deck on a 10 ns print step.
     - the CPU time of ``bash .ci/run``: 155 CPU minutes at commit 86f5d0c (design notes,
       section CPU time)
   * - E5
     - Half the tail leaves about 6.2 dB of least gain at slow, 1.08 V and -20 C, no margin.
     - serious
     - The share was measured at 35, 36 and 37 of 64 units (6.72, 6.87 and 7.01 dB) and
       36 (9/16) kept. The crossing of slow transistors with low-resistance passives then
       read 5.87 dB with 36 units, so 38 are kept (6.15 dB there, 14.92 mW at typical).
     - ``lp_gain`` at typical and the two slow corners, ``make crossings``
   * - E6
     - At release, the MQ1 and MQ0 stack drained VC to about 0.3 V within 20 ns while MQ,
       on the gate line VPD, was still off. The cascodes starved, VPD crept down for 0.4 to
       2.3 us, and the wake-up read 2.05 us at typical and 2.86 us at slow and hot.
     - serious
     - MQ is a unit of the core's mirror on VP, so VC comes up with the core. The hold of
       E1 no longer decides the wake-up, so its planted fault ``vc_hold_missing`` is listed
       as a miss.
     - ``wake`` and the planted fault ``cascode_bias_on_gate_line``
   * - E7
     - With EN low, MEP held NG at VDD and RB joined it to the TRIM_IREF pin, so a pin held
       low drew current (1.2 uA into the bench's 1 Mohm, over the power-down budget).
     - serious
     - A switch cuts the pin from the mirror while EN is low, and the cascode gates are held
       at VDD.
     - ``pd_current`` and ``pd_comparator``
   * - E8
     - The steering switches in MT's drains cut ITAIL by 0.8% and the least gain by 0.04 dB
       at typical.
     - minor
     - Both groups of MT's units feed ITAIL through switches of equal density, and the unit
       was widened to restore 200.25 uA.
     - ``rf`` and ``chip`` at every corner
   * - G1
     - The power-down deck raised PD with the supply, so VN, VB and ITAIL started at 0 V and
       read 0 V whether or not their pull-downs were there. No row saw the VC hold left out.
     - serious
     - Power-down is entered from operation (PD rises 5 us after the supply) and the new row
       pd_nodes counts the held nodes more than 50 mV from their level 21 us later.
     - ``pd_nodes`` at every corner, with the planted faults ``vb_hold_missing`` and
       ``vc_hold_missing``
   * - G2
     - The search's strobe started its decision at -1 V and treated any value below 0 V as
       a failed measure, so a latch resting a nanovolt below VSS stopped the search.
     - minor
     - The decision starts at -10 V and only a value below -5 V counts as failed.
     - ``rf``, ``rf_lp``, ``trim``, ``model`` and ``linearity``, whose searches share the strobe
   * - G3
     - The bias generator's and comparator's schematics were typed out by a script, and said
       so.
     - minor
     - Both are edited in xschem with each device's reason beside it, the script and its make
       rule are gone, and the faults patch the schematics and the layout scripts.
     - the netlists, unchanged by the move, and the faults that patch the bias generator
   * - G4
     - The low-power mode's margins are thin: 14.92 mW against 15 mW at typical, and 6.15 dB
       of least gain at slow transistors with low-resistance passives, 1.08 V and -20 C.
     - minor
     - None required by a row. The 12 mW aim needs a lower-current balun or stage.
     - ``lp_power`` (14.65 mW at commit 22a3e61) and ``make crossings`` (6.70 dB at that
       crossing on the tree of commit ff5d246)
   * - G5
     - Taking C9 out in the balance work left M4's Cgd from OUTN to IN uncancelled, and abs S12
       rose from about -51 to -37 dB at typical, over the -40 dB row.
     - serious
     - C9 returns at 28 fF from IN to OUTP, which cancels most of M4's Cgd, and C10 falls to
       45 fF to hold the low-power phase error. The amplitude balance gives back part of its
       gain.
     - ``s12`` and ``lp_s12``, ``phase_error`` and ``lp_phase``
   * - H1
     - With PD high from power-up, a floating VB reads 0 V at 20 us, so a node row could not
       fail for the nodes held at VSS.
     - serious
     - The entry from operation of G1 and the planted fault that leaves VB's pull-down out.
     - ``pd_nodes`` and ``vb_hold_missing``
   * - H2
     - An IIP3 from one level with a floor taken with the tones off cannot fail, because a
       transient's error follows the signal.
     - serious
     - The linearity bench drives two levels, -30 and -20 dBm a tone, refers each product to
       the input through the gain at its own frequency, and fails unless the product's slope
       lies within 2.7 to 3.3 dB/dB.
     - ``iip3`` at typical and at slow, 1.08 V and -20 C
   * - H3
     - A second tone window in the chip bench and a stepped P1dB in CI would break the CPU
       budget.
     - serious
     - The whole run was re-costed bench by bench first. IIP3 runs in its own short bench at
       two corners, and P1dB and the low-power IIP3 run in ``make records``.
     - the CPU time of ``bash .ci/run`` (design notes, section CPU time)
   * - H4
     - The controller's flow runs inside its bench's folder, its pins spread over four edges
       and its netlist has no power pins, so the macro cannot be assembled as planned.
     - serious
     - make builds the flow once into build/flow, before any configuration runs, and the flow
       bench reads its reports there. The die is fixed at 142.8 um square, and the pins sit
       4.32 um apart on Metal4, CODE[4:0] in the DAC's order with STROBE, TEST_EN and CMP on
       the north edge and the tester's pins on the south edge. The macro has its own make
       target, its script reads every controller pin from the DEF and stops on a missing one
       or one off its edge, and layout/macro_netlist.py writes the controller's cells with
       VDD and VSS.
     - ``flow_setup``, ``flow_hold`` and ``flow_route``; drc, lvs, pex and lef of
       ``signoff/bedside_balun_macro.toml``, ``macro_gain``, ``code_straps_exchanged`` and
       tests/test_macro_netlist.py
   * - H5
     - A Touchstone view taken from the rf bench's Z matrix would hold the pad and the mixer's
       loads twice once an integrator adds them.
     - serious
     - The rf bench takes the view's Z matrix from its own with the 50 fF pad and both 150 fF
       loads taken out as shunt admittances, keeps the four coils, says so in the file's
       header, reads the file back, puts the pad and loads back and fails unless its least
       gain and worst S11 lie within 0.05 dB of the band run's.
     - ``rf`` and ``rf_lp`` at every corner (``view_gain_error_db``, ``view_s11_error_db``) and
       ``test_touchstone_round_trip_with_loads``
   * - J1
     - The macro's operating point, with the controller as transistors, stayed in gmin
       stepping for over 12 minutes at typical with the default solver, so ``macro_gain``
       could not run in CI.
     - moderate
     - The macro configuration runs with KLU and source stepping (gminsteps=0), which ramps
       every source as a supply would and converges in under a minute to the same gain.
     - ``macro_gain`` at typical
   * - J2
     - The datasheet gave the analog core's power-down current as the macro's, and the outputs'
       DC offset of the balun alone with an ideal tail reference.
     - minor
     - Both now say what they hold, and the rf bench prints the offset.
     - ``powerdown``, ``output_offset_mv`` of ``rf`` and ``rf_lp``
