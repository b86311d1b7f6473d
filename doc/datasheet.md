# lufbalun datasheet

lufbalun is an inductorless wideband balun LNA for IHP SG13G2. It takes a single-ended 50 ohm input and drives a passive mixer differentially from 0.3 to 2.5 GHz at 1.2 V. A common-gate stage matches the input and gives OUTP, and a common-source stage senses the same input and gives OUTN. The CG device's channel noise reaches both outputs in phase and cancels in OUTP - OUTN, while the signal adds. The block has its own constant-gm bias with start-up, a replica bias for the core, and a common-mode output (VCM) that biases the mixer. It uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and no inductor.

## Pins

| pin | direction | function | DC level at tt |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | 1.2 V |
| VSS | ground | | 0 V |
| RFIN | input | 50 ohm RF input. Connect it through a DC block, because the pin sits at its own bias. | 0.49 V |
| OUTP | output | CG output, the non-inverting half of the differential output | 0.85 V |
| OUTN | output | CS output, the inverting half | 0.80 V |
| VCM | output | common-mode level for the mixer's load resistors, a source follower with 10 pF of decoupling | 0.30 V |

The DC levels of OUTP, OUTN and VCM are the model bench's operating point in the sign-off run named below. RFIN's level comes from an operating-point run of the same tree at tt made while the model bench was set up, outside that run.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 50 ohm, through an off-chip DC block of 1 nF or more |
| load on OUTP and on OUTN | one passive-mixer input: 0.5 pF in series with two 8/0.13 um switches held on, each into 2 kohm to VCM |
| load on VCM | the mixer's load resistors only (no DC current out of VCM) |
| bias | none from outside. The block starts by itself on a supply ramp of 1 us to 10 ms. |

The results below hold at four corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) and fast_low (ff, 1.08 V, 85 C, bcs passives).

## Results

Every figure in this section comes from one run, `signoff run signoff/lna.toml` on this tree (commit a4ca39e), in which lna_core is its extracted layout (Magic, capacitance only) and the bias blocks are their schematics with estimated wire loads. The gain is the differential output over the input-pin voltage.

| row | limit | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| gain, least from 0.3 to 2.5 GHz (dB) | at least 13 | 14.63 | 13.21 | 15.34 | 14.83 |
| gain at 1 GHz (dB) | | 15.60 | 14.49 | 16.06 | 15.59 |
| NF, greatest from 0.3 to 2.5 GHz (dB) | at most 4.5 | 3.41 | 2.98 | 3.86 | 3.88 |
| NF at 1 GHz (dB) | | 3.20 | 2.73 | 3.68 | 3.69 |
| S11, greatest from 0.3 to 2.5 GHz (dB) | at most -8 | -9.39 | -8.96 | -8.99 | -9.14 |
| input at 2.5 GHz (ohm in parallel with pF) | | 52.8, 0.89 | 64.1, 0.81 | 47.6, 0.99 | 48.5, 0.96 |
| amplitude balance at 2.5 GHz (dB) | -1 to 1 | -0.02 | -0.18 | -0.22 | 0.28 |
| phase balance at 2.5 GHz (deg) | 172 to 188 | 184.0 | 182.7 | 186.7 | 186.4 |
| gain from a 1 GHz transient after power-up (dB) | at least 13 | 15.54 | 14.41 | 16.02 | 15.54 |
| start-up after a 1 us supply ramp (us) | at most 5 | 2.97 | 3.67 | 2.43 | 2.56 |
| start-up after a 10 ms supply ramp (us from its start) | at most 10005 | 9870 | 9905 | 9835 | 9858 |
| least Re(Zin) from 10 MHz to 20 GHz (ohm) | at least 0 | 4.03 | 3.56 | 4.32 | 4.18 |
| bias blocks, least Vds - Vdsat (mV) | at least 50 | 62.5 | 57.7 | 75.2 | 60.8 |
| signal stacks, least Vds - Vdsat (mV) | at least 0 | 66.6 | 61.2 | 51.0 | 52.0 |
| CG noise suppression at 1 GHz (dB) | | 11.0 | 7.8 | 14.2 | 11.8 |
| VCM at the end of the transient (V) | | 0.301 | 0.223 | 0.379 | 0.348 |

At tt alone the same run gives a supply power of 11.26 mW (at most 16 mW) and a supply rejection at 100 MHz of 32.3 dB, the worst of 10 mismatch samples (32.3 to 35.5 dB, at least 25 dB). At ss, 1.08 V and 85 C the bias blocks keep 60.8 mV and the signal stacks 62.3 mV.

The tightest rows are the gain at slow (13.21 dB against 13 dB) and S11 at slow and fast (-8.96 and -8.99 dB against -8 dB). Note that the gain is held at the nominal corners only. In the 10-sample mismatch run of the ac bench at slow the least gain over the band spreads from 12.86 to 13.39 dB, so one sample in ten falls under 13 dB there. At tt it spreads from 14.39 to 14.75 dB.

The plots below were made by `doc/plot_curves.py` from the ac and noise runs of the same sign-off run. The grey band is the specified band, and the dashed lines are the limits.

![gain, NF and S11 at the corners](gain_nf_s11.png)

![amplitude and phase balance at the corners](balance.png)

### Mismatch

The ac bench is run with 10 fixed-seed mismatch samples at tt and at slow. Every sample holds the balance limits.

| corner | amplitude balance over the samples (dB) | sigma (dB) | phase balance over the samples (deg) | sigma (deg) |
|---|---|---|---|---|
| tt | -0.21 to 0.19 | 0.126 | 183.9 to 184.2 | 0.124 |
| slow | -0.44 to 0.09 | 0.162 | 182.5 to 183.1 | 0.210 |

### Crossings

The block benches were also run at the crossings of the specification's ranges, on the extracted core, with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`. These runs are not part of CI, and their full table is in the design review, section Crossings.

| crossing | gain (dB) | S11 (dB) | imbalance (dB) | phase (deg) | bias headroom (mV) | stack headroom (mV) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 14.60 | -9.12 | -0.19 | 183.9 | 60.8 | 62.3 |
| ff, 1.32 V, -40 C, bcs | 14.48 | -9.75 | 0.46 | 183.8 | 63.1 | 75.8 |
| ss, 1.08 V, -40 C, bcs | 13.48 | -9.87 | 0.56 | 183.8 | 61.5 | 62.8 |
| ff, 1.08 V, 85 C, wcs | 14.76 | -8.68 | -0.31 | 185.4 | 51.3 | 48.3 |
| ss, 1.08 V, 85 C, bcs | 14.77 | -9.63 | 0.55 | 185.1 | 6.2 | 20.6 |
| tt, 1.08 V, 85 C | 14.71 | -9.15 | 0.10 | 185.2 | 62.1 | 54.2 |

Note that at ss, 1.08 V, 85 C with bcs passives the bias blocks keep only 6.2 mV over Vdsat (IC output) against the 50 mV that the headroom row asks. Every device is still saturated and the gain and match hold there. This case is listed as not met.

## Noise against a plain CG stage

A plain CG stage (design/cg_plain.sp) at the same supply current shows what the noise cancelling buys. It is matched to 50 ohm, loaded by the same mixer input, and biased from the LNA's own bias block, so its current follows the same constant-gm law. Because the match fixes its transconductance, M1 and its tail carry the LNA's I1 (1.5 mA at tt) into a 265 ohm load, and a sink beside the signal path draws the rest of the LNA's current. This gives the plain stage its best NF at equal current: the whole current through M1 needs a Vdsat of 0.5 V, and a PMOS bleed beside a larger load adds more noise than the load saves. Its NF is taken at its single output with the same .noise method, source at 290 K and the mixer's load resistors left out.

| corner | LNA NF (dB) | plain CG NF (dB) | CG device's share of F - 1 at 1 GHz, LNA | same, plain CG | plain CG stage current (mA) | LNA I1 + I2 (mA) | plain CG S11 (dB) | plain CG gain at 1 GHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.41 | 3.95 | 0.014 | 0.51 | 8.01 | 8.0 | -12.5 | 10.9 |
| slow | 2.98 | 3.77 | 0.031 | 0.56 | 4.90 | 4.8 | -12.8 | 10.5 |
| fast | 3.86 | 4.16 | 0.006 | 0.46 | 12.10 | 12.2 | -11.4 | 10.8 |
| fast_low | 3.88 | 4.27 | 0.012 | 0.51 | 10.81 | 11.0 | -11.8 | 10.7 |

The cancelling removes nearly all of the CG device's noise (its share of F - 1 falls from about 0.5 to 0.01), and the LNA's NF is 0.3 to 0.8 dB under the plain stage's at equal current. The gain in this table is at the plain stage's single output, and the LNA's is differential (15.6 dB at 1 GHz at tt). The LNA's I1 + I2 is taken from the drops across R1 and R2 in the same run. The plain stage's figures come from its schematic.

## Linearity

The two-tone bench (`make iip3`, the iip3 bench at tt) drives two equal tones at 1.00 and 1.02 GHz from the 50 ohm source at -35, -30 and -25 dBm of available power per tone, and reads the fundamentals and the products at 0.98 and 1.04 GHz at the differential output over a 50 ns window. The larger product and the weaker fundamental are used.

| figure | value at tt |
|---|---|
| IIP3, from the lowest level (dBm, available power per tone) | 11.9 |
| IM3 slope over the three levels (dB/dB) | 3.24 (3.11 and 3.37 between neighbouring levels) |
| fundamental slope (dB/dB) | 0.999 |
| IM3 at -35 dBm per tone (dBc) | -94.5 and -93.8 |
| gain at the lowest level (dB) | 15.59 |

The specification's stretch aim is at least -8 dBm, which is met. Above -25 dBm per tone the IM3 slope grows past 3.5 (3.85 between -25 and -20 dBm in a run made while the bench was set up), so the levels stay under that. The bench runs from the operating point, and the bias is checked at the end of the last run. A 10 ps and a 5 ps time step gave IIP3 within 0.06 dB of the bench's 20 ps step in runs made while the bench was set up.

## Power, start-up and VCM

| figure | tt | slow | fast | fast_low |
|---|---|---|---|---|
| supply power (mW) | 11.26 | | | |
| start-up after a 1 us ramp (us) | 2.97 | 3.67 | 2.43 | 2.56 |
| VCM (V) | 0.301 | 0.223 | 0.379 | 0.348 |
| VCM's 1 GHz residue (mV) | 0.012 | 0.020 | 0.029 | 0.025 |

The start-up time is measured from the start of the ramp until the bias core current, I1, I2 and VCM stay within 1 % of their operating-point values. A self-biased core that never starts counts as the whole run and fails. VCM moves from 0.22 V at slow to 0.38 V at fast. Of the 9.4 mA supply current at tt, I1 and I2 take 8.0 mA and the bias, replica and common-mode blocks the rest.

## Real-number model

model/lna.sv is a real-number SystemVerilog model with the ports of the LNA (VDD, VSS, RFIN, OUTP, OUTN and VCM as reals). The differential gain over the pin voltage is the sum of the two paths:

    A(s) = A_p(s) - A_n(s)
    A_p(s) = g_cg / Y_p(s)
    A_n(s) = -g_cs (s/w_hp) / (1 + s/w_hp) / (1 + s/w_cs) / Y_n(s)
    Y(s) = g_load + s c_load + s c_branch / (1 + s r_branch c_branch)

Each output's load is a conductance and a capacitance in parallel with a series branch, which stands for the mixer input (0.5 pF in series with its switches and load resistors) and at OUTN for the two dummy loads as well. In time the model steps the load's node equations by the trapezoidal rule and the CS path's high-pass and cascode pole by the bilinear transform, every 1 ps.

The added noise is white at the pin, with the density 4 k T0 Rs (F - 1) / |1 + Rs Y_in|^2 from a 50 ohm source, where F is the band's greatest noise factor and Y_in = g_in + j w c_in is taken at the frequency of that noise factor (f_noise). It is drawn from a seeded normal source at every step, so the model's NF is the band's worst at every frequency. The outputs sit at their DC levels (v_outp, v_outn) and VCM at v_vcm. Below a supply of 0.9 V the outputs sit at VSS.

Use it in Icarus Verilog:

    iverilog -g2012 -o sim model/lna.sv your_bench.sv
    vvp sim +lna_params=model/params/lna_tt.params [+lna_seed=N] [+lna_quiet]

`+lna_quiet` turns the noise off. A missing, garbled or incomplete parameter file stops the run with an error.

The parameter sets in model/params are generated by the model bench (`make model-params`) from runs of the CG and CS paths of the drawn core with the schematic bias blocks, at each corner. Each stage's transconductance is taken with its output held at AC ground, and its load (with the mixer input) with the pin held at AC ground, fitted from 10 MHz to 3 GHz. The CS stage's high-pass corner (CC with RB2) and its pole at the cascode node come from its transconductance. The noise factor is the greatest over the band from the model bench's own .noise run.

| parameter | unit | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| g_cg | mS | 22.70 | 16.69 | 29.70 | 27.33 |
| 1/g_load_p | ohm | 155.5 | 194.5 | 117.6 | 125.5 |
| c_load_p | fF | 268 | 279 | 259 | 257 |
| c_branch_p | fF | 464 | 507 | 420 | 422 |
| r_branch_p | ohm | 1225 | 1350 | 1126 | 1174 |
| g_cs | mS | 51.45 | 40.79 | 61.81 | 57.31 |
| 1/g_load_n | ohm | 69.8 | 77.5 | 62.5 | 61.7 |
| c_load_n | fF | 508 | 507 | 509 | 526 |
| c_branch_n | fF | 1559 | 1670 | 1471 | 1474 |
| r_branch_n | ohm | 369 | 405 | 337 | 340 |
| f_cs | GHz | 15.7 | 11.8 | 19.7 | 18.7 |
| f_hp | MHz | 3.82 | 3.23 | 4.58 | 4.57 |
| g_in | mS | 17.75 | 14.74 | 19.61 | 19.29 |
| c_in | fF | 921 | 834 | 1025 | 996 |
| noise_factor |  | 2.195 | 1.987 | 2.432 | 2.446 |
| f_noise | GHz | 2.5 | 2.5 | 2.5 | 2.5 |
| v_outp | V | 0.853 | 0.860 | 0.828 | 0.649 |
| v_outn | V | 0.800 | 0.814 | 0.765 | 0.576 |
| v_vcm | V | 0.309 | 0.242 | 0.382 | 0.351 |

The model bench runs the model in Icarus with a tone at 0.3, 1 and 2.5 GHz and compares its gain with the whole LNA's transistor gain from its own ac run. It stops if the model's tone gain and its own equations differ by more than 0.05 dB. The model's band edges are the 3 dB points of its pin gain around its peak, searched from 100 kHz to 10 THz. An edge outside that range is reported as missing, not as the range's end. Every figure below is from the model bench of the same sign-off run (commit a4ca39e).

| figure | tt | slow | fast | fast_low |
|---|---|---|---|---|
| model gain at 1 GHz (dB) | 15.598 | 14.492 | 16.056 | 15.588 |
| transistor gain at 1 GHz (dB) | 15.599 | 14.492 | 16.058 | 15.591 |
| model less transistors at 1 GHz (dB, limit 0.5) | -0.001 | 0.000 | -0.002 | -0.003 |
| model less transistors at 0.3 GHz (dB) | 0.002 | 0.012 | -0.009 | -0.008 |
| model less transistors at 2.5 GHz (dB) | -0.017 | -0.032 | -0.009 | -0.008 |
| CG path gain at 1 GHz (dB) | 9.69 | 8.67 | 9.91 | 9.71 |
| CS path gain at 1 GHz (dB) | 9.46 | 8.27 | 10.17 | 9.43 |
| peak gain (dB) | 16.99 | 16.07 | 17.27 | 16.80 |
| lower 3 dB edge (MHz) | 2.67 | 2.20 | 3.32 | 3.21 |
| upper 3 dB edge (GHz) | 3.24 | 2.60 | 4.08 | 3.94 |
| NF (dB) | 3.41 | 2.98 | 3.86 | 3.88 |

The peak gain lies below the band, where the mixer input draws little current, so the upper edge at slow (2.60 GHz) lies just above the band. The lower edge is set by CC with RB2 in the CS path. Below it the CS path drops out and the CG path alone is left.

## Layout

![lna_core layout](lna_core_layout.png)

The CG-CS core (lna_core) is drawn by `layout/lna_core.tcl` with the kit's Magic device generators and is 134.8 x 127.1 um. The picture is made by `layout/plot_layout.py` from build/layout/lna_core.gds. `signoff run signoff/lna_core.toml` finds zero DRC errors and an LVS match, extracts its capacitance, and simulates the gain on the extracted core at the four corners. The bias generator, the replica bias and the common-mode network are not drawn yet, so they are simulated from their schematics.
