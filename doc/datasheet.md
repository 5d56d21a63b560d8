# bedside-balun datasheet

bedside-balun is a 3.1 to 10.6 GHz ultra-wideband low-noise amplifier with a single-ended 50 ohm input and a balanced output that drives a mixer. It is a hard macro on IHP SG13G2 for 1.2 V, made for the UWB link and ranging receiver of a wearable patch.

A cascode common-source stage is matched over the whole band by two feedback paths. Inductive source degeneration matches the upper band and a shunt-series feedback resistor matches the lower band. A two-resonance load (a shunt coil against the output capacitance, and a series RLC branch) flattens the gain, and a differential-pair active balun turns the stage's output into a balanced pair. A constant-gm bias with a 5-bit current DAC sets the input device's current. The DAC code is found once in production by an on-chip StrongARM comparator and a successive-approximation controller, and you fuse it. A low-power mode cuts the balun's tail current, and a power-down turns every current off.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, driven from 50 ohm through a 50 fF pad |
| OUTP, OUTN | output | balanced output into the mixer, 150 fF per side |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| PD | input | power-down, active high |
| LP | input | low-power mode, active high |
| TRIM_IREF | input | reference current of 2 mA, sunk by the tester, used in test mode only |
| TEST_MODE | input | high to run the trim, low in normal operation |
| TRIM_CLK | input | tester clock for the controller, 10 MHz |
| RST_N | input | asynchronous reset of the controller, active low |
| FUSE[4:0] | input | fused trim code, taken by the DAC whenever TEST_MODE is low |
| TRIM_CODE[4:0] | output | code found by the controller |
| TRIM_DONE | output | high when TRIM_CODE holds a code found since TEST_MODE last rose |
| TRIM_ERR | output | high when the comparator's flip lies outside the DAC's range |

The four coils stay outside the drawn core and meet it at the pins below. The DC currents are those of full mode at typical, code 16.

| Pin | Connects | DC current |
|---|---|---|
| LGIN | Cin to the gate coil Lg | none (Cin blocks DC) |
| G | the gate coil Lg to M1's gate | none (M1's gate) |
| S | M1's source to the source coil Ls, returned to VSS | 6.11 mA out of the pin |
| X | the stage's output to the shunt coil L5 (from VDD) and the series coil L6 | 6.11 mA into the pin through L5 |
| A | the series coil L6 to the load's C1 and R2 | none (C1 blocks DC) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -20 to 85 C |
| Source | 50 ohm into RFIN, with 50 fF of pad capacitance at RFIN |
| Load | 150 fF from each of OUTP and OUTN to VSS (the mixer's input) |
| Trim | once, at 1.2 V and 27 C, then held at every supply and temperature |

In normal operation TEST_MODE must be low and FUSE[4:0] must carry the fused code. The DAC takes FUSE[4:0] combinationally, so the amplifier runs at its fused code from power-up even if RST_N is never asserted, and TEST_MODE low holds the controller cleared. Hold TRIM_CLK low. TRIM_IREF may be left open or held low, because the comparator cuts the pin off while test mode is off. The chip bench, which checks normal operation, ties RST_N to VDD and TEST_MODE, PD and LP to VSS through 10 kohm each and loads TRIM_IREF with 1 Mohm.

## Modes

PD and LP are static logic inputs, buffered by kit cells inside the macro. LP may change while the amplifier runs. Hold LP static during a trim.

| Mode | PD | LP | Stage | Balun tail | Supply power at typical, code 16 |
|---|---|---|---|---|---|
| Full | 0 | 0 | 6.12 mA | 200 uA reference, mirrored 44 times | 18.53 mW |
| Low power | 0 | 1 | unchanged | 38/64 of full | 14.65 mW |
| Power-down | 1 | either | off | off | 0.121 uA of supply current, analog core and its buffers without the controller |

In low-power mode the bias generator steers 26 of the tail reference's 64 units into a dump diode. The stage, its replica, the DAC and the trim code do not change, so the match and the fused code hold in both modes. The steered units stay on, so the gate line that also biases the DAC sees the same load in both modes, and the stage's current moves by under 1e-6 % when LP changes.

In power-down the bias generator holds its mirrors' gate lines (VP, VPD) and the cascode bias (VC) at VDD and the core's NMOS gate line (VN), M1's bias (VB) and the tail reference (ITAIL) at VSS, so M1 and M6 are held off. The start-up and the cascode bias stack have their paths to VSS opened, and the controller holds the comparator and the replica's cascode off. OUTP and OUTN rest at VDD through R3 and R4.

The supply current in power-down is leakage. The powerdown bench enters power-down from operation, as the patch does between ranging rounds: the supply comes up with PD low, the amplifier runs, and PD rises 5 us later. The current and the levels of the held nodes are read 20 to 21 us after that, against the corner's own supply, in run A, the whole sign-off as `bash .ci/run` ran it on a clean clone at commit da0e04b (every cell extracted, described under Electrical characteristics). The bench ties the controller's outputs off with resistors, as on a fused part, so the controller is not in the deck. The current is that of the analog core and its kit buffers, and the controller's own leakage adds to it. The current's limit is set at typical, and the other corners are given for your budget. Every held node lies within 50 mV of its level at every corner.

| Corner | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|
| supply current in power-down, analog core and its buffers without the controller (uA), at most 1 at tt | 0.121 | 0.0045 | 0.358 | 0.0573 | 3.8 |
| of which the comparator alone (uA) | 0.0049 | 0.00012 | 0.017 | 0.0045 | 0.28 |
| held nodes more than 50 mV from their level, at most 0 | 0 | 0 | 0 | 0 | 0 |

When PD falls, the start-up kicks the core, the cascode bias rises with the core's own mirror, the gate line and the DAC settle, and VB charges M1's gate through the 10 kohm gate resistor into about 5.8 pF (a time constant near 60 ns). That last step sets the wake-up, because the stage's current is the last to settle within 2%. The balun's tail follows ITAIL through its filter in about 25 ns a time constant. The table gives the wake bench at code 16 (run A, extracted): the wake-up after 20 us of power-down entered from operation, after a 100 ns pulse on PD, and the settling of the supply current after LP rises or falls. Times run from the edge's 50% point to the last moment at which the stage's or the supply's current lies more than 2% from its final value.

| Figure | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| wake-up after 20 us of power-down (us) | at most 2 (aim 0.3) | 0.30 | 0.43 | 0.44 |
| wake-up after a 100 ns pulse on PD (us) | at most 2 | 0.27 | 0.38 | 0.38 |
| supply settling after LP changes (us) | at most 1 | 0.071 | 0.093 | 0.083 |
| supply power in low-power mode (mW) | at most 15 at tt (aim 12) | 14.65 | 8.49 | 13.38 |

The controller waits 21 cycles of TRIM_CLK (2.1 us at 10 MHz) after TEST_MODE rises before its first trial, so a trim that starts right after PD falls never strobes a half-woken bias.

## Electrical characteristics

Every figure in this section was simulated on the extraction of all five analog cells, which Magic makes with capacitance only, with the kit's buffers from the kit's own layout. VDD and VSS are ideal rails at the macro's pins in every bench. No package inductance is included, and the macro has no decoupling of its own yet, so these figures leave out the effect of a bonded package's supply inductance. Where the controller acts, it runs as RTL in d_cosim.

The figures come from run A, the whole sign-off as `bash .ci/run` ran it on a clean clone at commit da0e04b. The corners are typical (tt, 1.2 V, 27 C), slow and cold (ss_1p08V_m20C), slow and hot (ss_1p08V_85C), fast and cold (ff_1p32V_m20C) and fast transistors with high-resistance passives (ff_wcs_1p08V_85C). In-band figures are taken from 3.1 to 10.6 GHz after trim, with the code found at 1.2 V and 27 C held at the corner.

| Parameter | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| abs S11, greatest in band (dB) | at most -8 | -9.78 | -9.34 | -9.56 | -10.45 | -9.65 |
| differential voltage gain, least in band (dB) | at least 6 | 11.25 | 10.17 | 11.35 | 10.37 | 11.92 |
| gain flatness, greatest less least in band (dB) | at most 3 | 1.61 | 1.12 | 1.23 | 1.70 | 1.56 |
| noise figure, greatest in band (dB) | at most 7.5 | 4.90 | 4.91 | 5.73 | 4.67 | 5.32 |
| phase error from 180 deg, greatest in band (deg) | at most 10 | 1.15 | 1.90 | 1.94 | 1.50 | 3.48 |
| mu, least from 0.1 to 30 GHz | at least 1 | 1.222 | 1.193 | 1.200 | 1.246 | 1.208 |
| amplitude imbalance, OUTN over OUTP, greatest in band (dB) | 3, stretch | 1.16 | 1.84 | 2.28 | 0.95 | 1.46 |
| trim code found at 1.2 V and 27 C, no trim error |  | 16 | 22 | 22 | 9 | 20 |
| whole macro, least gain of three tones at 3.1, 6.9 and 10.6 GHz (dB) | at least 6 | 11.45 | 10.27 | 11.47 | 10.48 | 12.10 |
| supply power in full mode (mW) | at most 20, at tt | 18.53 | 11.47 | 17.66 | 19.30 | 18.45 |
| controller's TRIM_ERR in the whole-macro trim | 0 | 0 | 0 | 0 | 0 | 0 |
| trim code, controller against a linear sweep (LSB) | 0 | 0 | 0 | 0 | 0 | 0 |
| start-up from the start of a 1 us supply ramp (us) | at most 5 | 1.13 | 1.17 | 1.26 | 1.13 | 1.05 |
| start-up from the end of a 100 us supply ramp (us) | at most 5 | 0 | 0 | 0 | 0 | 0 |

The limits are the specification's, except the amplitude imbalance, which a stretch row of the project's own holds to 3 dB and which every corner meets. The project's 1 dB aim is met only at fast and cold, because C9 (see Receiver figures) feeds the input into OUTP. The specification's stretch targets are abs S11 of -10 dB or less, met at fast and cold only, and a noise figure of 6 dB or less, met at every corner. The noise figure follows the IEEE definition with the source at 290 K. The whole-macro gain is measured in one transient with the controller trimming at 1.2 V and 27 C and the macro then running at the corner on that code with TEST_MODE low.

The plots show the rf bench's curves at the five corners of run A, with the specification's limit as a dashed line. They are written by doc/plot_datasheet.py from run A's raw files.

![abs S11 against frequency](plots/s11.png)

![Differential voltage gain against frequency](plots/gain.png)

![Noise figure against frequency](plots/nf.png)

![Phase error against frequency](plots/phase_error.png)

## Low-power mode

The specification's RF limits hold in low-power mode as well. CI runs the low-power mode at typical and the two slow corners (run A), and `make records` on the tree of commit 03e04c9 runs the fast corners (doc/records/rf_lp_fast.txt). Every figure is on the extracted core, with LP held high through the trim and the measurement.

| Parameter | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| abs S11, greatest in band (dB) | at most -8 | -9.79 | -9.38 | -9.67 | -10.43 | -9.72 |
| differential voltage gain, least in band (dB) | at least 6 | 8.74 | 7.50 | 9.17 | 7.87 | 9.70 |
| gain flatness, greatest less least in band (dB) | at most 3 | 1.64 | 1.14 | 1.25 | 1.71 | 1.63 |
| noise figure, greatest in band (dB) | at most 7.5 | 5.32 | 5.52 | 6.15 | 5.04 | 5.62 |
| phase error from 180 deg, greatest in band (deg) | at most 10 | 4.17 | 7.21 | 3.57 | 4.25 | 6.78 |
| mu, least from 0.1 to 30 GHz | at least 1 | 1.215 | 1.189 | 1.194 | 1.239 | 1.199 |
| amplitude imbalance, OUTN over OUTP, greatest in band (dB) | 3, stretch | 1.85 | 2.90 | 2.26 | 1.63 | 1.82 |
| trim code found with LP high |  | 16 | 22 | 22 | 9 | 20 |
| run, netlist |  | A, extracted | A, extracted | A, extracted | records, extracted | records, extracted |

The pair's gm falls to about 0.73 of full, so the gain falls by 2.2 to 2.7 dB and the balun's share of the noise grows. The phase and amplitude errors grow as 1/gm, and the common mode that C9 adds to the outputs weighs more against the smaller differential signal, so the phase error is largest in this mode (7.21 deg at slow and cold). At slow transistors with low-resistance passives, 1.08 V and -20 C, a crossing outside CI, the least gain in low-power mode is 6.70 dB (`make crossings` on the tree of commit ff5d246, the same circuit).

![Differential voltage gain in low-power mode](plots/lp_gain.png)

![Noise figure in low-power mode](plots/lp_nf.png)

## Receiver figures

A UWB ranging receiver needs more than the specification's rows, and the macro states these figures as well, on the extraction and after trim. The group delay is -d(phase)/d(omega) of the differential output over the source voltage, from the rf bench's band run in 25 MHz steps. Its change within a channel is taken over every IEEE 802.15.4 HRP UWB channel of 499.2 MHz that lies wholly in the band (channels 1, 2, 3, 5, 6, 8, 9, 10, 12, 13 and 14), and a change of 1 ps moves the first path by 0.3 mm. abs S12 is that of the single-ended input (50 ohm) against the differential output (100 ohm), from the Z matrix with the pad and the mixer's loads in place. The output common mode is abs((OUTP + OUTN) / 2) over abs(OUTP - OUTN). IIP3 comes from two tones at 5.25 and 5.875 GHz, the channels of a WLAN transmitter whose third-order products land at 6.5 GHz (the centre of channel 5) and at 4.625 GHz, at -30 and -20 dBm a tone in available source power, each product referred to the input through the small-signal gain at its own frequency. The bench fails unless the larger product grows by 2.7 to 3.3 dB a dB between the two levels. The input P1dB is taken at 5.5 GHz from one tone stepped in 2 dB steps from -30 dBm.

The full mode's figures at the five corners and the low-power mode's at typical and the two slow corners come from run A. The low-power mode's at the fast corners come from `make records` on the tree of commit 03e04c9 (doc/records/rf_lp_fast.txt), and IIP3 and P1dB at every corner in both modes from `make records` on the tree of commit ff5d246 (doc/records/linearity.txt). Both trees hold the circuit of run A, and every figure is on the extraction.

| Figure | Limit or aim | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| full mode: group delay change within a channel (ps) | at most 10 | 6.33 | 4.62 | 4.66 | 8.50 | 4.68 |
| full mode: group delay change over the band (ps) | at most 30 | 19.55 | 16.21 | 16.67 | 24.27 | 16.86 |
| full mode: abs S12, greatest in band (dB) | at most -40 | -45.8 | -47.9 | -48.6 | -43.7 | -46.9 |
| full mode: output common mode, greatest in band (dB) | -20, stretch | -29.4 | -25.4 | -23.7 | -31.0 | -27.0 |
| full mode: IIP3 (dBm) | at least -10 | -4.64 | -6.45 | -4.94 | -3.92 | -5.95 |
| full mode: input P1dB at 5.5 GHz (dBm) | -20, aim | -13.90 | -15.58 | -14.14 | -13.30 | -15.28 |
| low power: group delay change within a channel (ps) | at most 10 | 6.28 | 4.58 | 4.59 | 8.45 | 4.64 |
| low power: group delay change over the band (ps) | at most 30 | 19.51 | 16.08 | 16.43 | 24.25 | 16.82 |
| low power: abs S12, greatest in band (dB) | at most -40 | -45.9 | -47.9 | -48.7 | -43.7 | -47.1 |
| low power: output common mode, greatest in band (dB) | -20, stretch | -25.0 | -21.1 | -23.5 | -26.0 | -24.4 |
| low power: IIP3 (dBm) | -10, records | -6.05 | -7.90 | -6.03 | -5.37 | -6.31 |
| low power: input P1dB at 5.5 GHz (dBm) | -20, aim | -15.09 | -16.86 | -15.04 | -14.50 | -15.46 |

The group delay changes most in channel 1 (3494.4 MHz) at every corner, where the load's resonance below the band still tilts it, and least in channels 5 and 9, which most ranging systems use. The IIP3 row is held in CI at typical and at slow, 1.08 V and -20 C, where it is least. At -30 dBm a tone and typical the larger product lies about 51 dB below the fundamentals at the outputs, and the slope of the product was 2.82 to 2.96 dB/dB at every corner and mode.

The plot shows the group delay at the five corners of run A, with the channels shaded.

![Group delay against frequency](plots/group_delay.png)

## Mismatch

At slow process, 1.08 V and -20 C, all of 20 fixed-seed mismatch samples meet the S11 and gain limits with their own trim codes, where the specification asks for 19 of 20 (run A, extracted). A longer run of 100 fixed-seed samples (`make mismatch` on the tree of commit 804ec89, the circuit of run A, benches/mismatch/results.txt) passes all 100, with codes from 19 to 27 and no trim error, abs S11 no worse than -9.11 dB and least gain no lower than 9.73 dB. Before trim, at the middle code 16, the 100 samples spread from -9.35 to -8.45 dB in abs S11 and from 8.99 to 10.24 dB in least gain.

## Model agreement

A real-number model (model/bedside_balun_model.sv) gives the gain, abs S11 and noise figure against frequency, trim code and mode, and the comparator's decision at every code. Its parameters for each corner are measured from block simulations on the extraction of every cell, and the model is then compared with the extracted transistors at the same corner and trim code, in both modes. The figures below come from `make records` on the tree of commit 03e04c9, which wrote the model's tables for every code, frequency and mode to doc/records.

| Figure | Limit | tt | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| trim code, transistors (model) |  | 16 (15) | 22 (22) | 22 (22) | 9 (9) | 20 (20) |
| full mode: gain at 6.85 GHz, model (dB) |  | 11.50 | 10.32 | 11.51 | 10.51 | 12.14 |
| full mode: gain at 6.85 GHz, extracted transistors (dB) |  | 11.49 | 10.31 | 11.51 | 10.51 | 12.14 |
| full mode: gain difference at 6.85 GHz (dB) | at most 1 | 0.01 | 0.01 | 0.00 | 0.01 | 0.00 |
| full mode: greatest abs S11 difference in band (dB) | 2, stretch | 1.70 | 4.15 | 4.51 | 0.93 | 4.54 |
| full mode: greatest noise-figure difference in band (dB) | 0.5, stretch | 0.10 | 0.10 | 0.11 | 0.10 | 0.11 |
| low power: gain at 6.85 GHz, model (dB) |  | 9.02 | 7.67 | 9.37 | 8.04 | 9.98 |
| low power: gain at 6.85 GHz, extracted transistors (dB) |  | 9.01 | 7.65 | 9.37 | 8.03 | 9.98 |
| low power: gain difference at 6.85 GHz (dB) | at most 1 | 0.02 | 0.02 | 0.00 | 0.01 | 0.00 |
| low power: greatest abs S11 difference in band (dB) |  | 1.46 | 3.98 | 4.05 | 1.02 | 3.91 |
| low power: greatest noise-figure difference in band (dB) | 0.5, stretch | 0.09 | 0.10 | 0.10 | 0.10 | 0.10 |

Near 10.6 GHz, where the transistors match deepest, the model's match is shallower, because the cascode and the balun are each described by one pole, and the abs S11 difference is greatest there. At typical the model's comparator flips one code early (15), because the transistors' flip lies within a fraction of a step of code 16 there. The model's stage parameters are taken through 1 F ports, which carry about 0.1 dB of the solver's rounding into the gain difference (the design notes, section Every block drawn). Use the model for trends against code, frequency and mode, and the transistor figures above for limits.

## Integration

The four coils are lumped inductors with a series resistance that gives a Q of 8 at 6.85 GHz. They are not part of the drawn core and must be placed outside it, where they meet the core at its labelled pins. The coil model applies that resistance at DC as well, so the design assumes the DC resistances below. A coil with less DC resistance leaves X higher and moves nothing else.

| Coil | Inductance | Connects | DC resistance assumed |
|---|---|---|---|
| Lg | 1.2 nH | LGIN to G (gate coil) | 6.46 ohm, no DC current |
| Ls | 0.05 nH | S to VSS (source degeneration) | 0.27 ohm |
| L5 | 4.0 nH | X to VDD (shunt load) | 21.5 ohm |
| L6 | 1.85 nH | X to A (series branch of the load) | 9.95 ohm, no DC current |

The trim copies the DC drop of Ls in the replica's own source resistor, so any extra DC resistance in the return from S to VSS lowers M1's current where the replica cannot see it. Each 0.1 ohm added to the source coil lowers M1's current by 0.40 to 0.56% at code 16 over the five corners (the most at fast, 1.32 V, -20 C; operating points of the extracted core, not kept). Keep the added DC resistance of the S return under 0.1 ohm, which holds M1's current within 0.56% of its trimmed value, a share of the trim's 0.5% source-drop budget.

The balun's loads are unequal on purpose (57.2 ohm on OUTP against 48.4 ohm on OUTN, with 45 fF from OUTN to VSS), so that the outputs swing more nearly alike, and 28 fF from the balun's input to OUTP cancels most of M4's gate-drain capacitance, which holds the outputs off the input. OUTP therefore sits below OUTN at DC, because R3 is 8.8 ohm larger than R4 and each carries about half the balun's tail current. At typical the offset is 32.4 mV in full mode and 20.6 mV in low-power mode, and 20 fixed-seed mismatch samples in full mode spread it from 22.4 to 41.4 mV (`signoff sim` of the rf and rf_lp benches at tt on the tree of commit f612f4d, every cell extracted, figure output_offset_mv). The tail current comes from the bias generator and moves with the corner, so the offset moves with it, and it falls in low-power mode, where the tail is cut to 38/64 of full. Couple the mixer's inputs through capacitors.

The match was designed with 50 fF of pad capacitance at RFIN and 150 fF of mixer input on each output. If your pad or mixer differs, the figures above no longer hold and the path must be simulated again with your values. The rf bench writes the macro's own network at each corner and mode as a Touchstone file (bedside_balun_CORNER_MODE.s3p in its run folder): ports RFIN, OUTP and OUTN, single-ended at 50 ohm, 0.1 to 30 GHz in 25 MHz steps, after trim, with the four coils in place and with the pad and the mixer's loads taken out, as its header says. Add your own pad and mixer to it. The bench reads each file back with the 50 fF pad and 150 fF loads added and checks that it gives the least gain and the worst S11 of the band run within 0.05 dB (0.0000 dB at every corner and mode of run A).

Ls is only 50 pH, and Magic extracts no inductance, so any strap or ground-return inductance between M1's source and VSS adds to Ls unseen. The macro's own S strap, from the stage to the S pin over its VSS return, is estimated at 12.5 pH (section Macro). With it added in series with the source coil, abs S11 is -9.54 dB and the least gain 11.20 dB at typical, and -9.20 dB and 10.13 dB at slow, 1.08 V and -20 C, against -9.78 and 11.25 dB and -9.34 and 10.17 dB without it (`signoff sim` of the rf bench on the tree of commit 4eb0d47, extracted). Add your coil from S to the VSS pin beside it, and keep that return short and wide, because its inductance adds to Ls as well.

The noise of the clocked parts (the comparator and the controller) is not simulated. ngspice's devices are silent in transient and ngspice has no periodic noise analysis, so no figure above includes it. Outside test mode the comparator's clock is stopped, the reference path is off, and the controller is held cleared by TEST_MODE low.

## Macro

The macro is a hard block of 705 by 456 um (0.321 mm2) with every pin at its edge. The RF path runs from the south edge, where RFIN and the coil pins sit, through the stage, X and the balun to OUTP and OUTN on the north edge. The controller and its buffers sit in the south-west corner, behind the bias generator as seen from the RF path, so no logic strap crosses it. VDD is the outer ring, 5 um wide on TopMetal2 across and TopMetal1 up, and VSS the ring inside it, brought to the south edge on a TopMetal1 tab and on S's return. The LEF abstract (`make macro` writes build/macro/bedside_balun.lef) covers all other metal with obstructions. Positions are along the edge from the macro's south-west corner.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| LP | south | Metal2 | 16.6 to 17.0 |
| TRIM_CLK, RST_N, PD, TEST_MODE, FUSE4 to FUSE0, TRIM_CODE4 to TRIM_CODE0, TRIM_DONE, TRIM_ERR | south | Metal4, 0.2 um wide | centres from 101.04 to 165.84 in this order, 4.32 um apart |
| VSS | south | TopMetal1 | 280.0 to 290.0 |
| VDD | south (the ring's south side) | TopMetal2 | 5.0 to 552.9 |
| TRIM_IREF | south | Metal5 | 413.9 to 415.5 |
| RFIN | south | TopMetal1 | 505.0 to 509.0 |
| LGIN | south | Metal5 | 550.0 to 551.0 |
| G | south | Metal3 | 559.6 to 561.6 |
| S | south | Metal4 | 584.0 to 598.0 |
| VSS (S's return) | south | Metal4 | 600.3 to 620.7 |
| X | south | TopMetal1, over S's return | 601.0 to 608.0 |
| A | south | TopMetal1 | 677.0 to 681.0 |
| OUTP | north | TopMetal1 | 610.5 to 612.5 |
| OUTN | north | TopMetal1 | 616.0 to 618.0 |

Add the four coils of section Integration at these pins: Lg 1.2 nH from LGIN to G, Ls 50 pH from S to the VSS pin beside it, L5 4.0 nH from X to VDD and L6 1.85 nH from X to A. Magic extracts no inductance, and the macro's S strap, 26.9 um of Metal4 from the stage's S track to the pin over its VSS return, is estimated at 12.5 pH from the partial inductances of the two bars, which the rf bench's strap rows and the macro bench add to Ls.

On the extraction of the whole macro, with these coils, the 50 ohm source with its 50 fF pad, 150 fF on each output, FUSE at code 16 and TEST_MODE low, the least gain over the band at typical is 10.68 dB at 15.46 mA, against the core's 11.25 dB after trim on the extraction of its five cells (`signoff run signoff/bedside_balun_macro.toml` on the tree of commit 4eb0d47, and the CI run at da0e04b for the core). The 0.57 dB between them is the S strap's estimate, which costs 0.05 dB in the core (the strap rows above), and the macro's own straps. The macro passes the kit's DRC, LVS against its transistor netlist and the LEF check in the same run.

![Assembled macro](../layout/macro.png)

## Layout

All five analog cells are drawn and shown below. The replica's four units sit among M1's twelve in one array, the balun's pair is a common-centroid row of seven units a side with M6 directly under it, the bias generator's DAC is one common-centroid row of unit cells, and the comparator's pairs are common-centroid with mirrored halves. Every N+ area lies within 20 um of a substrate tie, and every supply and tail strap carries its current within the kit's electromigration limits at the corner where it is greatest.

![Drawn cells](../layout/core.png)

## Production trim

The trim sets the input device's current density, which sets its transit frequency and so the real part of the input impedance. The trim code is the largest DAC code at which the comparator reads the replica's current below the reference. The controller waits 21 cycles for the bias to wake, finds the code MSB first, holds each trial code for three whole cycles of TRIM_CLK before it strobes the comparator, and then strobes once more above the result (or at code 0 when every bit was cleared) to confirm the flip.

Trim each part once, in this order:

1. Apply the supply at 1.2 V with the part at 27 C, with TEST_MODE low and TRIM_CLK low.
2. Take PD low and hold LP at a static level for the whole trim (low is usual). The code does not depend on LP.
3. Sink 2 mA from TRIM_IREF.
4. Pulse RST_N low and then high.
5. Assert TEST_MODE. This turns on the replica's cascode, the reference path and the comparator, and releases the controller.
6. Run TRIM_CLK at 10 MHz for at least 46 rising edges (4.6 us). TRIM_DONE rises on the 46th edge. When the search ends at code 31, TRIM_DONE and TRIM_ERR rise on the 43rd edge, because no check strobe is needed.
7. With TEST_MODE still high, read TRIM_CODE[4:0], TRIM_DONE and TRIM_ERR. They hold for as long as TEST_MODE stays high, whether TRIM_CLK runs or stops.
8. If TRIM_DONE is low, the conversion did not finish and the reading is invalid. If TRIM_ERR is high, the comparator's flip lies outside the DAC's range (code 31 still reads below the reference, or code 0 already reads above it), and the part cannot be trimmed and must be rejected.
9. Otherwise blow the fuses that drive FUSE[4:0] with TRIM_CODE[4:0].
10. Release TEST_MODE. TRIM_CODE, TRIM_DONE and TRIM_ERR clear at once, the DAC takes FUSE[4:0] combinationally, and the reference path and the comparator are off.
11. Remove the reference from TRIM_IREF.

RST_N low, TEST_MODE low and PD high each clear the controller at once, even with TRIM_CLK stopped, and the controller is released only on rising edges of TRIM_CLK. A PD pulse or a drop of TEST_MODE during a conversion therefore starts the next conversion afresh, and TRIM_DONE never stands over a code found before TEST_MODE last rose. If RST_N is never pulsed, TEST_MODE low at power-up clears the controller just as well.

The DAC spans 0.62 to 1.58 of the nominal current in 31 steps of 3.1%, and the typical code is 16. The reference carries half a step of offset, so the code's rounding leaves no bias. The code found at 1.2 V and 27 C is held at every supply and temperature, because the constant-gm core then holds gm.

The controller is synthesised and placed and routed by the kit's OpenROAD flow (`bash flow/run.sh`), and its routed timing is checked at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate at the 10 MHz TRIM_CLK. RST_N, TEST_MODE and PD are asynchronous clears whose release at the synchroniser is bounded at 10 ns. The controller's block has a fixed die of 142.8 um square, with CODE[4:0], STROBE, TEST_EN and CMP on its north edge and the tester's pins on its south edge, on Metal4. The worst setup slack is 9.23 ns, which belongs to that bound, the worst hold slack 0.127 ns, and the router leaves no violation (run A).
