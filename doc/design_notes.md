# Design notes

Each note gives a failure met in design, its cause and its fix. The notes up to the trim comparator's come from the first cut and its figures from the schematic netlists with wire loads. The notes under Drawn core and Benches on the extraction come from the drawn core, and their figures from the extraction of the stage, load and balun with the bias generator and comparator schematic. The notes under Every block drawn come from the extraction of all five cells. Where a note names a bench (rf, chip, trim, startup), the figure comes from that bench in `signoff sim` or `signoff run`; the other figures come from scratch decks and scans that are not kept in the project.

## Cascode stage and load

**Unbounded sizing search.** A free search over the stage's passives returned 9 nH coils, 23 pF capacitors and a mu of 0.984 at 0.56 GHz. Every value is now bounded, and the search is penalised for mu below 1.2 above 1 GHz.

**One large instance against units.** The kit adds a fixed gate-resistance offset to each instance, so a single 48-finger M1 showed 41 ohm of gate resistance against 4.5 ohm for twelve units. M1 and M2 are built from units, and the stage was re-tuned on that structure (S11 moved from -12.3 to -9.2 dB when M2 went to units as well).

**Replica source resistor too narrow.** At w = 2 um the rsil's contact resistance (4.5 ohm) is more than the 1.6 ohm that copies the source coil's drop, which gave a negative length and stopped ngspice. The resistor is 10 um wide.

**Bias current for 6 mA.** M1's drain sits at 0.46 V against the bias device's 0.69 V, so 125 uA in the bias device gives only about 5.5 mA in M1. About 137 uA is needed. The trim absorbs the difference, because the replica and M1 share the gate line.

**Source inductance sensitivity.** S11 degrades to -7.6 dB with Ls at zero, so Ls carries the upper-band match. The joint tuning of the first cut's stage, load and balun settled on Ls = 0.073 nH, below the 0.1 nH first planned, because M1's Miller capacitance already cuts the real part that degeneration gives and a larger Ls pushed the upper band's match past the pad's. Retuned on the extraction, Ls is now 0.05 nH (50 pH, spice/lna.spice, see Drawn core). Every ground-return inductance of the layout adds to it unseen, since Magic extracts no inductance. The rf bench prints S11 and the least gain at typical with 50 pH added to the source coil: -10.24 dB and 9.89 dB, against -11.34 dB and 10.44 dB without it (`signoff sim signoff/bedside_balun.toml rf --corner tt --samples 0`, schematic without wire loads).

## Active balun

**Mirror gate coupling.** M6's gate overlap (about 160 fF) carried the tail signal onto the mirror's gate, a node of only about 500 ohm, and gave 6 degrees of phase error at 0.5 GHz. A 10 kohm and 1.35 pF filter now sits between M7's and M6's gates.

**Phase error of the opposite sign.** The kit's gate overlap is about 0.5 fF/um, so twice M4's Cgd outweighs the common-source capacitance and OUTP led by 9.5 degrees at 10.6 GHz. A capacitor from M4's gate to OUTP would have made it worse. A 54 fF capacitor from the tail to VSS balances the pair instead.

**M5's gate not grounded enough.** With 2.4 pF the gain at 3.1 GHz was 0.25 dB low. The decoupling capacitor is 5.4 pF.

**Input capacitance far above the plan.** The pair needs 200 um a side for 40 mS at 4 mA in this kit, which puts 250 to 270 fF on the stage's output node instead of the 60 fF that the stage was tuned for. Together the two blocks missed the S11 and flatness rows at typical (-7.72 dB and 4.65 dB in the rf bench). The stage, load and balun are tuned together as one path.

## Stage and balun together

**Gain at slow and cold fell to 5.8 dB.** The trim code is held from 1.2 V and 27 C, so at 1.08 V and -20 C the stage carries about 4.4 mA and the balun 5 mA, and the balun's gain fell to -1.1 dB at 10.6 GHz. The balun's loads were raised to 48.4 ohm, its tail to 8.7 mA, and its pair narrowed to seven units a side, which also lightens the stage's output node. The least gain at that corner is now 9.3 dB in the rf bench.

**Phase error of 9.3 degrees with a narrow pair.** The tail node's capacitance is mostly M6's own drains, so the tail capacitor alone cannot balance a pair of six units. The pair has seven units and the tail capacitor is cut to 10.8 fF.

## Bias generator and DAC

**Bias device's source resistor five times too large.** It copied a 130 ohm drop, while the first cut's source coil of 0.073 nH had 0.39 ohm, or 19 ohm at 1/48 of the current. The resistor was set to 19 ohm (6.4 ohm once the bias device became three fingers), and the typical trim code moved from 12 to 16.

**DAC range too narrow for mismatch.** At slow, 1.08 V and -20 C, the 20 mismatch samples needed codes 17 to 31 (4.3 codes of spread, one sigma), and three of them reached code 31 with TRIM_ERR. The bias device is one finger, and its own mismatch cancels in the trim but still uses DAC range. The DAC now steps by 3.1% from 0.62 of nominal (0.62 to 1.58), the comparator's reference carries half of that step (1.55%), and the codes at 1.2 V and 27 C are 16 at typical, 23 at slow and 9 at fast. Quantisation grows from 0.7% to 0.9% of current (one sigma). With this alone, 19 of 20 samples passed and one still reached code 31, so the row was met with no sample to spare.

**Code spread from the bias device and the core pair.** A study that left mismatch on one group of devices at a time (bias generator at slow, 1.2 V and 27 C, the replica as its load) put 2.17 codes of the spread on the one-finger bias device and 2.05 codes on the core's MN1 against MN2, out of 2.79 codes in all. The bias device is now three separate fingers (M1 carries 16 times the DAC current, and its source resistor copies the coil's drop at 1/16), and the core's NMOS devices are 16 by 4 um with the same overdrive. The spread at slow is 1.46 codes (codes 20 to 25), every sample passes, and the codes at 1.2 V and 27 C are 16, 22 and 9. A fourth finger would need more than the bias generator's 1.0 mA, because the steering DAC always draws its whole range. The bias generator draws 0.905 mA at typical.

**Larger core moved the reference.** The 16 by 4 um core raised I_nom by about 3% and moved the typical code to 15.4. R1 was retuned (rppd 2 by 30.4 um) to put it back at 16.


**Core current 1.22 times too high.** R1 was too small and was re-tuned twice (rppd 1 um by 14.9 um).

**Slow VB settling on large code steps.** Switched-off DAC cells swung to VDD and kicked the core's PMOS gate line, whose impedance is high inside the core loop, and VB took 107 to 180 ns. The DAC now steers its current into a dump diode, and its gate line is buffered from the core. Settling is 27 to 36 ns for code 0 to 31.

**DAC current moved 9% over the supply range.** MN2's and MN3's drains followed VDD. NMOS cascodes bring it to -3.8% and +3.2%.

## Trim comparator

**Divider threshold at 0.919 V.** The series divider was drawn as one vector instance, which netlists its units in parallel. The units are separate instances on a chain of nets, and the threshold is 0.852 V.

**StrongARM decided on the latch's state.** The NAND latch loaded the two outputs unequally depending on its state. The StrongARM now drives inverters, its tail is weaker, and a NOR latch holds the result.

**Capacitor across a divider unit.** The threshold capacitor's pins landed on a divider unit's label points, so kickback of 260 mV made the flip 0.8 step late. The capacitor was moved, and the label points were checked at the time for any that two nets share, with a script that was later removed with the schematics' generator.

**Mirror too small.** With a Vsg of 0.78 V the output cascode fell into triode at 0.85 V. Each side has eight units of 80/0.3 um.

**Mirror ratio 0.8% low.** The offset device was widened from 7.84 to 12.8 um.

**Trial decided before the replica settled.** At the crossing of fast transistors with high-resistance passives (1.08 V, 85 C), the controller returned code 19 with TRIM_ERR where the linear sweep gave 20. That part's flip lies within a few millivolts of the threshold at code 20. The trim bench now steps the code as the controller does and prints the replica's current and the comparison node at each rising edge after the step (`signoff sim signoff/bedside_balun.toml trim --corner ff_wcs_1p08V_85C --samples 0`, schematic). One cycle after the step from code 24 to 20 the replica was 0.17 of a step above its settled current and the node 5.5 mV below the threshold, so the trial read above. The node settled with the replica's own time constant (about 90 ns, from VB charging M1's gate line through the gate resistor), so it keeps no memory of the previous trial beyond the replica's. The controller now holds each trial's code for three whole cycles before the strobe, four cycles a trial and 25 for a conversion. Three cycles after the step the replica is 0.019 of a step away (0.020 for the step from 0 to 16) and the node is 0.8 mV above the threshold, and the controller and the sweep both give code 20. The node reset that was first planned was not needed.

## Drawn core

**N+ too far from a tie.** The stage's first array had no substrate ties inside it, and the kit's deck flagged LU.b at 36 places. A ptap ring tied to VSS now surrounds the array, and the project's own measurement puts the farthest N+ at 6.3 um from a tie in the stage and 8.5 um in the balun.

**Balun outputs heavy with wiring.** The balun's first cut carried 389 fF of wiring, 73 fF on each output. The drain vias were kept to the top 40% of each finger and the source vias to the bottom 40%, the output buses were moved apart and IN went up to Metal5, which brought it to 299 fF and 49 to 51 fF an output. About 22 fF from each output to TAIL remains in the generator's full-height Metal1 columns.

**Phase error of 9 degrees on the extraction.** The drawn tail carries 125 fF (53 fF to VSS and 22 fF to each output), so the common source shunted part of M4's current and OUTP lagged. The rf bench read 9.0 degrees at typical and a balun-alone scan of the extraction read 10.8 degrees at slow and cold, against a limit of 10. C3 alone cannot be made smaller than nothing, so C9 (40 fF, cap_cmim 5.11 um) now feeds IN forward to OUTP, and the phase error is 3.5 degrees at typical and 4.5 degrees at slow and cold (rf bench on the extraction). OUTN's lead in amplitude grew from 3.2 to 4.0 dB at typical, which only the imbalance stretch row sees. C9 was later taken out in the balance work (Every block drawn).

**Match lost to the extraction and to C9.** The extracted stage put about 46 fF on G, 48 fF on S and 54 fF on X, and C9 loads X through Cc. S11 at slow, 1.08 V and -20 C went from -9.89 dB on the schematic to -8.95 dB with the drawn core and -8.17 dB with C9 as well (scans of the extracted netlists). The coils were retuned on the extraction: Lg 1.2 nH, Ls 0.05 nH, L5 4.0 nH and L6 1.85 nH (from 0.97, 0.073, 4.67 and 1.72 nH). S11 at that corner is now -9.45 dB in the rf bench.

**Replica's source drop left behind.** With the smaller Ls the replica's current density read 0.9877 of M1's at typical, below the own row's 0.99, because Rrep still copied the old coil's 0.39 ohm. Rrep was widened to 20.4 um (0.81 ohm, three times the new coil's 0.27 ohm), the bias device's source resistor to 4.43 um (4.3 ohm), and the ratio is 0.9941.

**TopVia1 that drew nothing.** The kit's TopVia1 procedure draws nothing on an area under 0.62 um, which left C9's top plate floating until LVS found it. The via area is 0.64 um tall. A narrow TopMetal1 strap beside it made a 1.17 um notch (TM1.b), so the bridge is as wide as the pad.

**Resistor bodies as floating nets.** The extraction lists the bodies of Rb, Rf and Rrep as nets of their own, each coupling under 2 fF. They are left as extracted.

## Controller and co-simulation

**Two rising edges a clock.** With an undefined band between in_low and in_high, the input bridge passed each clock edge through X, and Verilog counts both 0 to X and X to 1 as rising edges. The controller finished in 6 cycles instead of 13 and returned code 16 where the search gave 12. The bridges have one threshold at half the supply.

**Missing controller image.** When the compiled controller is not in the run folder, d_cosim loads nothing, ngspice runs on with a dead controller, and a later run hung. Each bench copies the image into its own folder, and the ngspice runner stops at the first line that marks a failed run.

**TRIM_DONE left high.** A second conversion read the first one's result, because TRIM_DONE stayed high after test mode. TRIM_DONE and TRIM_ERR now clear while TEST_MODE is low.

**TRIM_DONE over a stale code.** The clear on TEST_MODE low was synchronous, so with TRIM_CLK stopped a tester that dropped and raised TEST_MODE saw TRIM_DONE high over the previous part's code, and a PD pulse between two edges was never seen. RST_N low, TEST_MODE low and PD high now clear the controller at once through a two-flop release synchroniser, whose release waits for rising edges. The wait of WAKE_CYCLES (21) counts the synchroniser's two cycles, so a conversion takes 46 rising edges.

**A bench that passed broken controllers.** The controller's bench dropped TEST_MODE half a cycle after TRIM_DONE, answered the check strobe as the search had, never dropped TEST_MODE or raised PD during a conversion, and held TEST_MODE low in the reset test. A controller with its check strobe at the result plus two, or one that ignored TEST_MODE low during a conversion, passed it. The bench now follows the tester's order, checks the DAC code at every strobe against the sequence that its own comparator's answers imply, clears the controller at every edge of a conversion with the clock running and stopped, and answers some check strobes against the search. A hold of 20 edges after TRIM_DONE missed a controller whose DONE state returned to IDLE by one edge, so the bench clocks 46 more edges. Each slip is a planted fault of the logic bench.

## Modes

The notes in this section come from the drawn cells' extraction with the bias generator and the comparator schematic. The decks and scans that they name are kept in the project unless they say otherwise.

**Tail reference short after steering.** The low-power mode steers 26 of MT's 64 units into a dump diode (MTD, sized at M7's current density, so the steered units see ITAIL's drain voltage in both modes). Every unit now feeds ITAIL through a PMOS switch (always on for the fixed units, so both groups drop the same), and the switches' drop cut ITAIL from 200.3 to 198.6 uA at typical. The rf bench's least gain fell from 11.06 to 11.02 dB (`signoff sim signoff/bedside_balun.toml rf --corner tt --samples 0`). The unit was widened from 4.009 to 4.045 um, which gives 200.25 uA in full mode (a scratch operating point of the bias generator into a copy of M7, not kept). These figures were taken with 36 of the 64 units kept, before the share below was raised.

**Low-power share.** The share was measured at slow, 1.08 V and -20 C before it was chosen. The balun alone (balun_alone with its reference at the share, scratch copies of the deck) gains 1.59, 1.73 and 1.87 dB at 3.1 GHz and -1.04, -0.90 and -0.76 dB at 10.6 GHz with 35, 36 and 37 of 64 units, against 4.53 and 1.95 dB in full mode. The rf bench in low-power mode gives a least gain of 6.72, 6.87 and 7.01 dB and a phase error of 8.56, 7.88 and 7.26 degrees (`signoff sim signoff/bedside_balun.toml rf_lp --corner ss_1p08V_m20C --samples 0`, one copy of the project for each share). The planned 36 of 64 (9/16) leaves 0.87 dB above the 6 dB limit, more than the 0.5 dB asked for, and was kept at first.

**Low-power gain at a crossing.** `make crossings` then ran the rf bench in low-power mode at slow transistors with low-resistance passives, 1.08 V and -20 C, where the balun's loads and gm R are lowest, and read a least gain of 5.87 dB with 36 units, below the 6 dB limit. The same crossing gives 6.01 dB with 37 units and 6.15 dB with 38, and the supply power at typical in low-power mode is 14.62, 14.77 and 14.92 mW (`signoff sim benches/crossings/crossings.toml rf_lp --corner ss_bcs_1p08V_m20C --samples 0` and the wake bench at typical, one copy of the project for each share). 38 units (19/32) meet both limits, with 0.15 dB of gain at the crossing and 0.08 mW of power at typical to spare, so they are kept. Neither limit leaves room for more, and the 12 mW stretch aim is out of reach with the stage's current unchanged. At slow, 1.08 V and -20 C the least gain in low-power mode is now 7.17 dB (`signoff sim signoff/bedside_balun.toml rf_lp --corner ss_1p08V_m20C --samples 0`).

**Reference pin drew current with test mode off.** The power-down bench read 1.35 uA at typical, 1.20 uA of it in the comparator. With EN low, MEP holds the mirror's gate line NG at VDD, and RB joined NG to the TRIM_IREF pin, so whatever held the pin low drew current through RB (1.2 V into the bench's 1 Mohm). An NMOS switch (MIS, 40 um) now cuts the pin from the mirror while EN is low and MIH holds the cascode gates at VDD, so the pin draws nothing however it is held. In test mode the 2 mA drops 89 mV across the switch at typical (0.448 V at the mirror against 0.359 V at the pin, rf bench in run `bash .ci/run` at commit 86f5d0c), on the pin's side of the mirror. The power-down current at typical is 0.153 uA, 0.006 uA of it in the comparator (`signoff sim signoff/bedside_balun.toml powerdown --corner tt`).

**Cascodes starved at release.** The wake-up was measured first at slow, 1.08 V and -20 C: 0.886 us from PD's fall, set by the stage's current (`signoff sim signoff/bedside_balun.toml wake --corner ss_1p08V_m20C`). A transient of the same deck with the bias generator's nodes saved (not kept) showed the cause. VC was held at VDD in power-down, but at release the MQ1 and MQ0 stack reconnected while MQ, whose gate was the gate line VPD, was still off, so VC fell to about 0.3 V within 20 ns. The cascodes MC2 and MC3 then starved, VPD crept down through MC3 for about 400 ns until MQ turned on and the loop snapped, and VB and M1's gate followed through the gate resistor. At typical and at slow, 1.08 V and 85 C the creep lasted 1.5 to 2.3 us, with VC near 0.15 V and NC2 and NC3 near VSS, and the wake-up read 2.05 and 2.86 us against the 2 us limit. MQ is now one unit of the core's own mirror on VP, which the start-up pulls down at once, so VC comes up with the core. The wake-up is now 0.36 us at typical, 0.48 us at slow and hot and 0.47 us at slow and cold (wake bench at the three corners), still set by the stage's current, which follows VB through the 10 kohm gate resistor into M1's gate line (about 60 ns a time constant). Because VC now follows the core, its hold at VDD in power-down no longer decides the wake-up (0.367 us at typical with the hold left out), and the planted fault that leaves it out is listed as a miss. The starved-cascode failure itself is planted as the fault that puts MQ back on VPD. The same starvation had slowed the start-up after a supply ramp: at slow, 1.08 V and -20 C the startup bench now settles 1.11 us after the ramp's start, against 2.77 us before (`signoff sim signoff/bedside_balun.toml startup --corner ss_1p08V_m20C`).

**Low-power current check set for the old share.** At fast transistors with low-resistance passives, 1.08 V and 85 C (`make crossings`), the rf bench in low-power mode stopped because the balun's and the bias generator's current, 9.09 mA, lay above twice the 4.5 mA nominal that had been set for 36 units, and the wake deck read its low-power segment as not woken for the same reason. The low-power nominal is now 5.0 mA (38 of 64 units of the full mode's 8 mA, with the bias generator's share), in the rf bench and the wake deck alike.

**Wake deck's time step.** The deck spends 20 us in power-down before PD falls, and a 2 ns step made it take 205 s at typical. A 10 ns print step lets ngspice take its own steps through the quiet power-down, and the wake-up moved from 0.370 to 0.364 us at typical, within the step (71 s).

## Benches

**Vectors lost between plots.** ngspice keeps each analysis's vectors in its own plot, so a search variable made with let before a tran was gone after it. The benches keep loop state in control variables (set).

**A comparison read as a redirect.** In a let, ngspice reads > as output redirection. The decks use gt.

**Shown currents split by notes.** ngspice writes its notes on stderr, unbuffered, so a note on gmin stepping landed between a device's name and its current, and one mismatch sample failed to parse. ngspice runs line-buffered, the notes are taken out before the currents are read, and the count of currents read must equal the count of units shown.

**Operating point of a ramped supply.** A supply given only as a PWL has 0 V at the operating point, so the start-up decks' live current read 0. The supply has a DC value of its own beside its ramp.

## Benches on the extraction

**Transient benches three to four times slower.** The extraction simulates the RF transistors finger by finger, so the core went from about 100 to 554 MOS instances, and every operating point of the trim sweep needs gmin stepping. The chip bench took 921 s and the trim bench 620 s at typical. The benches' searches and sweeps now step at 0.5 ns where no edge needs finer (the strobe's edge is still resolved by the step control), the controller's run at 5 ns, and every transient deck uses the KLU solver, which halved the sweep's analysis time. The rf bench keeps the default solver, because KLU breaks .noise. Every figure of the chip, trim and start-up benches at typical came out the same with KLU.

**A step size not in the product.** The 24 to 20 step reads a settling error of 0 at corners where the trim code is far below 20, because the replica's current is then held by the comparator's mirror at both codes. The figure only means something near the flip.

**Core row counted as schematic.** In the analog configuration the core bench trims and measures on the extracted stage, load and balun, with the bias generator and the comparator from their schematics (listed with an empty layout). signoff counts such a row as met only when every cell that its bench lists is drawn, so core_gain read "met on the schematic" and failed at 11.06, 9.81 and 10.19 dB against 6 dB (`bash .ci/run` at commit 549e40c). The command is right to count a bench with undrawn cells as schematic, so the row stays in signoff/pending until the bias generator and the comparator are drawn, and the gain and chip rows of the models configuration, on the same extraction at five corners, stand in meanwhile. Both are drawn now, and the row is judged on the extraction of all five cells.

**Rule bench without a netlist.** In the analog configuration a command bench must list a cell and read $SIGNOFF_NETLIST, and the rule measurement reads only GDS. It runs in the models configuration instead, as a command bench with no_corners, beside the controller's bench.

## Every block drawn

The notes in this section come from the extraction of all five cells, each run named where it is given. A typical-corner run is `signoff sim signoff/bedside_balun.toml BENCH --corner tt --samples 0` unless the note names another configuration.

**Replica's source drop.** On a resistance extraction of the stage as first drawn (parasitics "rc", scratch configuration, not kept), the rf bench read the replica's density at 0.855 of M1's at typical, 0.861 at both slow corners, where the trim ran out at code 31, 0.855 at fast and cold and 0.853 at fast with high-resistance passives. The replica's source left each stripe through one via1 onto a 0.6 um Metal2 track, which reached one end of Rrep's terminal. The S and RS tracks now share the fingers' contact columns at 1.16 um of Metal2 each, with three via1 a stripe on both. S is stacked on Metal3 and Metal4 of the same width as before. RS is stacked on 2.4 um of Metal3 and 2.0 um of Metal4, and a 6 um Metal5 strap takes it down to Rrep, which is contacted along both terminals through two rows of via2 to via4. Rrep's VSS terminal goes straight down to a 20 um Metal4 pin. One row of vias on Rrep's terminals read 0.951 at typical and two rows 0.961 (rf bench, scratch configurations). The wiring itself now balances. In a DC deck on the resistance extraction with both gates at 0.62 V, the extracted network gives 0.51 ohm from M1's fingers to S and 1.67 ohm from the replica's fingers to Rrep's terminal, against the 1.53 ohm that the replica's third of the current calls for. The rest is Rrep's heads. Magic puts 1.41 and 1.24 ohm between Rrep's two terminals and their metal, where the kit's rsil model gives rzspec/w, 0.22 ohm a head, and leaves it out of an extracted netlist (postsim=1). With those two resistors at the kit's value, the deck reads 0.9904 at typical against 0.9912 on the capacitance extraction, and 0.991 to 0.993 at the other corners (heads bench, `make density`, benches/density/results.txt). The rf bench on signoff's resistance extraction reads 0.957 to 0.961 at the five corners (same run). A Rrep twice as wide and twice as long keeps its value and halves both heads, which would still leave the density near 0.975, so the row stays in signoff/pending with a tool: reason and the heads bench stands in.

**Straps over the kit's current limits.** The balun's VSS return left on 0.4 to 0.6 um of Metal1 at about 15 mA/um, its VDD came in on 1.1 um of Metal3 from one end, and the stage's VREP ran on 0.6 um of Metal2 to a single via2. The supply and tail straps now run on stacked upper metal with their pins on that metal (VDD and VSS of the balun on TopMetal1, VSS of the stage on Metal4). The table gives every DC strap of the five cells against the limits of "SG13G2 Process Specification", section "Maximum Current Density of Metal Lines, Contacts and Vias" (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1). Currents are at the corner where each is greatest. The stage's come from the rf bench of `make density` (M1 7.44 mA at fast with high-resistance passives, the replica a third of it). The balun's are sized for 9.4 mA, taken whole for VDD, TAIL and VSS. The rf bench of run `bash .ci/run` at commit da05c25 reads at most 9.86 mA through the balun and the bias generator together (fast with high-resistance passives), of which the bias generator draws about 0.9 mA, so the balun's own current stays under 9.4 mA. The bias generator's come from operating points of its schematic at fast and cold with code 31 and code 0 (0.87 mA from VDD). The comparator's come from the tester's 2 mA through the 2.05 mA mirror. Via counts are read from the GDS of `make layout`.

| Cell | Net and strap | Metal, width | Vias | Current | Density, share of the limit |
|---|---|---|---|---|---|
| lna_stage | S, track over the row | Metal2, 3 and 4, 1.16 um each | 3 via1 a stripe (72), 348 via2, 348 via3 | 3.7 mA each side of the strap | 1.07 mA/um (53%), 0.10 mA a via1 (26%) |
| lna_stage | S, strap to the pin | Metal4, 14 um | | 7.44 mA | 0.53 mA/um (27%) |
| lna_stage | M1's source stripes | Metal1, 0.26 um | 3 via1 | 0.31 mA, 0.17 mA past the vias | 0.66 mA/um (66%) |
| lna_stage | RS, track over the row | Metal2 1.16 um, Metal3 2.4 um, Metal4 2.0 um | 3 via1 a stripe (24), 348 via2, 396 via3 | 1.9 mA | 0.34 mA/um (17%), 0.10 mA a via1 (26%) |
| lna_stage | RS, strap to Rrep | Metal5, 6 um | 52 via4 | 2.5 mA | 0.42 mA/um (21%), 0.05 mA a via (12%) |
| lna_stage | Rrep's terminals and VSS pin | Metal2 to Metal5 along 20.2 um, Metal4 20.4 um | 98 each of via2, via3, via4 | 2.5 mA | 0.12 mA/um (6%), 0.03 mA a via (6%) |
| lna_stage | VREP, track and exit | Metal2, 3 and 4, 0.7 um each; exit Metal4 1.8 um | 3 via1 a unit (12), 124 via2 and via3; exit 8 via2, 8 via3 | 2.5 mA | 1.19 mA/um (60%); exit 1.39 mA/um (69%), 0.31 mA a via (78%) |
| lna_stage | X, track and pin | Metal2 and 3, 1.3 um each; pin TopMetal1 10 um | 108 via1, 348 via2, 69 each of via3, via4 and TopVia1 | 3.7 mA a side, 7.44 mA | 1.43 mA/um (72%), 0.11 mA a via3 (27%), 0.74 mA/um on TopMetal1 (5%) |
| lna_balun | VDD, feed along the load tops | TopMetal1, 2.34 um | | 9.4 mA | 4.0 mA/um (27%) |
| lna_balun | VDD, drop to each load segment | TopMetal1 to Metal2 | 4 TopVia1, 16 via4, 16 via3, 18 via2, 9 via1, 11 contacts | 1.18 mA | 0.30 mA a TopVia1 (21%), 0.13 mA a via1 (33%), 0.11 mA a contact (36%) |
| lna_balun | OUTP and OUTN, load stub | Metal2, 0.8 um | 4 each of via2, via3, via4 | 1.18 mA | 1.47 mA/um (74%), 0.30 mA a via (74%) |
| lna_balun | OUTP and OUTN, output bus | Metal5, 1.8 um | | 1.35 mA | 0.75 mA/um (38%) |
| lna_balun | pair drains and sources | Metal1 0.26 um, Metal2 columns 0.2 um | 3 via2 a column | 0.17 mA | 0.84 mA/um (42%) on Metal2, 0.64 mA/um (64%) on Metal1 |
| lna_balun | TAIL, strap and 14 rails | Metal3 and 4, 0.7 um; rails Metal4 0.6 um | 193 via3 along, 4 via3 a rail | 0.7 mA a rail | 1.2 mA/um (58%), 0.18 mA a via (44%) |
| lna_balun | M6's drains | Metal3 strap 0.5 um, Metal2 0.2 um, Metal1 0.26 um | 46 via2, 2 via1 a column | 0.21 mA a column | 1.05 mA/um (52%) on Metal2, 0.81 mA/um (81%) on Metal1 |
| lna_balun | VSS, M6's sources, sheet and pin | Metal1 0.26 um, Metal5 sheet, TopMetal1 4.0 um | 45 via2, 200 via3, 200 via4, 321 TopVia1 | 0.21 mA a column, 9.4 mA | 0.81 mA/um (81%) on Metal1, 2.35 mA/um (16%) on TopMetal1 |
| lna_balun | ITAIL, M7 to its pin | Metal5, 0.6 um | 2 via2 | 0.2 mA | 0.33 mA/um (17%), 0.10 mA a via (25%) |
| bias_gen | VDD and VSS buses | Metal3, 3.0 um | 14 via2 or more at each row | 0.87 and 0.68 mA | 0.29 mA/um (14%), 0.06 mA a via (16%) |
| bias_gen | VDD track of the DAC row | Metal2, 1.2 um | via1 along the tie strip | 0.62 mA | 0.52 mA/um (26%) |
| bias_gen | VB bus and tracks | Metal3 and Metal2, 1.2 um | 4 via2 or more | 0.57 mA at code 31 | 0.47 mA/um (24%), 0.14 mA a via (36%) |
| bias_gen | MB's drain stubs | Metal1, 0.26 um | 2 via1 each | 0.19 mA | 0.73 mA/um (73%), 0.10 mA a via (24%) |
| bias_gen | NS, MB to RS | Metal2 1.2 um, RS stubs Metal1 2.0 um | | 0.57 mA | 0.47 mA/um (24%), 0.28 mA/um (28%) |
| bias_gen | VX, ITAIL, DS4 and DF buses | Metal3, 1.2 um | 4 via2 or more | 0.35, 0.19, 0.18 and 0.22 mA | 0.29 mA/um (15%) at most |
| trim_comparator | VDD, spine, pin and mirror band | Metal4 3.0 um; Metal3 3.1 um; Metal3 and 4 2.1 um each in the rows | 24 via3 to the band | 4.1 mA | 1.37 mA/um (69%) on the spine, 1.93 mA/um (97%) on the first 2.5 um of Metal3 in the rows before the Metal4 joins |
| trim_comparator | NG and NI, bands, spines and RB's straps | Metal3 1.2 to 1.6 um, Metal4 1.6 um | 6 to 9 via3, 23 via2 onto RB | 2.0 mA | 1.67 mA/um (83%) at most, 0.33 mA a via (83%) |
| trim_comparator | IREF, MIS's stubs and track | Metal2 5 x 0.29 um, Metal3 1.2 um, Metal4 1.6 um | 2 via2 a stub, 6 via3 | 2.0 mA | 1.72 mA/um (86%) on MIS's drain stubs |
| trim_comparator | VREP, band, spine and pin | Metal3 and Metal4, 1.6 um | 9 via3 | 2.05 mA | 1.28 mA/um (64%) |
| bedside_balun | VDD and VSS rings | TopMetal1 up, TopMetal2 across, 5 um | 4 TopVia2 a corner | 13.6 mA (VDD in test mode) | 2.72 mA/um (18%) on TopMetal1, 3.4 mA a TopVia2 (34%) |
| bedside_balun | balun's VDD, strap from the east side | TopMetal2, 8 um | 8 TopVia2 at the ring, 7 onto the balun's strip | 9.4 mA | 1.18 mA/um (7%), 1.34 mA a TopVia2 (13%) |
| bedside_balun | balun's VSS, strap to the north side | TopMetal1, 4 um | 4 TopVia2 | 9.4 mA | 2.35 mA/um (16%), 2.35 mA a TopVia2 (24%) |
| bedside_balun | S, stage to the south edge | Metal4, 14 um | | 5.23 mA (7.22 mA at fast with high-resistance passives) | 0.37 mA/um (19%), 0.52 mA/um (26%) |
| bedside_balun | S's VSS return and its join to the VSS ring | Metal4, four 4.5 um fingers | 64 via4, 20 TopVia1, 4 TopVia2 | 7.3 mA (S and VREP) | 0.41 mA/um (20%), 0.11 mA a via4 (29%), 0.37 mA a TopVia1 (26%) |
| bedside_balun | VSS tab to the south edge | TopMetal1, 10 um | 10 TopVia2 | 11.6 mA | 1.16 mA/um (8%), 1.16 mA a TopVia2 (12%) |
| bedside_balun | supply trunks over the bias generator | TopMetal2, 4 um | 4 TopVia2 at each ring | 5.0 mA | 1.24 mA/um (8%), 1.24 mA a TopVia2 (12%) |
| bedside_balun | bias generator's VDD and VSS up to the trunks | Metal3 3 um, stack to TopMetal1 or TopMetal2 | 24 via3, 24 via4, 6 TopVia1, 1 TopVia2 | 0.87 mA | 0.29 mA/um (15%), 0.04 mA a via (9%), 0.15 mA a TopVia1 (10%) |
| bedside_balun | comparator's VDD up to its trunk | Metal4, 3 um | 16 via4, 4 TopVia1, 1 TopVia2 | 4.1 mA | 1.37 mA/um (68%), 0.26 mA a via4 (64%), 1.03 mA a TopVia1 (73%), 4.1 mA a TopVia2 (41%) |
| bedside_balun | VREP, comparator to the stage | Metal4 1.6 um, Metal2 3 um, Metal5 1.8 um | 18 each of via2, via3 and via4 at each end, 30 via4 at the stage | 2.05 mA | 1.28 mA/um (64%) on Metal4, 1.14 mA/um (57%) on Metal5, 0.11 mA a via (28%) |
| bedside_balun | TRIM_IREF, comparator to the south edge | Metal5, 1.6 um | 21 via4 | 2.0 mA | 1.25 mA/um (63%), 0.10 mA a via (24%) |
| bedside_balun | ITAIL, bias generator to the balun | Metal2 0.4 um, Metal5 1.0 and 0.6 um | 2 or 3 vias a level | 0.19 mA | 0.48 mA/um (24%) on Metal2, 0.10 mA a via (24%) |
| bedside_balun | controller's VDD and VSS | TopMetal2, 4 um | 4 TopVia2 at the ring, 2 at the controller | 24 uA | under 1% |

Every strap lies within its limit. The closest are the comparator's VDD where it enters the mirror rows (97%), its IREF and NI stubs (83 to 86%), and the device cells' own Metal1 stripes in the balun (81%).

The macro's rows take the limits above with 16 mA/um on TopMetal2 and 10 mA a TopVia2, and the currents at fast, 1.32 V and -20 C (rf bench of `bash .ci/run` at commit 715c161, every cell extracted: 5.23 mA through M1 and 9.51 mA through the balun and the bias generator), with the tester's 4.1 mA through the comparator in test mode. M1's current comes in at X through L5 and leaves at S through Ls, so it never flows in the VDD ring, which carries at most 9.51 mA and the comparator's 4.1 mA. S's return carries M1's current only where the board returns Ls to the VSS pin beside S, and VREP's 2.05 mA in test mode. The controller draws 24 uA at the fast library (31.7 uW at 1.32 V in the power report of `make flow` on its routed layout). Via counts are read from the GDS of `make macro`. The comparator's VDD stack is the closest of the macro's straps (73% on its TopVia1).

**Tail wiring and the balance.** M6 sat 28 um below the pair on six 33 um rails and TAIL carried 125 fF, and the outputs' imbalance read 4.03 dB at typical. M6 is now one row of 44 fingers with M7 at its centre directly under the pair's tap row, joined to TAIL on fourteen 9 um Metal4 rails. TAIL still carried 130 fF, because most of it lies in the devices' own finger metal (52 fF to VSS in M6 and about 23 fF to each output in the pair's Metal1 columns), not in the rails. In a scratch deck on the extraction with M6 replaced by an ideal current source, the imbalance fell to 0.73 dB, so M6's own drain capacitance and output resistance set it. Three attempts followed, each at typical with the rf bench and balun_alone on the stage and load as landed (scratch configurations, not kept).

| Attempt | Change | Imbalance | Phase error | Least gain | abs S11 | NF | mu |
|---|---|---|---|---|---|---|---|
| as landed | | 4.03 dB | 3.49 deg | 11.06 dB | -9.94 dB | 4.93 dB | 1.260 |
| 1 | M6 and M7 fingers 4 to 2 um wide, C9 40 to 14 fF | 2.45 dB | 0.94 deg | 11.07 dB | -10.57 dB | 4.90 dB | 1.29 |
| 2 | M6 and M7 0.3 to 0.5 um long, C9 taken out | 1.97 dB | 3.04 deg | 11.18 dB | -10.86 dB | 4.89 dB | 1.32 |
| 3 | R3 48.4 to 57.2 ohm, C10 of 75 fF from OUTN to VSS | 0.42 dB | 0.66 deg | 11.26 dB | -10.97 dB | 4.87 dB | 1.249 |

TAIL carried 107 fF after the first attempt. The cascode that the Budgets section names starved M6 in the scratch deck (3.6 to 6.8 mA with an ideal gate bias) and still left 2.7 to 5.3 dB at 10.6 GHz, because the tail sits near 0.34 V at slow and cold and two devices have no room there. The third attempt gives OUTP the larger load on purpose, so its swing meets OUTN's, and C10 moves OUTN's pole to OUTP's, so the phase error does not grow. It is kept. Its cost is a DC offset between the outputs, OUTP about 32 mV below OUTN (31 to 34 mV at the three corners of a scratch deck of the balun alone, whose 200 uA tail reference was ideal), which a DC-coupled mixer would see. In low-power mode the imbalance at typical is 0.73 dB, against 5.00 dB as landed. The three recorded attempts end the balance work, and the stretch row imbalance_aim prints the best figure against 1 dB.

**Order lists that a swap would break silently.** A swap of two units that keeps the counts passes LVS and moves a centroid. Every layout script now checks the count and the mirror symmetry of each order list with check_order (layout/order.tcl) before it draws: the stage's unit row, the balun's pair row (whose mirror exchanges A and B), load row and tail row, the bias generator's MP row, MN row, DAC array and tail reference, and the comparator's eight rows. Magic exits 0 after an error in a script, so the Makefile removes the old GDS before each run and stops with the script's error when no GDS is written. tests/test_layout_order.py feeds swapped lists from tests/cases/order_swaps.txt to copies of the scripts, and the planted fault load_segment_order is now caught by that check at build time.

**Layout failures in the bias generator.** LVS and DRC could not run at first, because a variable of the switch row overwrote the table that the drawing proc reads. MS1 (0.15 by 10 um) failed M1.b, because the generator widens the diffusion at its pads and left its gate contact 0.145 um from them, so MS1 is drawn with no generator contact and a poly tab of its own, which first stopped 0.045 um short of the gate and left it open in LVS. The switch and small NMOS rows, with 25 or more tracks each, put their tie strips more than 20 um from the devices (LU.a and LU.b), so tie units sit between the devices, and MWF is split into two halves of 42 fingers. R1 in the core row pushed that row's tie 19.12 um away, so R1 has a row of its own (11.65 um). A 0.6 um bus gave a single via2 where up to 0.57 mA crosses, so VB, VX, DS4, DF and ITAIL run on 1.2 um with four via2 or more.

**Layout failures in the comparator.** The left tie stub was placed from the devices' centres and landed on MIS's outer source, which shorted IREF to VSS, so the row's edge is taken from each device's half width. The mirror row's dummies had their gates on NG, which LVS does not drop, so they are shorted to VDD whole. The Metal4 CLK line on the axis stopped short of the PMOS row's CLK track and left the reset gates open. The cascode gate line sat 0.145 um from a dummy's Metal1 (M1.b), and after it moved, the NI hop touched the NG band, which moved up 0.5 um. The first straps had four via3 at 2 mA junctions and 1.95 mA/um on the VDD band, so the spines, via arrays and band were widened.

**Layout failures in the balun and the stage.** The balun's widened load-stub via stack stood 0.215 um from the pair's Metal3 pads, under the 0.24 um that wide metal needs, so the stack keeps its 0.6 um width and takes the bus's height instead. The ITAIL Metal5 strap stood 0.4 um from the wide VSS Metal5 band (M5.f, 0.6 um), and the MIRROR gate's Metal2 0.205 um from M6's end drain column (M2.b). With M6 0.5 um long its row grew to 82 um, past the outer rails, so a rail sits in every gap of the pair row. In the stage, the kit's via procedures draw nothing on a box under 0.2 um, which first left Rrep's terminals unconnected, and the RS stack's Metal4 stood 0.3 um from the 14 um S strap (M4.f, 0.6 um).

**A layout fault that broke its own build.** dac_straps_exchanged was first built with `make layout extracted`, and the extraction step runs signoff's LVS match, which refused the exchanged straps, so the fault's build failed before LVS could judge it, which signoff counts as no catch (`signoff run signoff/bedside_balun_core.toml` on the tree of commit f7b5290). A layout fault needs only the GDS, so its build is `make layout`, and LVS now fails on it.

**A planted fault lost on the drawn bias generator.** The slip that puts the cascode bias device MQ on the gate line VPD gave a wake-up of 2.86 us at slow and hot on the bias generator's schematic, but on its extraction only 0.513, 0.515 and 0.688 us at typical and the two slow corners against 0.303, 0.434 and 0.438 us without it (`bash .ci/run` at commit f7b5290), inside the 2 us limit. It stands in signoff/pending as a listed miss. Why the cascodes starve for a shorter time on the extraction was not traced.

**Comparator's own wiring.** The extraction puts 189 fF of the comparator's wiring on VREP, against the 50 fF wire load that CTH was matched to, and OP and ON carry 36.8 and 38.8 fF. The trim row holds at every corner with CTH as it was.

**Simulation time of the drawn cells.** Magic lists every finger as its own transistor, which took the bias generator from 157 to 659 devices and the comparator from 91 to 632, beside 144 in the stage and 218 in the balun. The power-down deck then took 511 s of CPU time at typical against 23 s with the two cells schematic, and the first whole run on every extraction took 201 CPU minutes without the analog configuration (`bash .ci/run` at commit f7b5290), over the 180 minute budget. On a capacitance-only extraction a device's fingers share their nets, so `make extracted` runs signoff's extraction of the four cells (layout/extract.toml) and merges identical parallel transistors into one with m (layout/merge_fingers.py), and both configurations simulate those netlists. They keep every capacitor and give the same figures to the printed digit: at typical the rf bench took 36 s against 129 s, the chip bench 138 s against 481 s and the trim bench 79 s against 268 s, and every figure that they print was the same (scratch configurations with and without the merge). The kit scales each device's threshold mismatch by the square root of m times its area, so a merged device draws the same spread as its fingers together, but its width and length draws stay one a device rather than one a finger. The stage in `make density` stays Magic's own, with its wiring resistance.

**Model parameters that move with the netlist's form.** The merged and unmerged netlists give the rf bench's band run the same node voltages to within 3e-9 at typical, yet the model bench's Y matrix of the stage, taken through 1 F ports, moved by up to 1.6% (gate capacitance 85.4 against 81.9 fF), and the model's gain error at typical went from 0.09 to 0.01 dB and its greatest abs S11 difference from 4.15 to 4.63 dB (`bash .ci/run` at commits f7b5290 and da05c25). A 1 F port has 4e10 S of admittance at 6.85 GHz, so the port currents carry the solver's rounding. The model rows therefore hold about 0.1 dB of numerical noise, which their limits leave room for. The ports were not changed in this work.

**Rows counted as schematic because of the kit's buffers.** The deck benches (startup, powerdown, wake) read the kit's buffers between the controller and the analog cells from their schematics, so signoff labelled those rows "met on the schematic". The buffers now take the kit's own layout (sg13g2_stdcell.gds) in the models configuration, and every row there is simulated from an extraction.

## Receiver figures

The notes in this section come from the extraction of all five cells. Runs named `signoff sim` are `signoff sim signoff/bedside_balun.toml BENCH --corner CORNER --samples 0` on the tree of the commit given.

**Reverse isolation lost in the balance work.** The rf bench's new S12 row read -37.7 dB at typical, -37.3 dB at slow and cold and -37.4 dB at fast and cold (`signoff sim` of rf with the new rows on the tree of commit 63a8901), against -50.7 dB at typical with the tree of commit 2340483 in the same bench. S12 rises at 6 dB an octave, so a capacitance sets it. An AC run of the rf deck with a differential current into the outputs showed the path: OUTN reaches IN through M4's Cgd (seven 20 um units, about 70 fF), IN reaches X through Cc, and X reaches G through the feedback Rf and Cf, which the match needs. C9, from IN to OUTP, had cancelled most of M4's Cgd for a differential output, and it was taken out in the second balance attempt. With an ideal capacitor from IN to OUTP in a copy of the typical deck (not kept), S12 read -42.6, -44.5, -46.9 and -55.5 dB at 20, 25, 30 and 40 fF, and the phase error 2.4, 3.2, 4.0 and 5.7 degrees. C9 feeds IN into OUTP and M4's Cgd feeds IN into OUTN, so the pair cancels in the differential output and adds a common mode, which the phase and amplitude of each output see. With C9 drawn at 30 fF the rf bench read S12 of -47.6, -45.1 and -50.1 dB at typical, fast and cold, and slow and cold, but the low-power phase error at slow and cold rose to 10.9 degrees, over its limit (`signoff sim` of rf_lp on the working tree after commit 63a8901). C9 and C10 were then swept together with ideal capacitors in copies of the decks (not kept). Less C10 on OUTN lets OUTN lead again and pulls the phase error down, at the cost of amplitude balance. C9 of 28 fF with C10 of 45 fF gave S12 of -43.6 dB at fast and cold and 7.6 degrees in low-power mode at slow and cold, and both are drawn (cap_cmim 4.27 um and 5.41 um). In run `bash .ci/run` at commit 03e04c9 (R2 lengthened as well, see below, and the Z matrix in 25 MHz steps) the drawn cells read S12 of -43.7 to -48.6 dB at the five corners, the low-power phase error 7.21 degrees at slow and cold, and the imbalance 0.95 to 2.28 dB in full mode. The 1 dB balance aim is now missed at four corners, which the stretch row prints.

**Group delay within channel 1.** The group delay falls from about 80 ps at 3.1 GHz to 53 to 64 ps in mid-band, so its change is greatest in channel 1 (3244.8 to 3744.0 MHz). With C9 back it read 9.91 ps at fast and cold against the 10 ps row (commit 7fb4f0a), and `make crossings` read 10.23 ps in full mode and 10.17 ps in low-power mode at slow transistors with low-resistance passives, 1.08 V and -20 C (commit a4b4d44). Splitting the fast, cold deck at G, X and the balun's input showed that the stage's transfer from G to X carries it (54 ps at 3.3 GHz against 42 ps at 3.7 GHz), through the load's resonance below the band. Copies of the deck at fast and cold with one part changed (not kept) gave:

| Change | Change within channel 1 | abs S11, greatest | Least gain | Flatness |
|---|---|---|---|---|
| as drawn (R2 111 ohm) | 9.91 ps | -10.87 dB | 10.31 dB | 1.63 dB |
| L5 3.6 or 4.4 nH (from 4.0) | 9.66 or 9.93 ps | -11.05 or -10.70 dB | 10.35 or 10.26 dB | 1.35 or 1.83 dB |
| L6 2.0 nH (from 1.85) | 9.92 ps | -10.58 dB | 10.46 dB | 1.39 dB |
| Lg 1.3 nH (from 1.2) | 9.94 ps | -10.62 dB | 10.16 dB | 1.76 dB |
| Cin 58 or 64 um wide (from 52.1) | 9.67 or 9.48 ps | -10.89 or -10.90 dB | 10.30 dB | 1.71 or 1.77 dB |
| Rf 2.0 or 2.6 um long (from 2.24) | 9.49 or 10.48 ps | -10.61 or -10.99 dB | 9.63 or 11.12 dB | 1.96 or 1.23 dB |
| R2 1.0, 1.6, 1.75 or 2.0 um long (from 1.44) | 15.66, 8.50, 7.40 or 5.94 ps | -11.11, -10.45, -10.09 or -9.56 dB | 9.65, 10.37, 10.43 or 10.51 dB | 1.93, 1.70, 1.80 or 2.00 dB |

R2 damps the resonance and is the only strong lever, and it costs match. At slow and cold, where S11 is worst, R2 of 1.6 um read -9.34 dB and of 1.75 um -8.98 dB (against -9.46 dB), and at typical -9.78 and -9.42 dB (against -10.21 dB). R2 is drawn 1.6 um long (121 ohm), which gives the row 1.5 ps of margin and leaves 1.34 dB on S11. The specification's -10 dB stretch target for S11 is then missed at typical. Channel 14 (9734.4 to 10233.6 MHz) lies wholly in the band and is counted with the others.

**Power-down entered from operation.** The powerdown bench now brings the supply up with PD low, raises PD at 5 us and reads the current and the held nodes at 25 to 26 us. In run `bash .ci/run` at commit 22a3e61 every node sits at its level at all five corners. With VB's pull-down left out, VB sits at 0.182, 0.308, 0.202, 0.175 and 0.125 V at typical, slow and cold, slow and hot, fast and cold and fast with high-resistance passives, and the supply draws 0.70 uA at typical, so pd_current alone would pass there. With VC's hold left out, VC sits at 49, 255, 24, 73 and 6 mV. The node row catches both at every corner (the faults' runs in the same CI run). The bench's own check withholds the row's figure if the stage did not carry between 3 and 12 mA before PD rose, and the wake deck reads its long wake-up as the segment's length in that case.

**Third-order products at the solver's tolerance.** At -30 dBm a tone the products are about 0.13 mV against 48 mV of fundamental. On the tree of commit 63a8901, before C9 returned, with the project's reltol of 1e-4 the linearity bench read an IIP3 of -4.17 dBm at typical, with 1e-5 -4.30 dBm and with 1e-6 -4.27 dBm (tones deck 95, 141 and 225 CPU s), and the slope passed in all three (2.97 at 1e-4). The tones deck runs at 1e-5. The search and the .ac run in a deck of their own, because the tones' grid of 4 ps breakpoints would hold every strobe of the search to that step.

## Real-number model

The model (model/bedside_balun_model.sv) solves the stage's gate and X nodes for the source, the gate and source coils, Cgs, the feedback branch, the cascode and the two-resonance load, then multiplies by the balun's coupling and gm R with its output pole. Its parameters are measured at each corner by the model bench (benches/model.py) on the blocks alone, with the drawn cells extracted. The stage's Y matrix at RFIN, LGIN, G, S and X is taken at 6.85 GHz with 1 F ports and 1 H bias tees that carry DC through the coils' own resistance. The load and each coil are driven alone. gm at every code comes from two DC sweeps of the code with the gate stepped by 1 mV, scaled to the AC value at the trim code (DC over AC 0.991 to 0.999 at the five corners, extraction, `make records` at commit 8dc290b). The comparator's currents for every code come from the core with the replica and the reference mirror both held at the comparator's threshold.

**Gain 0.9 dB high.** The first fit took X's admittance from the Y matrix's row sum, less the body term through the cascode. That moved the residual of the S-to-X coupling (about 3 mS at 6.85 GHz) into X's own admittance, and X swings about twenty times more than S, so the model's mid-band gain read 12.20 dB against the transistors' 11.16 dB at typical (a Python prototype of the fit on the model bench's block runs at typical, extraction). X's admittance is now y_XX less the feedback branch, and the source's own admittance is y_SS plus y_SG, which put the error at 0.07 dB (same prototype, and the model bench at typical). The real part of the gate current that v_gs drives (0.53 mS, the Miller share through the cascode) is kept too.

**Icarus limits.** Icarus 13 has no unpacked structs, and a case statement on a string variable compared the wrong widths at run time, so every parameter landed in the last name read. Complex values are a small class, and the table is read by one if-else chain that a macro writes out.

**A per-code gain row that physics does not promise.** A row that asked the model's mid-band gain to rise at every code step was tried as the model's own row. At slow process and 85 C the gain flattens at the top codes (0.007 dB a step from code 30 to 31, model, `make records` at commit 8dc290b), because the match moves as gm grows, so the row would hold the design to something it need not do. The row was dropped. The least step is still printed and recorded, and the model's fault is a slip in the RF path's assembly instead (see the design review, case M1).

**S11 at the top of the band.** The model's abs S11 follows the transistors within 1.3 dB below 10 GHz, but near 10.6 GHz, where the transistors match deepest, the model's match is 3.9 to 4.6 dB shallower at three corners (for example -15.6 dB from the model against -20.3 dB from the extracted transistors at fast transistors, high-resistance passives, 85 C, `make records` and the rf bench on the tree of the modes), because the cascode and the balun are each fitted with one pole. The stretch row model_s11 (2 dB) is missed there. The gain at the middle of the band, which the specification's row judges, agrees within 0.1 dB at every corner (`bash .ci/run` at commit 401f6d8).

**Low-power mode in the model.** In low-power mode the model swaps six parameters for their low-power values: X's own conductance and capacitance, the coupling through Cc, gm R, the balun's output pole and its noise. The model bench drives X once more with LP high at the end of its block deck, and that column replaces X's column of the full-mode Y matrix; a trial fit of all five ports with LP high moved no other stage parameter by more than 0.2%. At typical the balun's gm R falls from 1.591 to 1.159 and X's conductance from 355 to 252 uS (`make records` on the tree of this change). The transistors' side runs AC and noise with LP high at the same code, and two strobes at the code and the code above, with LP held high at the trim conditions, confirm that the trim code does not move with the mode.

**Search stopped at its first step.** At fast transistors, high-resistance passives and 85 C the model bench's search, and the rf bench in low-power mode at fast, 1.32 V and -20 C, stopped at the first step of a trial's transient ("timestep too small" at the supply's branch or at a node of the comparator's divider), after an operating point that Sparse reached only by stepping. Setting the latch's starting state got one trial through and the next one failed. The search now runs on KLU, which crosses both, and the decks go back to Sparse after it for the AC and noise runs, because KLU breaks .noise. Every full-mode figure of the rf and model benches at typical came out the same.

**Model's comparator one code early at typical.** Since the comparator's pin switch and the cascode bias's move to VP, the model's comparator, whose currents come from the core with the replica and the reference mirror held at the threshold, flips at code 15 at typical, where the transistors' search and the controller give 16. The flip lies within a fraction of a step of code 16 there. The other four corners agree (`make records`).

## Controller flow

The controller goes through the kit's OpenROAD flow (flow/run.sh) with the slow and fast Liberty corners in one run and a 5% derate on cells and nets. The script times the routed design with its own OpenSTA step on the final database and parasitics, one corner at a time.

**Reset without an input delay.** With only a bound on its release, check_setup reported rst_n as an input with no delay. It has a zero input delay now, and its release is bounded at 10 ns with no hold check, so the worst setup slack (8.61 ns on the routed layout, `bash .ci/run` at commit 401f6d8) belongs to that bound and clocked paths keep tens of ns.

**Files written where make runs.** The flow's last stage writes and removes a capacitance file in make's working folder, so the script runs make inside its own work folder to leave the installed flow untouched.

**Flow run inside its bench's folder.** The flow bench ran the flow in its own run folder, which every signoff run empties, so the routed block could not be used by anything else, and the pin placer spread the pins over all four edges (CODE pins among the tester's on the north edge, one on the east). make now builds the flow once into build/flow (`make flow`, before any configuration runs) and the bench reads the reports there. The die is fixed at 142.8 um square with a 107.8 um core, and flow/pins.tcl puts CODE[4:0] in the DAC's order with STROBE, TEST_EN and CMP on the north edge and the tester's pins in order on the south edge, all on Metal4 and 4.32 um apart. The slacks moved from 9.22 and 0.127 ns to 9.23 and 0.127 ns, with no routing violation (`make flow` at commit 03e04c9 with the new configuration).

**Synthesis clock period.** The flow reads the synthesis clock from the SDC with a pattern that knows only `set clk_period` or a literal period, and any other variable name synthesised against a 0 ps clock, so the SDC keeps that name.

## Assembled macro

The macro's top cell is drawn by layout/bedside_balun.tcl, which reads the five leaf GDS files, the kit's standard cells and the flow's GDS (all read-only, so each is written back as it was read), places them and joins their pins with straight straps. The outline is 705 by 456 um. The RF path runs from the south edge to the north edge: the stage sits 16 um above the south edge with RFIN, LGIN, G, S and S's VSS return going straight down, X leaves Cc's TopMetal1 pad and runs down over the VSS return, and the load stands east of the stage with A below it. The balun, turned so that its input faces the stage and its outputs face north, takes OUT on a TopMetal2 strap onto its input plate, and OUTP and OUTN leave on equal Metal5 runs that spread 1 um each way onto TopMetal1 up to the north edge. The bias generator fills the north-west, with its pins facing south onto a channel between it and the row of controller, buffers and comparator. The controller sits in the south-west corner with its tester pins straight down to the south edge and its analog pins facing the channel, where each buffer stands over its controller pin. The buffers' outputs climb to the bias generator's pins on one Metal2 level each, stepping up from west to east, so that no two straps meet. VB, VREP and TEST_EN cross the stage on its free Metal5 column between Cin and Cc, because their pins lie between LGIN and G, and ITAIL runs round the balun's west side to its pin. No logic strap crosses RFIN, LGIN, G, S, X, OUT or the outputs. TRIM_IREF runs down over the comparator to the south edge.

VDD and VSS run as two 5 um rings, VDD outside, on TopMetal2 across and TopMetal1 up, with four TopVia2 at each corner. The bias generator and the comparator take their supplies from two TopMetal2 trunks over the bias generator, which has no metal above Metal3, and the controller from TopMetal2 straps onto its own rings where it has no TopMetal2. VSS reaches the south edge on a TopMetal1 tab and on S's return. layout/macro_netlist.py writes the macro's netlist for LVS from the cells' xschem netlists and the flow's Verilog, each kit cell with VDD and VSS added (the flow's netlist has none), and layout/views.sh gathers the GDS, the LEF and the Touchstone files.

**S strap's inductance.** Magic extracts no inductance, so S's run from the stage's S track to the macro's edge (26.9 um of Metal4, 14 um wide) is estimated as a loop with the VSS return beside it (20.4 um wide, 19.5 um centre to centre) from Ruehli's partial inductances of two bars (rfextract/strap.py): 12.48 pH, a quarter of Ls. The rf bench adds it to the source coil at typical and at slow, 1.08 V and -20 C (rows strap_s11 and strap_gain), and the macro bench adds it to Ls. Before the strap was drawn, the strap rows added 50 pH at typical alone as a sensitivity.

**Via boxes of 0.2 um.** LVS found all nine buffer inputs open, because Magic puts no cut in a via box of exactly 0.2 um square and the stacks onto the buffers' A pins were empty. A 0.26 um square box then grew the via's Metal1 0.015 um past the pin, 0.165 um from the cell's own Metal1 (M1.b). Each box is now 0.3 by 0.2 um laid along its pin (0.2 by 0.26 um on the larger buffer), which keeps the Metal1 on the pin.

**X strap short of its pad.** X's TopMetal1 strap ended under Cc's plate, 7.5 um below it and east of the stage's X pad, so it met no X metal, and LVS found X's port without the cascode's drains, Rf and Cf. A TopMetal1 bridge now joins the strap to the X pad.

**Wide metal made by a strap.** One 20.4 um Metal4 strap under the stage's VSS pin turned the pin's pad into wide metal, 0.27 um from Rrep's terminal above it (M4.f, 0.6 um). The return runs as four 4.5 um fingers. The bias generator's VSS strap was 0.05 um narrower than its via stack's pad, a notch on TopMetal2 (TM2.b), and now takes the pad's width.

**VREP at the tester's current.** VREP first ran on 0.4 um of Metal2 with three vias at each end, which the tester's 2.05 mA would have run at 5.1 mA/um. The table below was written from the GDS, which showed it, and VREP now runs 3 um wide with 18 vias a level at each end.

**Operating point of the whole macro.** With the controller as transistors, the default solver stayed in gmin stepping for over 12 minutes at typical without an answer. KLU converged in under two minutes with gmin stepping or with source stepping, to the same least gain (10.76 dB without the strap estimate) and supply currents 0.05 mA apart (scratch decks on the macro's extraction, not kept). The macro configuration runs with KLU and source stepping (gminsteps=0), which ramps every source as a supply would, and the bench takes 56 s.

## CPU time

Times are one thread, from `signoff sim signoff/bedside_balun.toml BENCH --corner CORNER --samples 0` with /usr/bin/time, taken while other runs shared the machine. The last column is every cell extracted with the fingers of the stage, the balun, the bias generator and the comparator merged, at typical (tree of commit da05c25); the one before it has only the bias generator's and the comparator's merged (tree of commit f7b5290).

| Bench | CPU time, schematic (first cut) | CPU time, core extracted, with the modes | CPU time, every cell extracted, two cells merged | CPU time, every cell extracted, four cells merged |
|---|---|---|---|---|
| rf | 41 s | 132 to 147 s | 129 s | 34 s |
| rf, one mismatch sample | | about 100 s (slow, 1.08 V, -20 C) | | 21 s (slow, 1.08 V, -20 C, from `make mismatch`) |
| rf_lp | | 126 s | 145 s | 35 s |
| chip | 212 s | 419 s | 481 s | 163 s |
| trim | 174 s | 204 s | 268 s | 80 s |
| model | | 145 s | 170 s | 43 s |
| startup | 43 s | 72 s (slow, 1.08 V, -20 C) | 81 s | 30 s |
| startup_slow | 58 s | 54 s (slow, 1.08 V, -20 C) | 60 s | 25 s |
| powerdown | | 23 s a corner | 33 s (511 s with no cell merged) | 17 s |
| wake | | 71 s | 88 s | 33 s |
| balun_alone | under 1 s | under 1 s | 4 s | 2 s |
| rf on the stage's resistance extraction (make density) | | | 142 to 349 s a corner | |

The whole run was re-costed bench by bench before the linearity bench went in, from the run folders of `bash .ci/run` at commit 462762d, and again at commit 22a3e61 with the receiver figures. Each corner and sample of a bench is one single-threaded ngspice run, so the time from its folder's first file to its last stands for its CPU time (`python3 benches/run_times.py build/signoff/bedside_balun build/signoff/bedside_balun_core`). A fault's corners run side by side after its build, so its span is wall time.

| Bench or fault | Runs | Seconds, commit 462762d | Seconds, commit 22a3e61 |
|---|---|---|---|
| rf | 5 corners and 20 mismatch samples | 656 | 654 |
| chip | 5 | 756 | 617 |
| trim | 5 | 364 | 302 |
| linearity | 2 | | 252 |
| model | 5 | 194 | 161 |
| core (analog configuration) | 3 | 103 | 104 |
| startup | 5 | 97 | 81 |
| flow | 1 | 88 | 77 |
| rf_lp | 3 | 77 | 66 |
| wake | 3 | 61 | 65 |
| startup_slow | 5 | 69 | 61 |
| powerdown | 5 | 40 | 47 |
| rules, logic, balun_alone | 11 | 14 | 12 |
| every bench | | 2518 | 2500 |
| fault series_coil_to_supply, wall | | 195 | 187 |
| faults cascode_bias_on_gate_line, vc_hold_missing and vb_hold_missing, wall | | 67, 70 and none | 77, 60 and 59 |

The chip and trim benches read shorter at commit 22a3e61 with no change to either, so a span moves by a few tens of seconds with the machine's load. The linearity bench costs about 125 s a corner, most of it in the tones deck at a reltol of 1e-5, and the powerdown bench 5 us more of operation a corner. The whole of `bash .ci/run` on a clean clone at commit 22a3e61 took 10 min 45 s and 51 CPU minutes (3004 s user, 38 s system) on 8 cores, against 50 CPU minutes (2973 s user, 42 s system) at commit 462762d. At commit 03e04c9 the rf bench takes its Z matrix in 25 MHz steps from 0.1 to 30 GHz (1197 points, for the Touchstone view and S12) instead of 40 points a decade, and the whole run took 11 min 39 s and 54 CPU minutes (3196 s user, 43 s system). Nothing was cut.

The whole of `bash .ci/run` on a clean clone at commit f7b5290, with every cell extracted and the bias generator and comparator merged, took 201 CPU minutes (12065 s user, 89 s system) without reaching the analog configuration, over the 180 minute budget. With the stage and the balun merged as well, the whole run at commit da05c25 took 12 min 25 s and 48 CPU minutes (2817 s user, 38 s system) on 8 cores, while `make mismatch` shared the machine. Its spec check ran 451 s and its faults check 196 s of wall time in the models configuration. Nothing was cut from CI.

With the assembled macro and its configuration, the whole of `bash .ci/run` on a clean clone at commit 3862517 took 12 min 44 s and 51 CPU minutes (3044 s user, 41 s system) on 8 cores. The macro configuration's bench took 35 s at typical, its DRC 23 s, its LVS and extraction 12 s each and its fault 21 s of wall time, and `make macro` draws the top cell in about 9 s. The flow bench reads the flow's reports in under a second, since make builds the flow once before the configurations run. Every bench together took 2416 s (benches/run_times.py on that run's folders). Nothing was cut.

Earlier runs: on the drawn core with the modes, `bash .ci/run` at commit 86f5d0c took 31 min 35 s and 155 CPU minutes (9198 s user, 121 s system). The modes added rf_lp at three corners, the power-down deck at five, the wake deck at three, the model's low-power fit, three faults of the modes and nine cheap logic faults, paid for by cuts that left the figures as they were: the chip bench's tones at 3.1, 6.9 and 10.6 GHz (a 10 ns common period), the trim bench's sweep over the controller's code and two codes on each side, KLU for the searches, 5 and 50 ns print steps in the start-up decks and 10 ns in the wake deck, and the tail-capacitor fault caught by balun_alone.
