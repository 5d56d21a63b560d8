# bedside-balun datasheet

bedside-balun is a 3.1 to 10.6 GHz ultra-wideband low-noise amplifier with a single-ended 50 ohm input and a balanced output that drives a mixer. It is a hard macro on IHP SG13G2 for 1.2 V, made for the UWB link and ranging receiver of a wearable patch.

A cascode common-source stage is matched over the whole band by two feedback paths. Inductive source degeneration matches the upper band and a shunt-series feedback resistor matches the lower band. A two-resonance load (a shunt coil against the output capacitance, and a series RLC branch) flattens the gain, and a differential-pair active balun turns the stage's output into a balanced pair. A constant-gm bias with a 5-bit current DAC sets the input device's current. The DAC code is found once in production by an on-chip StrongARM comparator and a successive-approximation controller, and you fuse it.

```
                 VDD                           VDD      VDD
                  |                             |        |
                 L5                            R3       R4
                  |                             |        |
 RFIN --Cin--Lg--+--M1/M2 cascode--X--Cc--> M4 gate     M5 gate (AC ground)
  (50 fF pad)    |            |    |            \        /
                 +--Cf--Rf----+    L6--C1--R2--VSS  tail M6
                 M1 source--Ls--VSS               OUTN = M4 drain, OUTP = M5 drain

 bias_gen: constant-gm core, start-up, 5-bit DAC --> bias device (VB) --> M1 gate through 10 kohm
                                                                     --> replica, cascoded like M1
 trim_comparator: tester reference mirror into VREP, StrongARM, SR latch --> trim_ctrl (SystemVerilog)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input, driven from 50 ohm through a 50 fF pad |
| OUTP, OUTN | output | balanced output into the mixer, 150 fF per side |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| TRIM_IREF | input | reference current of 2 mA, sunk by the tester, used in test mode only |
| TEST_MODE | input | high to run the trim, low in normal operation |
| TRIM_CLK | input | tester clock for the controller, 10 MHz |
| RST_N | input | asynchronous reset of the controller, active low |
| FUSE[4:0] | input | fused trim code, taken by the DAC whenever TEST_MODE is low |
| TRIM_CODE[4:0] | output | code found by the controller |
| TRIM_DONE | output | high when TRIM_CODE is valid, cleared on TRIM_CLK while TEST_MODE is low |
| TRIM_ERR | output | high when the comparator's flip lies outside the DAC's range |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -20 to 85 C |
| Source | 50 ohm into RFIN, with 50 fF of pad capacitance at RFIN |
| Load | 150 fF from each of OUTP and OUTN to VSS (the mixer's input) |
| Trim | once, at 1.2 V and 27 C, then held at every supply and temperature |

In normal operation TEST_MODE must be low and FUSE[4:0] must carry the fused code. The DAC takes FUSE[4:0] combinationally, so the amplifier runs at its fused code from power-up even if RST_N is never asserted. Hold TRIM_CLK low and leave TRIM_IREF open. The chip bench, which checks normal operation, ties RST_N to VDD and TEST_MODE to VSS through 10 kohm each and loads TRIM_IREF with 1 Mohm only.

## Electrical characteristics

Every figure in this section was simulated on the extracted core. The stage, the load and the balun are extracted by Magic with capacitance only, and the bias generator and the comparator are simulated from their schematics. Where the controller acts, it runs as RTL in d_cosim. Because two blocks stay schematic, signoff's own tables label these rows "met on the schematic".

The figures come from two runs:

- Run A is the rf bench at each corner, `signoff sim signoff/bedside_balun.toml rf --corner CORNER --samples 0`, at commit 93fe670.
- Run B is the whole sign-off as `bash .ci/run` ran it on a clean clone at commit 401f6d8.

The corners are typical (tt, 1.2 V, 27 C), slow and cold (ss_1p08V_m20C), slow and hot (ss_1p08V_85C), fast and cold (ff_1p32V_m20C) and fast transistors with high-resistance passives (ff_wcs_1p08V_85C). In-band figures are taken from 3.1 to 10.6 GHz after trim, with the code found at 1.2 V and 27 C held at the corner.

| Parameter | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C | Run, netlist |
|---|---|---|---|---|---|---|---|
| abs S11, greatest in band (dB) | at most -8 | -9.94 | -9.45 | -9.73 | -10.63 | -9.81 | A, extracted |
| differential voltage gain, least in band (dB) | at least 6 | 11.06 | 9.81 | 11.27 | 10.19 | 11.85 | A, extracted |
| gain flatness, greatest less least in band (dB) | at most 3 | 1.15 | 1.17 | 1.03 | 1.43 | 1.03 | A, extracted |
| noise figure, greatest in band (dB) | at most 7.5 | 4.93 | 5.00 | 5.76 | 4.68 | 5.35 | A, extracted |
| phase error from 180 deg, greatest in band (deg) | at most 10 | 3.49 | 4.49 | 4.23 | 2.62 | 2.10 | A, extracted |
| mu, least from 0.1 to 30 GHz | at least 1 | 1.260 | 1.231 | 1.237 | 1.285 | 1.246 | A, extracted |
| amplitude imbalance, OUTN over OUTP, greatest in band (dB) | 3, stretch | 4.03 | 5.10 | 4.57 | 3.73 | 4.07 | A, extracted |
| trim code found at 1.2 V and 27 C, no trim error | | 16 | 22 | 22 | 9 | 20 | A, extracted |
| whole macro, least gain of three tones at 3.1, 6.85 and 10.6 GHz (dB) | at least 6 | 11.14 | 9.82 | 11.31 | 10.20 | 11.93 | B, extracted |
| supply power in normal operation (mW) | at most 20, at tt | 18.86 | | | | | B, extracted |
| trim code, controller against a linear sweep (LSB) | 0 | 0 | 0 | 0 | 0 | 0 | B, extracted |
| start-up from the start of a 1 us supply ramp (us) | at most 5 | 1.41 | 2.77 | 1.81 | 1.15 | 1.49 | B, extracted |
| start-up from the end of a 100 us supply ramp (us) | at most 5 | 0 | 0 | 0 | 0 | 0 | B, extracted |

The limits are the specification's, except the amplitude imbalance, which only a stretch row of the project's own holds to 3 dB and which no corner meets. OUTN is the larger output, because C9 trades balance in amplitude for balance in phase. The specification's stretch targets are abs S11 of -10 dB or less, met only at fast and cold, and a noise figure of 6 dB or less, met at every corner. The noise figure follows the IEEE definition with the source at 290 K. The whole-macro gain is measured in one transient with the controller trimming at 1.2 V and 27 C and the macro then running at the corner on that code with TEST_MODE low.

The plots show the rf bench's curves at the five corners of run A, with the specification's limit as a dashed line. They are written by doc/plot_datasheet.py from run A's raw files.

![abs S11 against frequency](plots/s11.png)

![Differential voltage gain against frequency](plots/gain.png)

![Noise figure against frequency](plots/nf.png)

![Phase error against frequency](plots/phase_error.png)

## Mismatch

At slow process, 1.08 V and -20 C, all 20 fixed-seed mismatch samples meet the S11 and gain limits with their own trim codes, where the specification asks for 19 of 20 (run B, extracted). Their codes range from 19 to 25, their abs S11 from -9.53 to -9.31 dB and their least gain from 9.69 to 10.25 dB. Before trim, at the middle code 16, the same samples spread from -9.27 to -8.64 dB in abs S11 and from 9.09 to 10.01 dB in least gain.

## Model agreement

A real-number model (model/bedside_balun_model.sv) gives the gain, abs S11 and noise figure against frequency and trim code, and the comparator's decision at every code. Its parameters for each corner are measured from block simulations on the extracted stage, load and balun (and the schematic bias generator and comparator), and the model is then compared with the extracted transistors at the same corner and trim code. The figures below come from `make records` at commit 8dc290b, which wrote the model's tables for every code and frequency to doc/records, and `bash .ci/run` at commit 401f6d8 gave the same figures.

| Figure | Limit | tt | ss, 1.08 V, -20 C | ss, 1.08 V, 85 C | ff, 1.32 V, -20 C | ff, high-resistance passives, 1.08 V, 85 C |
|---|---|---|---|---|---|---|
| trim code, transistors (model) | | 16 (16) | 22 (22) | 22 (22) | 9 (9) | 20 (20) |
| gain at 6.85 GHz, model (dB) | | 11.23 | 9.94 | 11.39 | 10.23 | 11.96 |
| gain at 6.85 GHz, extracted transistors (dB) | | 11.16 | 9.85 | 11.33 | 10.22 | 11.96 |
| gain difference at 6.85 GHz (dB) | at most 1 | 0.07 | 0.09 | 0.07 | 0.01 | 0.01 |
| greatest abs S11 difference in band (dB) | 2, stretch | 1.25 | 4.04 | 4.11 | 0.92 | 4.62 |
| greatest noise-figure difference in band (dB) | 0.5, stretch | 0.09 | 0.10 | 0.10 | 0.10 | 0.10 |

The abs S11 difference is largest at the deep match near 10.6 GHz, where the model reads a few dB lower (for example -20.3 against -15.6 dB at fast transistors, high-resistance passives, 85 C), because the cascode and the balun are each described by one pole. Below 10 GHz the two agree within 1.3 dB. Use the model for trends against code and frequency, and the transistor figures above for limits.

## Integration

The four coils are lumped inductors with a series resistance that gives a Q of 8 at 6.85 GHz. They are not part of the drawn core and must be placed outside it, where they meet the core at its labelled pins.

| Coil | Inductance | Connects |
|---|---|---|
| Lg | 1.2 nH | LGIN to G (gate coil) |
| Ls | 0.05 nH | S to VSS (source degeneration) |
| L5 | 4.0 nH | X to VDD (shunt load) |
| L6 | 1.85 nH | X to A (series branch of the load) |

The match was designed with 50 fF of pad capacitance at RFIN and 150 fF of mixer input on each output. If your pad or mixer differs, the figures above no longer hold and the path must be simulated again with your values.

Ls is only 50 pH, and Magic extracts no inductance, so any strap or ground-return inductance between M1's source and VSS adds to Ls unseen. With 50 pH added in series with the source coil, abs S11 at typical is -8.96 dB and the least gain 10.81 dB (run A at tt, extracted), against -9.94 dB and 11.06 dB without it. Keep the S pin's return to VSS short and wide.

The noise of the clocked parts (the comparator and the controller) is not simulated. ngspice's devices are silent in transient and ngspice has no periodic noise analysis, so no figure above includes it. Outside test mode the comparator's clock is stopped, the reference path is off, and the controller sees no clock when TRIM_CLK is held low.

## Layout

The drawn stage, load and balun are shown below. The replica's four units sit among M1's twelve in one array, the balun's pair is a common-centroid row of seven units a side, and every N+ area lies within 20 um of a substrate tie.

![Drawn cells of the core](../layout/core.png)

## Production trim

The trim sets the input device's current density, which sets its transit frequency and so the real part of the input impedance. The trim code is the largest DAC code at which the comparator reads the replica's current below the reference. The controller finds it MSB first, holds each trial code for three whole cycles of TRIM_CLK before it strobes the comparator, and then strobes once more above the result (or at code 0 when every bit was cleared) to confirm the flip.

Trim each part once, as follows:

1. Apply the supply at 1.2 V with the part at 27 C.
2. Sink 2 mA from TRIM_IREF. The reference must be flowing before the first rising edge of TRIM_CLK.
3. Assert TEST_MODE. This turns on the replica's cascode, the reference path and the comparator's clock.
4. With TRIM_CLK held low, pulse RST_N low and then high.
5. Run TRIM_CLK at 10 MHz for at least 25 rising edges (2.5 us). The first rising edge starts the conversion and TRIM_DONE rises on the 25th. When the search ends at code 31, TRIM_DONE and TRIM_ERR rise on the 22nd edge, because no check strobe is needed.
6. With TEST_MODE still high, read TRIM_CODE[4:0], TRIM_DONE and TRIM_ERR. They hold while TEST_MODE is high, and TRIM_DONE and TRIM_ERR clear on the first TRIM_CLK edge after TEST_MODE falls.
7. If TRIM_DONE is low, the conversion did not finish and the reading is invalid. If TRIM_ERR is high, the comparator's flip lies outside the DAC's range (code 31 still reads below the reference, or code 0 already reads above it), and the part cannot be trimmed and must be rejected.
8. Otherwise blow the fuses that drive FUSE[4:0] with TRIM_CODE[4:0].
9. Release TEST_MODE. The DAC then takes FUSE[4:0] combinationally, and the reference path and the comparator's clock are off.
10. Remove the reference from TRIM_IREF.

The DAC spans 0.62 to 1.58 of the nominal current in 31 steps of 3.1%, and the typical code is 16. The reference carries half a step of offset, so the code's rounding leaves no bias. The code found at 1.2 V and 27 C is held at every supply and temperature, because the constant-gm core then holds gm.

The controller is synthesised and placed and routed by the kit's OpenROAD flow (`bash flow/run.sh`), and its routed timing is checked at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate at the 10 MHz TRIM_CLK. With 28 flip-flops and 189 cells, the worst setup slack is 8.61 ns, which belongs to the bound of 10 ns on the release of RST_N, the worst hold slack 0.105 ns, and the router leaves no violation (`signoff sim signoff/bedside_balun.toml flow` at commit 8dc290b and `bash .ci/run` at commit 401f6d8).
