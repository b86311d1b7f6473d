# lufbalun

lufbalun is an inductorless wideband balun LNA for the shared receiver of a multi-band radio on IHP SG13G2. It takes a single-ended 50 ohm input and drives a passive mixer differentially from 0.3 to 2.5 GHz at 1.2 V. A common-gate (CG) stage matches the input with its own transconductance and gives OUTP. A common-source (CS) stage senses the same input node and gives OUTN. The CG channel noise leaves the two outputs in phase while the signal leaves them in antiphase, so the noise cancels in OUTP - OUTN (Andriesei, "Noise cancellation techniques used in CMOS low noise amplifiers", section IV). The circuit uses sg13_lv MOS, rppd resistors and cap_cmim capacitors only, and has no coil.

```
            VDD                                   VDD
             |                                     |
            R1 220                               R2 = R1/3 (3 units)
             |                                     |
   OUTP -----+                                     +----- OUTN --- 2 dummy mixer loads to VSS
             |                                     |
   VBCG --| M1 (CG)                      VBCC --| MC2 (cascode)
             |                                     |
   RFIN -----+-------- CC 3 pF ---+--------| M2 (CS)
   (50 ohm   |                    |           |
    port)  MT tail + RT       RB2 10k        VSS
             |                    |
            VSS                  VBCS

   lna_bias (constant-gm, start-up) --IT IS IC IF--> lna_replica --VBT VBCG VBCS VBCC--> lna_core
                                              IF --> lna_cm --> VCM (mixer common mode)
```

## Blocks

| file | block | ports |
|---|---|---|
| design/lna_cg.sp | CG stage: M1, tail MT with RT, R1, gate decoupling, tail gate filter | VDD VSS RFIN OUTP VBCG VBT |
| design/lna_cs.sp | CS stage: CC, RB2, M2 under MC2, R2, two dummy loads | VDD VSS RFIN OUTN VBCS VBCC |
| design/lna_core.sp | both stages and the 30 fF phase trim at OUTP | VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC |
| design/lna_bias.sp | constant-gm beta multiplier, start-up, PMOS current outputs | VDD VSS IT IS IC IF |
| design/lna_replica.sp | tail, M1 and CS copies at the core's terminal voltages | VDD VSS IT IS IC VBT VBCG VBCS VBCC |
| design/lna_cm.sp | rppd divider with a diode copy, source follower, VCM decoupling | VDD VSS IF VCM |
| design/lna.sp | top | VDD VSS RFIN OUTP OUTN VCM |

VBCG is not fed by a PMOS output. It hangs 0.1 V under VDD on an rppd, and a tail copy sets its current, because a PMOS source at VBCG has no headroom at the slow corner. The bias generator therefore has no IG output.

## Results at typical

All figures are from the schematic (no layout exists yet), at tt (1.2 V, 27 C), from `signoff run signoff/lna.toml`. The psrr figure is the worst of the 10 fixed-seed mismatch samples.

| row | figure at tt | limit | bench |
|---|---|---|---|
| gain | 15.35 dB least over 0.3 to 2.5 GHz (15.74 dB at 1 GHz) | at least 13 dB | ac |
| nf | 3.06 dB greatest over the band (2.93 dB at 1 GHz, 3.06 dB at 2.5 GHz) | at most 4.5 dB | noise |
| s11 | -10.45 dB greatest over the band, at 2.5 GHz | at most -8 dB | ac |
| psrr | 31.6 dB worst of 10 mismatch samples (31.6 to 48.9 dB) | at least 25 dB | psrr |
| balance_gain | -0.10 dB at 2.5 GHz | within 1 dB | ac |
| balance_phase | 183.2 deg at 2.5 GHz | 180 +- 8 deg | ac |
| power | 10.65 mW | at most 16 mW | power |
| function_tt | 15.73 dB from a transient after power-up, 1 GHz at -30 dBm | at least 13 dB | function |
| startup | 2.83 us to 1 % after a 1 us ramp | at most 5 us | startup |
| stability | 4.90 ohm least Re(Zin), 10 MHz to 20 GHz | at least 0 ohm | wideband |
| headroom | 96.9 mV least Vds - Vdsat of the bias blocks | at least 50 mV | headroom |
| core_headroom | 104.1 mV least Vds - Vdsat of M1, MT, M2, MC2 | at least 0 mV | headroom |
| startup_slow_ramp | 9868 us to 1 % from the start of a 10 ms ramp | at most 10005 us | startup_ramp |
| cg_suppression | 11.7 dB at 1 GHz | none (stretch) | noise |
| nf_typical | 3.06 dB | at most 3.5 dB (stretch) | noise |
| model_gain | not built | within 0.5 dB | model |

At 1 GHz the noise factor splits as follows at tt (part of F - 1): CS devices 0.27, R1 0.26, tail MT 0.21 and its RT 0.11, R2 0.08, M1 after cancelling 0.011, dummy loads 0.011, the other devices under 0.01 each. The gate capacitance (Cgg with overlaps) of M1 and M2 from the operating point is 0.147 pF and 0.379 pF, and I2 (6.40 mA) lies within 0.7 % of 50 times the replica current (6.36 mA). At 2.5 GHz the input pin looks like 55.4 ohm in parallel with 0.75 pF (from Zin in the same ac run).

The corners (slow, fast, fast_low) are run by the same command, and every row they miss stands in `signoff/pending` with its figure. The noise figure counts every device of the LNA and the mixer load's switches, but not the load's 2 kohm rppd resistors. The source resistor is held at 290 K. The kit's rppd makes thermal noise in ngspice: `benches/blocks/rppd_noise.sp` gives a density of 4.3747e-17 V^2/Hz for a 2639 ohm rppd against 4.3747e-17 V^2/Hz from 4kTR (ratio 0.999999), so NF figures include the resistors' noise.

## Using it

You need the machine's ngspice 45, Tcl 8.6 with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`.

    make        # the main benches at tt (signoff sim), with their figures
    make test   # the measurement tests, then signoff run on every configuration

`make CORNER=slow` runs the main benches at another corner. The decks in `benches/blocks/` are block-level decks for runs outside CI; copy the PDK's `.spiceinit` beside them and run them with `PDK=ihp-sg13g2 ngspice -b DECK`.

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | the blocks, one hand-written subcircuit a file |
| benches/ | the decks that signoff runs, the shared port, mixer load and harness, and `post/` with the Tcl measurement scripts |
| benches/blocks/ | block-level decks run outside CI |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the tests of the measurement scripts, and their cases |
| doc/ | the design review and the design failures |
