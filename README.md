# bedside-balun

bedside-balun is a 3.1 to 10.6 GHz ultra-wideband low-noise amplifier with a single-ended 50 ohm input and a balanced output into a mixer (150 fF per side). It is a hard macro on IHP SG13G2 at 1.2 V for the UWB link and ranging receiver of a wearable patch.

A cascode common-source stage is matched by two feedback paths at once: inductive source degeneration matches the upper band, and a shunt-series feedback resistor matches the lower band. A two-resonance load (a shunt coil against the output capacitance, plus a series RLC branch) flattens the gain with no second stage and no current reuse. A differential-pair active balun turns the stage's output into a balanced pair. A constant-gm bias with a 5-bit current DAC sets the input device's current, and the trim code is found once in production by a StrongARM comparator and a successive-approximation controller. Besides full operation the macro has a low-power mode, which cuts the balun's tail to 38/64 of full, and a power-down that turns every current off and wakes within a defined time. The topology follows "Feedback ultra-wideband amplifier with unbalanced input and balanced output" (E. V. Balashov, A. S. Korotkov), section "Inductively degenerated common-source amplifier with shunt-series feedback and two resonance load circuit".

```
                 VDD                           VDD      VDD
                  |                             |        |
                 L5                            R3       R4
                  |                             |        |
 RFIN --Cin--Lg--+--M1/M2 cascode--X--Cc--> M4 gate     M5 gate (AC ground)
  (50 fF pad)    |            |    |            \        /
                 +--Cf--Rf----+    L6--C1--R2--VSS  tail M6
                 M1 source--Ls--VSS               OUTN = M4 drain, OUTP = M5 drain
                                                  C9 from M4 gate to OUTP, C10 from OUTN to VSS

 bias_gen: constant-gm core, start-up, 5-bit DAC --> bias device (VB) --> M1 gate through 10 kohm
           power-down holds (PD), tail steering (LP)                 --> replica, cascoded like M1
 trim_comparator: tester reference mirror into VREP, StrongARM, SR latch --> trim_ctrl (SystemVerilog)
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| Cascode stage | xschem/lna_stage.sch | M1 (12 units), cascode M2, Rf and Cf, gate resistor, Cin, Cc, the trim replica and its cascode |
| Two-resonance load | xschem/lna_load.sch | series C1 and R2 |
| Active balun | xschem/lna_balun.sch | M4 and M5 (7 units each), loads R3 (on OUTP, the longer) and R4, C9 from IN to OUTP against M4's Cgd, C10 on OUTN, tail M6 and its mirror |
| Bias generator | xschem/bias_gen.sch | constant-gm core, start-up, 5-bit steering DAC, bias device, balun tail reference with its low-power steering, power-down holds |
| Trim comparator | xschem/trim_comparator.sch | reference mirror and its pin switch, threshold divider, StrongARM, SR latch |
| RF path | spice/lna.spice | stage, load, balun and the four coils |
| Analog core | spice/core.spice | RF path, bias generator, comparator and the kit buffers from the controller and the mode pins |
| Macro | spice/bedside_balun.spice | analog core and the controller in d_cosim |
| Trim controller | rtl/trim_ctrl.sv | asynchronous clears with a release synchroniser, wake-up wait, SAR search, check strobe, TRIM_ERR, fused code path |
| Drawn cells | layout/lna_stage.tcl, layout/lna_load.tcl, layout/lna_balun.tcl, layout/bias_gen.tcl, layout/trim_comparator.tcl | one Magic Tcl script a cell, on the kit's device generators and the shared procs in layout/draw.tcl, each checking its order lists (layout/order.tcl) before it draws |
| Assembled macro | layout/bedside_balun.tcl, layout/macro_netlist.py | the top cell: the five cells, nine kit buffers and the controller's routed block joined by straight straps, with its rings, pins and LEF; and its transistor netlist for LVS, the controller written as kit cells with VDD and VSS |
| Real-number model | model/bedside_balun_model.sv | gain, abs S11 and noise figure against frequency, trim code and mode, and the comparator's decision at every code, from a table of parameters for one corner |
| Controller flow | flow/ | the kit's OpenROAD flow on the controller, with slow and fast corners and a 5% derate |

The coils are lumped, with a series resistance that gives a Q of 8 at 6.85 GHz (spice/coil.spice), and stay outside the drawn core: Lg 1.2 nH, Ls 0.05 nH, L5 4.0 nH and L6 1.85 nH. The bias generator's and comparator's schematics are edited in xschem like the other cells, with each device's reason in a note beside it.

Every analog cell is drawn (picture below, written by layout/plot_layout.py with `make picture`), and every row is simulated on their extraction, which Magic makes with capacitance only. The kit's buffers between the controller and the analog cells take the kit's own layout. Magic lists every finger as its own transistor, so `make extracted` merges the identical parallel fingers of the bias generator and the comparator into one device with m (layout/merge_fingers.py), which keeps every capacitor and gives the same figures in a fraction of the time. In the stage array the replica's four units sit among M1's twelve (D M R M M M R M M M M R M M M R M D), with M2 and the replica's cascode mirrored above them. The balun's pair is a common-centroid row of seven units a side with dummies, R3 and R4 are four interleaved segments each, and M6's row lies directly under the pair with M7 at its centre. In the bias generator MN2's four units stand two on each side of MN1, MP1 and MP2 are interleaved, the DAC's unit cells form one common-centroid row on the gate line VPD with MD4's sixteen around the centre and MF at both ends, and the tail reference's switched units are interleaved with its fixed ones. In the comparator the StrongARM's pairs are common-centroid with mirrored halves and the reference mirror's units are interleaved with dummies. A ptap ring or row keeps every N+ area within 20 um of a tie, and the supply and tail straps carry their current within the kit's limits (doc/design_notes.md, section Every block drawn).

![Drawn cells](layout/core.png)

The assembled macro (`make macro`, apart from `make layout`) is 705 by 456 um. The RF path runs from RFIN and the coil pins on the south edge to OUTP and OUTN on the north edge, and the controller and buffers sit in the south-west corner behind the bias generator. The datasheet gives its pin map.

![Assembled macro](layout/macro.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, driven from 50 ohm |
| OUTP, OUTN | output | balanced output into the mixer, 150 fF per side |
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| PD | input | power-down, active high: every current off, the controller cleared |
| LP | input | low-power mode, active high: the balun's tail at 38/64 of full |
| TRIM_IREF | input | tester reference current (2 mA sunk by the tester), test mode only |
| TEST_MODE | input | enters the trim |
| TRIM_CLK | input | tester clock for the controller, 10 MHz |
| RST_N | input | asynchronous reset of the controller, active low |
| FUSE[4:0] | input | fused trim code, taken by the DAC whenever TEST_MODE is low |
| TRIM_CODE[4:0] | output | code found by the controller |
| TRIM_DONE | output | the code is valid (cleared at once while TEST_MODE is low, PD is high or RST_N is low) |
| TRIM_ERR | output | the flip lies outside the DAC's range |

The trim code is the largest code at which the comparator reads the replica's current below the reference. RST_N low, TEST_MODE low and PD high each clear the controller at once, and it is released on rising edges of TRIM_CLK. It then waits 21 cycles for the bias to wake and holds each trial's code for three whole cycles before it strobes, so a conversion takes 46 cycles (4.6 us at 10 MHz).

## Modes

| Mode | PD | LP | What changes |
|---|---|---|---|
| Full | 0 | 0 | every row of the specification |
| Low power | 0 | 1 | the bias generator steers 26 of the tail reference's 64 units into a dump diode, so the balun's tail falls to 38/64; the stage, the replica, the DAC and the trim code do not change |
| Power-down | 1 | either | the bias generator holds VP, VPD and VC at VDD and VN, VB and ITAIL at VSS, opens the start-up's and the cascode bias stack's paths, and the controller holds TEST_EN low |

The RF rows of the specification are held in low-power mode too, with the specification's limits, by rows of the project's own. The wake-up after PD falls is measured to the last moment at which the stage's or the supply's current lies more than 2% from its final value.

## Results

Every figure below comes from `signoff run` on both configurations as `bash .ci/run` ran it on a clean clone at commit da0e04b, in 13 min 32 s and 57 CPU minutes (3390 s user, 51 s system) on 8 cores, with the controller's flow built once by make before the configurations ran. The run at commit 03e04c9 gave every figure to the printed digit but the controller's slacks (9.22 and 0.127 ns before the die and pins were fixed), and the runs at commits 22a3e61 and 66af549 gave them all but abs S12 as well, which they took from a Z matrix at 40 points a decade instead of 25 MHz steps (up to 0.35 dB lower). Every analog cell is simulated from its extraction (capacitance only, identical parallel fingers merged), and the kit's buffers from the kit's own layout, so every row is judged on the extraction. Every bench feeds VDD and VSS as ideal rails at the macro's pins, because the package model and the macro's decoupling are not built yet (signoff/pending). The model's rows compare the model with the extracted transistors at the same corner and trim code. The rows from the group delay down are the receiver's figures, which the project holds as rows of its own.

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| abs S11, greatest in band (dB) | at most -8 | -9.78 | -9.34 | -9.56 | -10.45 | -9.65 |
| voltage gain, least in band (dB) | at least 6 | 11.25 | 10.17 | 11.35 | 10.37 | 11.92 |
| flatness (dB) | at most 3 | 1.61 | 1.12 | 1.23 | 1.70 | 1.56 |
| noise figure, greatest in band (dB) | at most 7.5 | 4.90 | 4.91 | 5.73 | 4.67 | 5.32 |
| phase error (deg) | at most 10 | 1.15 | 1.90 | 1.94 | 1.50 | 3.48 |
| mu, least from 0.1 to 30 GHz | at least 1 | 1.222 | 1.193 | 1.200 | 1.246 | 1.208 |
| whole macro, least gain of three tones (dB) | at least 6 | 11.45 | 10.27 | 11.47 | 10.48 | 12.10 |
| supply power (mW) | at most 20, at tt | 18.53 |  |  |  |  |
| trim code, controller against sweep (LSB) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| controller's TRIM_ERR | at most 0 | 0 | 0 | 0 | 0 | 0 |
| start-up on a 1 us ramp (us) | at most 5 | 1.13 | 1.17 | 1.26 | 1.13 | 1.05 |
| start-up after a 100 us ramp (us) | at most 5 | 0 | 0 | 0 | 0 | 0 |
| replica's current density over M1's | 0.99 to 1.01 | 0.9938 | 0.9959 | 0.9959 | 0.9968 | 0.9929 |
| the balun's own phase error (deg) | at most 10 | 1.15 | 1.93 | 1.92 | 1.38 | 3.75 |
| model's gain at 6.85 GHz less the transistors' (dB), model | at most 1 | 0.01 | 0.01 | 0.00 | 0.01 | 0.00 |
| the same in low-power mode (dB), model | at most 1 | 0.02 | 0.02 | 0.00 | 0.01 | 0.00 |
| low-power abs S11, greatest in band (dB) | at most -8 | -9.79 | -9.38 | -9.67 |  |  |
| low-power voltage gain, least in band (dB) | at least 6 | 8.74 | 7.50 | 9.17 |  |  |
| low-power flatness (dB) | at most 3 | 1.64 | 1.14 | 1.25 |  |  |
| low-power noise figure, greatest in band (dB) | at most 7.5 | 5.32 | 5.52 | 6.15 |  |  |
| low-power phase error (deg) | at most 10 | 4.17 | 7.21 | 3.57 |  |  |
| low-power mu, least from 0.1 to 30 GHz | at least 1 | 1.215 | 1.189 | 1.194 |  |  |
| supply current in power-down, analog core and its buffers without the controller (uA) | at most 1, at tt | 0.121 | 0.004 | 0.358 | 0.057 | 3.795 |
| held nodes off their power-down level | at most 0 | 0 | 0 | 0 | 0 | 0 |
| wake-up after 20 us of power-down (us) | at most 2 | 0.30 | 0.43 | 0.44 |  |  |
| wake-up after a 100 ns PD pulse (us) | at most 2 | 0.27 | 0.38 | 0.38 |  |  |
| supply settling after LP changes (us) | at most 1 | 0.071 | 0.093 | 0.083 |  |  |
| stage's current shift while LP changes (%) | at most 2 | 2.9e-05 | 3.2e-05 | 2.2e-05 |  |  |
| supply power in low-power mode (mW) | at most 15, at tt | 14.65 |  |  |  |  |
| controller's worst setup slack, slow and fast libraries (ns) | at least 0 | 9.23 |  |  |  |  |
| controller's worst hold slack, slow and fast libraries (ns) | at least 0 | 0.127 |  |  |  |  |
| controller's routing violations | at most 0 | 0 |  |  |  |  |
| group delay change within a channel (ps) | at most 10 | 6.33 | 4.62 | 4.66 | 8.50 | 4.68 |
| group delay change over the band (ps) | at most 30 | 19.55 | 16.21 | 16.67 | 24.27 | 16.86 |
| abs S12, greatest in band (dB) | at most -40 | -45.8 | -47.9 | -48.6 | -43.7 | -46.9 |
| IIP3, two tones at 5.25 and 5.875 GHz (dBm) | at least -10 | -4.64 | -6.45 |  |  |  |
| low-power group delay change within a channel (ps) | at most 10 | 6.28 | 4.58 | 4.59 |  |  |
| low-power group delay change over the band (ps) | at most 30 | 19.51 | 16.08 | 16.43 |  |  |
| low-power abs S12, greatest in band (dB) | at most -40 | -45.9 | -47.9 | -48.7 |  |  |
| amplitude imbalance (dB), stretch | at most 3 | 1.16 | 1.84 | 2.28 | 0.95 | 1.46 |
| low-power amplitude imbalance (dB), stretch | at most 3 | 1.85 | 2.90 | 2.26 |  |  |
| output common mode over differential (dB), stretch | at most -20 | -29.4 | -25.4 | -23.7 | -31.0 | -27.0 |
| low-power output common mode (dB), stretch | at most -20 | -25.0 | -21.1 | -23.5 |  |  |
| macro_gain, least gain on the extraction of the whole macro, FUSE at 16 (dB); macro configuration, SIGNOFF PASS, on the tree of commit 4eb0d47 | at least 6, at tt | 10.68 |  |  |  |  |

The low-power rows run at typical and the two slow corners in CI, and `make records` runs the fast corners (doc/records/rf_lp_fast.txt). The IIP3 row runs at typical and at slow, 1.08 V and -20 C, where `make records` finds the least IIP3 of the five corners (doc/records/linearity.txt, on the tree of commit ff5d246, the same circuit): -4.64, -6.45, -4.94, -3.92 and -5.95 dBm in full mode and -6.05, -7.90, -6.03, -5.37 and -6.31 dBm in low-power mode at the five corners in the order of the table. The input P1dB at 5.5 GHz is -13.90, -15.58, -14.14, -13.30 and -15.28 dBm in full mode and -15.09, -16.86, -15.04, -14.50 and -15.46 dBm in low-power mode, against the project's aim of -20 dBm. The power-down current is limited at typical and printed at the other corners, where leakage grows with temperature and at fast process.

At slow process, 1.08 V and -20 C, all 20 fixed-seed mismatch samples of the CI run meet the S11 and gain rows with their own trim codes (the row asks for 19 of 20). `make mismatch` ran 100 samples on the tree of commit 804ec89, the same circuit (benches/mismatch/results.txt): all 100 pass, with codes 19 to 27, no TRIM_ERR, abs S11 no worse than -9.11 dB and least gain no lower than 9.73 dB. In the CI run, before trim, at the middle code 16, the same samples spread from -9.17 to -8.45 dB in abs S11 and from 8.99 to 10.11 dB in least gain. The controller's bench and reset test find no failure and no unknown output. The project's own measurement of all five cells puts the farthest N+ area 11.65 um from a substrate tie (LU.b allows 20 um), in the bias generator, and finds no spacing beside wide metal that breaks the kit's rule.

Of the stretch rows, the noise figure of 6 dB is met at every corner in full mode, and abs S11 of -10 dB only at fast and cold, because R2 was lengthened to steady the group delay (doc/design_notes.md, section Receiver figures). The outputs' amplitude imbalance is 0.95 to 2.28 dB in full mode and 1.85 to 2.90 dB in low-power mode, within the project's 3 dB aim, and the balance work's 1 dB aim is met only at fast and cold since C9 returned for reverse isolation. The output common mode stays below -20 dB in both modes (-21.1 dB at worst). The wake-up misses its 300 ns aim (0.30 to 0.44 us, set by M1's gate line through the 10 kohm gate resistor), and the low-power mode misses the 12 mW aim. With the S strap's estimated 12.5 pH added in series with the source coil, because Magic extracts no inductance, abs S11 is -9.54 dB and the least gain 11.20 dB at typical, and -9.20 and 10.13 dB at slow, 1.08 V and -20 C (`signoff sim` of the rf bench on the tree of commit 4eb0d47, every cell extracted).

The controller's slacks are timed on its routed layout at the slow and fast libraries with a 5% derate at 10 MHz, so they stand in the first column alone; the worst setup slack belongs to the 10 ns bound on the release of the asynchronous clears. The controller's bench also converts against the model's comparator at each corner's table. The model's abs S11 differs from the transistors' by up to 4.5 dB near 10.6 GHz, where its match is shallower (the datasheet, section "Model agreement"), above the 2 dB that the project aims at.

Every planted fault but one is caught: the ten controller slips by the logic bench, the tail capacitor by the balun's own phase error, the load's series coil returned to VDD by the model row, the start-up switch's polarity by the power-down current, and the two power-down holds left out by the held-node count. Without VB's pull-down, VB sits 0.13 to 0.31 V up 21 us after PD rose, and without VC's hold, VC sits at 6 to 255 mV, at the five corners. On the drawn bias generator, the cascode bias on the gate line slows the wake-up but no longer past the 2 us limit, so it stands in signoff/pending as a listed miss.

In the analog configuration all five cells pass the kit's DRC with no error and match their schematics in LVS, and core_gain reads 11.25, 10.17 and 10.37 dB at tt, slow and cold, and fast and cold on the extraction of all five. A DAC strap exchanged in the bias generator's layout fails LVS, and a load segment typed twice in the balun's order list stops the build at its order check. That configuration ends SIGNOFF PASS. The models configuration ends SIGNOFF OPEN, with the listed fault in signoff/pending. signoff/pending also holds the replica's density on the stage's resistance extraction with a tool: reason (`make density` on the tree of commit f7b5290 reads 0.957 to 0.961 there, because Magic gives Rrep's heads 1.41 and 1.24 ohm against the kit model's 0.22 ohm, and 0.990 to 0.993 with the kit's value, benches/density/results.txt).

The macro configuration ends SIGNOFF PASS (`signoff run signoff/bedside_balun_macro.toml` on the tree of commit 4eb0d47). The assembled macro passes the kit's DRC, LVS against its whole transistor netlist and the LEF check, and macro_gain, the least gain over the band on the extraction of the whole macro with FUSE at code 16 and TEST_MODE low, reads 10.68 dB at typical against the 6 dB limit, with the S strap's 12.5 pH added to Ls. Two CODE straps exchanged in the top script fail LVS.

The shortest benches, with the low-power, power-down and wake benches, were also run outside CI at the crossings of the ranges (`make crossings` on the tree of commit ff5d246, results in benches/crossings/results.txt). Every RF, start-up, trim, wake and receiver row holds there. The low-power gain at slow transistors with low-resistance passives, 1.08 V and -20 C is 6.70 dB, and the group delay changes by at most 8.72 ps within a channel. The analog core's power-down current without the controller (3.8 uA) and the low-power supply power (18.7 mW) at fast transistors with low-resistance passives, 1.08 V and 85 C read above limits that are set at typical only.

## Getting started

The project needs the `signoff` command, which is its sign-off: it runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45 with XSPICE and the Icarus co-simulation library (ivlng), Icarus Verilog 13 (the model uses its classes), xschem, Magic, KLayout, Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, scikit-rf, klayout and pytest.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, draws all five, extracts them, compiles the controller and runs the whole circuit at typical through the chip bench on the extraction: power-up, trim by the controller, then three tones with the fused code |
| `make test` | builds what `make sim` builds, the controller's routed block (`make flow`, into build/flow) and the assembled macro (`make macro`, into build/macro), runs the Python tests, then `signoff run` on every configuration in signoff/ |

Longer jobs stay outside CI. `make records` runs the model bench at every corner and writes the model's gain, abs S11 and noise figure in both modes for every code and frequency, with each corner's parameter table, to doc/records, runs the rf bench in low-power mode at the two fast corners (doc/records/rf_lp_fast.txt), and runs the linearity bench for IIP3 and P1dB at every corner in both modes (doc/records/linearity.txt; `python3 model/records.py --only linearity` runs that part alone). Failures are written there too. The controller's bench reads those tables, so run it again whenever a block changes. `make crossings` runs the shortest benches at the crossings of the ranges. `make density` runs the rf bench at the five corners with the stage extracted with wiring resistance, and the heads bench beside it (benches/density/results.txt). `make mismatch` runs 100 fixed-seed mismatch samples of the rf bench at slow, 1.08 V and -20 C (benches/mismatch/results.txt). The datasheet's plots are written by doc/plot_datasheet.py from the rf and rf_lp benches' run folders, which needs matplotlib as well.

`bash .ci/run` installs the Python packages and runs `make test`. signoff/bedside_balun.toml holds every row on the extracted core at five corners. signoff/bedside_balun_core.toml holds the drawn cells to the kit's DRC and to LVS against their schematics, with the core's own gain row at three corners. signoff/bedside_balun_macro.toml holds the assembled macro, flattened and extracted as one, to DRC, LVS, the LEF check and macro_gain. After `make test` and `make records`, `make views` gathers the macro's GDS and LEF and the Touchstone files of every corner and mode into build/views, and stops if one is missing. While you design, run one bench at one corner, for example `signoff sim signoff/bedside_balun.toml rf --corner tt --samples 0`.

## Benches

| Bench | Form | Figures |
|---|---|---|
| rf | benches/rf.py | trim search at 1.2 V and 27 C on the transistor comparator, then at the corner: abs S11, gain, flatness, noise figure, phase error, mu, amplitude imbalance, group delay within each HRP UWB channel and across the band (25 MHz steps), abs S12 and the output common mode, a Touchstone file of the macro's own network (RFIN, OUTP and OUTN at 50 ohm, 0.1 to 30 GHz, the coils in place and the pad and the mixer's loads taken out) checked against the band run within 0.05 dB, the figures at the middle code, each block's share of the output noise, and the mismatch verdict |
| rf_lp | benches/rf.py --mode low_power | the same in low-power mode, with LP held high through the trim and the measurement, and no mismatch samples |
| chip | benches/chip.py | the controller trims in d_cosim at 1.2 V and 27 C, then the macro runs at the corner with FUSE set to that code and reset never asserted: supply power, the controller's TRIM_ERR, and the gain of three tones at 3.1, 6.9 and 10.6 GHz in one 10 ns window |
| trim | benches/trim.py | the controller's code against a linear sweep of the comparator over that code and two codes on each side (a flip outside the window reads as 3 LSB) |
| powerdown | benches/powerdown.sp | the supply comes up with PD low and PD rises 5 us later: supply current 20 to 21 us after that, the held nodes' count more than 50 mV from their level, and the comparator's own current with EN and CLK low |
| linearity | benches/linearity.py | its own trim search, then two tones at 5.25 and 5.875 GHz at -30 and -20 dBm each: IIP3 from the larger third-order product, each product referred to the input through the gain at its own frequency, failing unless the product's slope lies within 2.7 to 3.3 dB/dB; with --compression the input P1dB at 5.5 GHz, and with --mode low_power either in low-power mode (both for `make records` only) |
| wake | benches/wake.sp | at code 16: PD raised 5 us after power-up and low 20 us later, a 100 ns pulse on PD, then LP high and low again: the wake-up times, the settling after each LP edge, the stage's shift while LP moves, and the supply power in both modes |
| startup, startup_slow | benches/startup.sp, benches/startup_slow.sp | settling of the input stage's current after a 1 us ramp (from its start) and a 100 us ramp (from its end) |
| logic | benches/logic.sh | the controller's self-checking bench and reset test in Icarus: the tester's order, every strobe's code, the flip placed at every code and beyond the range, check strobes answered against the search, TEST_MODE, PD and RST_N dropped at every cycle of a conversion with the clock running and stopped, and conversions against the model's comparator at each corner's table in doc/records |
| model | benches/model.py | block simulations at the corner (the stage's Y matrix at RFIN, LGIN, G, S and X, the load, the coils, the stage's and the balun's noise, gm at every code, and the replica and reference currents at every code), then the model in Icarus against the transistors: the mid-band gain error, and the abs S11 and noise-figure differences over the band |
| flow | flow/run.sh --figures | the routed controller that `make flow` builds once into build/flow (the kit's OpenROAD flow on a fixed 142.8 um die with its pins constrained to the north and south edges, then OpenSTA at the slow and fast corners): setup and hold slack and the router's violations |
| balun_alone | benches/balun_alone.sp | the balun's own gain at 3.1 and 10.6 GHz |
| core (analog configuration) | benches/rf.py | the least gain after trim, on the extraction |
| rules (models configuration, no corners) | layout/measure_rules.py | the farthest N+ from a substrate tie (LU.b) and the count of spacings beside wide metal that break the kit's wide-metal rule, measured on the GDS of all five cells |
| heads (make density) | benches/density/heads.py | the replica's density at a fixed gate voltage on the stage's resistance extraction, with Rrep's heads as extracted and at the kit's value |

The S-parameter, stability, noise-figure and tone extraction is in rfextract/ and is tested by tests/test_rfextract.py. The noise figure follows the IEEE definition with the source at 290 K, so the source resistor's noise, which ngspice gives at the simulation's temperature, is corrected. Benches read currents only through what the extraction keeps: the coils in spice/lna.spice, their own supply and reference sources, and an ammeter between the replica and the comparator in a copy of the core that the bench makes. Every operating point prints the stage's current and the balun's (with the bias generator's), and a bench fails when either lies outside half to twice its nominal value. The rule measurements are tested by tests/test_measure_rules.py on small GDS cases built in the tests. tests/test_layout_order.py feeds swapped order lists (tests/cases/order_swaps.txt) to copies of the layout scripts and checks that Magic stops with the check's message and writes no GDS.

## Documents

- doc/design_review.rst: the cases found in the plan and where each is covered.
- doc/datasheet.md: the macro's user guide, with its electrical table, plots and the trim procedure.
- doc/design_notes.md: the failures met in design, with their causes and fixes, and the benches' CPU times.
- doc/records: the model's tables at every corner, code, frequency and mode, the fast corners of the low-power mode, and IIP3 and P1dB at every corner in both modes, written by `make records`.
- benches/crossings/results.txt, benches/density/results.txt and benches/mismatch/results.txt: the runs outside CI, written by `make crossings`, `make density` and `make mismatch`.
- signoff/pending: every figure not met yet and every part not built yet.
