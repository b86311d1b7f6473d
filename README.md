# lufbalun

lufbalun is an inductorless wideband balun LNA for the shared receiver of a multi-band radio on IHP SG13G2. It takes a single-ended 50 ohm input and drives a passive mixer differentially from 0.3 to 2.5 GHz at 1.2 V. A common-gate (CG) stage matches the input with its own transconductance and gives OUTP. A common-source (CS) stage senses the same input node and gives OUTN. The CG channel noise leaves the two outputs in phase while the signal leaves them in antiphase, so the noise cancels in OUTP - OUTN (Andriesei, "Noise cancellation techniques used in CMOS low noise amplifiers", section IV). The circuit uses sg13_lv MOS, rppd resistors and cap_cmim capacitors only, and has no coil.

```
            VDD                                   VDD     VDD
             |                                     |       |
            R1 230                        R2 = R1/3 |     MBN bleed (3 x 0.4 mA) --| VBP
             |                                     |       |
   OUTP -----+--- CTRIM 111 fF                     +-------+----- OUTN --- 2 dummy mixer loads to VSS
             |                                     |
   VBCG --| M1 (CG)                      VBCC --| MC2 (cascode)
             |                                     |
   RFIN -----+-------- CC 3 pF ---+--------| M2 (CS)
   (50 ohm   |                    |           |
    port)  MT tail + RT       RB2 10k        VSS
             |                    |
            VSS                  VBCS

   lna_bias (constant-gm, start-up) --IT IS IC IF IP IL--> lna_replica --VBT VBCG VBCS VBCC VBP--> lna_core
                                                    IF --> lna_cm --> VCM (mixer common mode)
```

## Blocks

| file | block | ports |
|---|---|---|
| design/lna_cg.sp | CG stage: M1, tail MT with RT, R1, gate decoupling, tail gate filter | VDD VSS RFIN OUTP VBCG VBT |
| design/lna_cs.sp | CS stage: CC, RB2, M2 under MC2, R2, bleed sources, two dummy loads | VDD VSS RFIN OUTN VBCS VBCC VBP |
| design/lna_core.sp | both stages and the 111 fF phase trim at OUTP, the drawn cell | VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC VBP |
| design/lna_bias.sp | constant-gm beta multiplier, start-up, PMOS current outputs, NMOS sinks | VDD VSS IT IS IC IF IP IL |
| design/lna_replica.sp | tail, M1, CS and bleed copies at the core's terminal voltages, cascode bias | VDD VSS IT IS IC IP IL VBT VBCG VBCS VBCC VBP |
| design/lna_cm.sp | rppd divider with a diode copy, source follower, VCM decoupling | VDD VSS IF VCM |
| design/lna.sp | top | VDD VSS RFIN OUTP OUTN VCM |
| design/cg_plain.sp | plain CG stage at equal current, for comparison only (not part of the IP) | VDD VSS RFIN OUT IREF |
| model/lna.sv | real-number SystemVerilog model of the whole LNA | VDD VSS RFIN OUTP OUTN VCM (reals) |
| layout/lna_core.tcl | Magic script that draws lna_core from the kit's device generators | |

The constant-gm bias holds gm R constant, but its current runs from 0.61 (slow) to 1.56 (fast) of typical, so every I R drop in the core grows by about 1.3 at 85 C. Three PMOS bleed sources therefore carry 1.2 mA of I2 beside R2. They sit at OUTN only, where their noise reaches the output through R2 = R1/3. M1 runs at a low density (160 um at 1.5 mA) to keep I1 R1 small, and VBCG hangs about 0.12 V under VDD on an rppd that carries a tail copy's current. VBCC comes from one MC2 finger at MC2's density over a triode device that shares its gate, so M2's Vds follows its Vdsat, with MC2's body effect, over the corners. The CS copy of the replica is ten single-finger instances of M2 and MC2 (1:10), and a 50 uA level shift lifts the MC2 copy's drain above VBCS.

## Results

Every figure below comes from one run, `signoff run signoff/lna.toml` at commit a4ca39e (SIGNOFF PASS), in which lna_core is its extracted layout (Magic, capacitance only) and the bias blocks are their schematics. signoff labels these rows "on the schematic" because the bias blocks are not drawn. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs) and fast_low (ff, 1.08 V, 85 C, bcs).

| row | limit | tt | slow | fast | fast_low | bench |
|---|---|---|---|---|---|---|
| gain (dB, least over the band) | at least 13 | 14.63 | 13.21 | 15.34 | 14.83 | ac |
| nf (dB, greatest over the band) | at most 4.5 | 3.41 | 2.98 | 3.86 | 3.88 | noise |
| s11 (dB, greatest over the band) | at most -8 | -9.39 | -8.96 | -8.99 | -9.14 | ac |
| balance_gain (dB at 2.5 GHz) | within 1 | -0.02 | -0.18 | -0.22 | 0.28 | ac |
| balance_phase (deg at 2.5 GHz) | 180 +- 8 | 184.0 | 182.7 | 186.7 | 186.4 | ac |
| function (dB, transient at 1 GHz) | at least 13 | 15.54 | 14.41 | 16.02 | 15.54 | function |
| startup (us after a 1 us ramp) | at most 5 | 2.97 | 3.67 | 2.43 | 2.56 | startup |
| startup_slow_ramp (us, 10 ms ramp) | at most 10005 | 9870 | 9905 | 9835 | 9858 | startup_ramp |
| stability (least Re(Zin), ohm) | at least 0 | 4.03 | 3.56 | 4.32 | 4.18 | wideband |
| headroom (mV, bias blocks) | at least 50 | 62.5 | 57.7 | 75.2 | 60.8 | headroom |
| core_headroom (mV, M1 MT M2 MC2 and bleed) | at least 0 | 66.6 | 61.2 | 51.0 | 52.0 | headroom |
| cg_suppression (dB at 1 GHz, stretch) | none | 11.0 | 7.8 | 14.2 | 11.8 | noise |
| input at 2.5 GHz (ohm in parallel with pF) | | 52.8, 0.89 | 64.1, 0.81 | 47.6, 0.99 | 48.5, 0.96 | ac |
| VCM (V, end of the function transient) | | 0.301 | 0.223 | 0.379 | 0.348 | function |
| model_gain (dB, model less transistors at 1 GHz) | within 0.5 | -0.001 | 0.000 | -0.002 | -0.003 | model |
| model_gain_0g3 and model_gain_2g5 (dB, same at 0.3 and 2.5 GHz) | within 0.5 | 0.002, -0.017 | 0.012, -0.032 | -0.009, -0.009 | -0.008, -0.008 | model |
| nf_plain_cg (dB, plain CG stage at equal current, stretch) | none | 3.95 | 3.77 | 4.16 | 4.27 | plaincg |

The rows held at typical alone, from the same run: power 11.26 mW (at most 16 mW), function_tt 15.54 dB, nf_typical 3.41 dB (stretch, at most 3.5 dB), iip3 +11.9 dBm (stretch, at least -8 dBm, IM3 slope 3.24), and psrr 32.3 dB as the worst of the 10 fixed-seed mismatch samples (32.3 to 35.5 dB, at least 25 dB). The ss, 1.08 V, 85 C crossing is held as the project's rows headroom_slow_hot (60.8 mV, at least 50 mV) and core_headroom_slow_hot (62.3 mV, at least 0 mV).

The balance is held at every sample of a 10-sample fixed-seed mismatch run at tt and at slow, in the project's rows balance_gain_mismatch and balance_phase_mismatch. The gain row is judged at the nominal corners only, and the same mismatch run puts the least gain over the band at slow between 12.86 and 13.39 dB, so one sample in ten falls under 13 dB there.

| corner | imbalance over the samples (dB) | sigma (dB) | phase over the samples (deg) | sigma (deg) |
|---|---|---|---|---|
| tt | -0.21 to 0.19 | 0.126 | 183.9 to 184.2 | 0.124 |
| slow | -0.44 to 0.09 | 0.162 | 182.5 to 183.1 | 0.210 |

At 1 GHz and tt the noise factor splits as follows (part of F - 1): CS devices 0.27, R1 0.25, tail MT 0.23 and its RT 0.14, R2 0.08, bleed sources 0.07, M1 after cancelling 0.014, the other devices under 0.01 each. The noise figure counts every device of the LNA and the mixer load's switches, but not the load's 2 kohm rppd resistors, and the source resistor is held at 290 K. The kit's rppd makes thermal noise in ngspice: `benches/blocks/rppd_noise.sp` gives 4.3747e-17 V^2/Hz for a 2639 ohm rppd at tt against 4.3747e-17 V^2/Hz from 4kTR.

The block benches were also run at the crossings that the specification's ranges allow, on the extracted core. Their commands and figures are kept in doc/design_review.rst. Every row holds there except the bias headroom at ss, 1.08 V, 85 C with bcs passives (6.2 mV, every device still saturated), which stands in `signoff/pending` with its three attempts.

## Noise against a plain CG stage

design/cg_plain.sp is a plain CG stage at the CG-CS core's supply current (I1 + I2), matched to 50 ohm, loaded by the same mixer input and biased from the LNA's own bias block. The match fixes its transconductance, so M1 and its tail carry the LNA's I1 into a 265 ohm load and a sink beside the signal path draws the rest of the current. Carrying the whole current in M1 needs a Vdsat of 0.5 V, and a bleed beside a larger load adds more noise than the load saves (doc/failures.md). The plaincg bench takes its NF at its single output in the same way as the LNA's.

| corner | LNA NF (dB) | plain CG NF (dB) | CG share of F - 1 at 1 GHz, LNA | same, plain CG | plain CG current (mA) | LNA I1 + I2 (mA) |
|---|---|---|---|---|---|---|
| tt | 3.41 | 3.95 | 0.014 | 0.51 | 8.01 | 8.0 |
| slow | 2.98 | 3.77 | 0.031 | 0.56 | 4.90 | 4.8 |
| fast | 3.86 | 4.16 | 0.006 | 0.46 | 12.10 | 12.2 |
| fast_low | 3.88 | 4.27 | 0.012 | 0.51 | 10.81 | 11.0 |

The cancelling removes nearly all of the CG device's share, and the LNA's NF lies 0.3 to 0.8 dB under the plain stage's. These figures come from the same sign-off run, the LNA's on its extracted core and the plain stage's on its schematic.

## Real-number model

model/lna.sv gives the differential gain over the pin voltage as the CG path less the CS path. Each path is a transconductance into its output's load, which is a conductance and a capacitance in parallel with a series branch for the mixer input (and at OUTN the dummies). The CS path adds the CC-RB2 high-pass and a pole at the cascode node. White noise at the pin gives the band's worst NF. Its parameters come from the model bench (`benches/model/model.tcl`), which runs the CG and CS paths of the drawn core with the schematic bias blocks at the same corner, writes a parameter set, runs the model in Icarus with tones at 0.3, 1 and 2.5 GHz, and compares it with the whole LNA's own ac run. The model lies within 0.04 dB of the transistors at every corner. `make model-params` keeps the generated sets in model/params. The datasheet (doc/datasheet.md) gives the parameters, band edges and NF at each corner and the model's use.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. In the sign-off run above each was caught.

| fault | slip | caught by |
|---|---|---|
| startup_injector_open | the start-up injector's source is wired to a net of its own | startup: 12 us at tt (the core stays at 2 nA, counted as the run's length), and at one more corner |
| cascode_bias_two_fingers | the cascode bias's triode device is drawn with two fingers | balance_gain: 1.73 dB at fast_low. The model's CS gain at tt falls from 9.46 to 8.51 dB (g_cs 51.4 to 46.8 mS) |
| layout_r2_open | one R2 unit's OUTN via is left out (signoff/lna_core.toml) | lvs |

## Layout

![lna_core layout](doc/lna_core_layout.png)

lna_core is drawn by `layout/lna_core.tcl`, which places the kit's Magic device generators and wires them by hand. The cell is 147.4 x 165.6 um. M2 is drawn as its parts A and B side by side under MC2, with the cascode node as one Metal2 plate, and M1 sits in the same row with MT below it. R1 and the three R2 units form one row of equal rppd units with a dummy unit at both ends. The four OUTN shunts sit at the left end of the bleed row and the OUTP shunt beside the last dummy. The gain control (the inverter pair and the part B feed switches) is placed at the left edge, and GLB runs from it on Metal4 and GLD on Metal5 over the VDD strap. RB2A and RB2B lie along the CS VSS strap, CCA and CCB form a column at the lower left with their bottom plates on RFIN, and a TopMetal1 bridge joins them to the top plate of CSH beside them. The CG switch sits under CG, and the low-gain trim CTL above CTRIM. `signoff run signoff/lna_core.toml` finds zero DRC errors, an LVS match and a capacitance-only extraction, simulates the gain on the extracted core at the four corners, and catches the planted layout fault (one R2 unit left open). The project's own script `layout/rules.tcl` measures LU.b (farthest N+ point 14.1 um from a substrate tie, 0 violations) and the wide-line spacing rules (0 violations) on the GDS in every CI run. The picture is generated by `layout/plot_layout.py` from build/layout/lna_core.gds.

## Using it

You need the machine's ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Tcl 8.6 with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. The datasheet's plots need Python with matplotlib.

    make layout # draw lna_core into build/layout/lna_core.gds
    make        # the main benches at tt (signoff sim), with their figures
    make rules  # LU.b and the wide-line spacing on the drawn core
    make iip3   # the two-tone record at tt
    make model-params   # the model bench at every corner, its parameter sets kept in model/params
    make test   # the script tests, the layout and its rules, then signoff run on every configuration

`make CORNER=slow` runs the main benches at another corner. The headroom and noise benches find the core's inner nets and devices by their extracted names, so they need the drawn core. The block benches in `benches/blocks/` run with their corner chosen at run time, for example `signoff sim benches/blocks/blocks.toml bias --corner slow_hot`. That configuration holds the locked corners and the crossings, and it is not run in CI.

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | the blocks, one hand-written subcircuit a file |
| layout/ | the core's Magic script, the rule script and the picture script |
| benches/ | the decks that signoff runs, the shared port, mixer load and harness, and `post/` with the Tcl measurement scripts |
| benches/blocks/ | block-level decks and their configuration with the crossings, run outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| model/ | the real-number model and its generated parameter sets |
| benches/model/ | the model bench: the stage decks, the parameter extraction and the tone bench |
| tests/ | the tests of the measurement, rule and model scripts, their cases, and the planted faults |
| doc/ | the datasheet with its plots and their script, the design review and the design failures |
