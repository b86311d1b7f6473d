# lufbalun datasheet

lufbalun is an inductorless wideband balun LNA for IHP SG13G2. It takes a single-ended 50 ohm input and drives a passive mixer differentially from 0.3 to 2.5 GHz at 1.2 V. A common-gate stage matches the input and gives OUTP, and a common-source stage senses the same input and gives OUTN. The CG device's channel noise reaches both outputs in phase and cancels in OUTP - OUTN, while the signal adds. The block has its own constant-gm bias with start-up, a replica bias for the core, and a common-mode output (VCM) that biases the mixer. A low-gain mode takes about 12 dB of gain away for strong signals, and a power-down input turns every current off. It uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and no inductor.

## Pins

| pin | direction | function | DC level at tt |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | 1.2 V |
| VSS | ground | | 0 V |
| RFIN | input | 50 ohm RF input. Connect it through a DC block, because the pin sits at its own bias. A strong tone lifts its mean (see Compression). | 0.50 V |
| OUTP | output | CG output, the non-inverting half of the differential output | 0.83 V (1.07 V in low gain) |
| OUTN | output | CS output, the inverting half | 0.77 V (1.11 V in low gain) |
| VCM | output | common-mode level for the mixer's load resistors, a source follower with 10 pF of decoupling | 0.30 V |
| PD | input | 1.2 V logic. High turns the LNA off. | |
| GL | input | 1.2 V logic. High selects low gain. | |

The DC levels of OUTP, OUTN and VCM in high gain are the model bench's operating point in the sign-off run named below. RFIN's level and the low-gain levels come from operating-point runs of the schematic core at tt made while the gain step was centred, outside that run.

| mode | PD | GL | supply current at tt |
|---|---|---|---|
| off | 1 | x | 0.115 uA |
| high gain | 0 | 0 | 9.55 mA |
| low gain | 0 | 1 | 7.68 mA |

The supply currents come from the sign-off run of commit 554725d: off from the modes bench, high gain from the power bench (11.46 mW at 1.2 V), and low gain from the ac bench's operating point. After PD falls, the gain is within 1 dB of its final value in 0.81 us at the slowest corner. After a GL edge it is within 0.5 dB in 134 ns at the slowest corner. A change of mode moves RFIN's DC level by at most 5.9 mV (at fast), so the off-chip DC block takes only a small charge.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 50 ohm, through an off-chip DC block of 1 nF. With a much larger block (100 nF), ready rises before the gain has settled, because the block charges only after PD falls. |
| input level | at most 0 dBm available from the 50 ohm source |
| load on OUTP and on OUTN | one passive-mixer input: 0.5 pF in series with two 8/0.13 um switches held on, each into 2 kohm to VCM |
| load on VCM | the mixer's load resistors only (no DC current out of VCM) |
| bias | none from outside. The block starts by itself on a supply ramp of 1 us to 10 ms. |

The results below hold at four corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives) and fast_low (ff, 1.08 V, 85 C, bcs passives).

## Results

Every figure in this section comes from one run, `signoff run signoff/lna.toml` on a clean clone of commit 554725d (SIGNOFF PASS), in which lna_core is its extracted layout (Magic, capacitance only) and the bias blocks are their schematics with estimated wire loads, except the noise figures. Those come from `signoff sim signoff/lna.toml BENCH --corner tt,slow,fast,fast_low` of the noise, plaincg and model benches on commit fd2eb8a, on the same extracted core and schematic bias blocks, with the port's 50 ohm source resistor set to 290 K. The gain is the differential output over the input-pin voltage.

| row | limit | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| gain, least from 0.3 to 2.5 GHz (dB) | at least 13 | 14.90 | 13.51 | 15.65 | 15.02 |
| gain at 1 GHz (dB) | | 16.00 | 14.92 | 16.51 | 15.92 |
| NF, greatest from 0.3 to 2.5 GHz (dB) | at most 4.5 | 3.63 | 3.19 | 4.09 | 4.12 |
| NF at 1 GHz (dB) | | 3.38 | 2.89 | 3.88 | 3.90 |
| S11, greatest from 0.3 to 2.5 GHz (dB) | at most -8 | -9.41 | -8.86 | -9.21 | -9.23 |
| input at 2.5 GHz (ohm in parallel with pF) | | 53.3, 0.88 | 64.9, 0.81 | 47.1, 0.97 | 48.7, 0.95 |
| amplitude balance at 2.5 GHz (dB) | -1 to 1 | -0.03 | -0.14 | -0.15 | 0.17 |
| amplitude balance, largest from 0.3 to 2.5 GHz (dB) | stretch, -1 to 1 | 0.32 | 0.60 | -0.31 | 0.28 |
| phase balance at 2.5 GHz (deg) | 172 to 188 | 182.7 | 182.0 | 184.3 | 184.2 |
| gain from a 1 GHz transient after power-up (dB) | at least 13 | 15.94 | 14.84 | 16.45 | 15.86 |
| start-up after a 1 us supply ramp (us) | at most 5 | 2.57 | 3.13 | 2.14 | 2.17 |
| start-up after a 10 ms supply ramp (us from its start) | at most 10005 | 9903 | 9913 | 9897 | 9899 |
| least Re(Zin) from 10 MHz to 20 GHz (ohm) | at least 0 | 3.77 | 3.34 | 4.11 | 3.96 |
| bias blocks, least Vds - Vdsat in both modes (mV) | at least 50 | 61.5 | 56.2 | 72.7 | 58.4 |
| shunt-gate tracking loop, phase margin, worse mode (deg) | at least 45 | 90.1 | 89.9 | 89.8 | 86.7 |
| signal stacks, least Vds - Vdsat (mV) | at least 0 | 64.0 | 61.2 | 66.3 | 46.7 |
| CG noise suppression at 1 GHz (dB) | | 10.3 | 7.4 | 13.2 | 11.0 |
| S11 with 150 fF at RFIN (dB) | stretch, at most -8 | -8.22 | -7.62 | -8.22 | -8.22 |
| VCM at the end of the transient (V) | | 0.293 | 0.241 | 0.339 | 0.278 |

At tt alone the same run gives a supply power of 11.46 mW (at most 16 mW) and a supply rejection at 100 MHz of 32.0 dB, the worst of 10 mismatch samples (32.0 to 35.2 dB, at least 25 dB). The NF at tt is 3.63 dB, which misses the specification's stretch aim of at most 3.5 dB at typical. At ss, 1.08 V and 85 C with wcs passives the bias blocks and the signal stacks keep their headroom (rows headroom_slow_hot and core_headroom_slow_hot).

The tightest rows are the gain at slow (13.51 dB against 13 dB, and 13.15 dB as the mean less three sigma over mismatch), S11 at slow (-8.86 dB against -8 dB), the low-gain phase balance at slow (186.4 against 188 degrees), the bias blocks' headroom at slow (56.2 mV, the shunt-gate tracking loop's fold source), the signal stacks' headroom at fast_low (46.7 mV) and the NF at fast_low (4.12 dB against 4.5 dB). Note that with 150 fF of pad and ESD capacitance at RFIN, S11 misses -8 dB at slow.

The plots below were made by `doc/plot_curves.py` from the ac and noise benches run with `signoff sim` on commit fd2eb8a (the ac figures there equal the sign-off run's), in high gain. The grey band is the specified band, and the dashed lines are the limits.

![gain, NF and S11 at the corners](gain_nf_s11.png)

![amplitude and phase balance at the corners](balance.png)

### Low gain and the modes

The ac and noise benches run each analysis a second time with GL high, and the modes bench runs one transient through power-up with PD high, PD falling, and a GL rise and fall, with a 1 GHz tone behind the 50 ohm port and its 1 nF DC block. In the modes bench the control block lna_ctrl drives PD and GL from its clock, reset, en and gain_low (README, section Control block), and its rows below come from the same sign-off run, the NF in low gain from the noise run of commit fd2eb8a.

| row | limit | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| gain step at 1 GHz, high less low (dB) | 10 to 14 | 11.97 | 12.16 | 11.61 | 11.33 |
| gain in low gain, least from 0.3 to 2.5 GHz (dB) | | 3.63 | 2.20 | 4.58 | 4.25 |
| gain in low gain at 1 GHz (dB) | | 4.03 | 2.76 | 4.89 | 4.59 |
| S11 in low gain, greatest from 0.3 to 2.5 GHz (dB) | at most -8 | -9.84 | -10.01 | -9.72 | -10.06 |
| amplitude balance in low gain at 2.5 GHz (dB) | -1 to 1 | 0.03 | -0.24 | 0.38 | 0.41 |
| amplitude balance in low gain, largest from 0.3 to 2.5 GHz (dB) | stretch, -1 to 1 | 0.17 | -0.24 | 0.43 | 0.48 |
| phase balance in low gain at 2.5 GHz (deg) | 172 to 188 | 184.9 | 186.4 | 184.3 | 184.8 |
| NF in low gain, greatest from 0.3 to 2.5 GHz (dB) | at most 12 | 9.50 | 9.07 | 9.70 | 9.51 |
| signal stacks in low gain, least Vds - Vdsat (mV) | at least 0 | 107.3 | 90.9 | 131.2 | 60.6 |
| supply current with PD high (uA) | at most 1 at tt, 10 at fast | 0.115 | 0.0013 | 3.84 | 3.49 |
| PD falling to gain within 1 dB (us) | at most 5 | 0.61 | 0.81 | 0.61 | 0.61 |
| GL edge to gain within 0.5 dB, worse edge (ns) | at most 200 | 64 | 134 | 38 | 38 |
| gain within 1 dB to ready rising, least edge (ns) | at least 0 | 258 | 198 | 276 | 276 |

The wake is seen in 10 ns tone bursts every 200 ns, so it reads in steps of 0.2 us. GL rising settles in 14 to 16 ns. GL falling takes longer, because part B of M2 must bring its gate back through its feed and VBCC must recover after the cascode node moves. The shunts' gate level comes from a loop that holds a shunt finger at 3.75 R1 units at every corner (within 0.83 % in its block bench, with a phase margin of 86.7 to 90.6 degrees in the stability bench of the same sign-off run), so the low-gain balance spreads over 0.65 dB across the corners, the cascode node's lag setting the rest.

### Compression

The compression bench takes the available input power at which the gain over the pin has fallen 1 dB at 1 GHz, for a continuous tone. The sign-off run of commit 554725d gives p1db_low +0.4 dBm at tt and -2.3 dBm at slow (at least -4 dBm), and p1db_high -10.0 dBm at tt (a record), with small-signal gains at 1 GHz of 15.98 dB (high) and 4.03 dB (low) at tt. Above 0 dBm, the input shunt switch can see more than the kit's 1.6 V rating (at +2 dBm in low gain at the fast corner it does). The table and the long runs below were made on the release-2 first cut, before the shunts tracked the loads, with `signoff sim signoff/lna.toml compression --corner tt` (extracted core).

| figure | high gain | low gain |
|---|---|---|
| input 1 dB compression point (dBm available) | -10.2 (stretch record) | -0.9 (at least -4) |
| small-signal gain at 1 GHz (dB) | 15.96 | 3.80 |
| RFIN's mean rise at the highest level (mV) | 30.5 at -7 dBm | 114.3 at +2 dBm |

A strong tone lifts RFIN's mean, because the pin's only DC paths (M1 and the tail) pass more current on one half of the tone than the other, and the 1 nF DC block follows in about 150 ns. The gain falls further as RFIN rises. Each level of the bench therefore starts with the DC block charged to a trial level, which the bench steps until the block's mean current in the 4 to 9 ns window is under 3 uA (the post script fails a level above 5 uA).

Runs of 1 to 1.5 us with the real DC block from the operating point (the same extracted core at tt, outside CI) settle within 600 ns and give:

| level (dBm) | gain, 1 us run (dB) | gain, bench (dB) | RFIN rise, 1 us run (mV) | RFIN rise, bench (mV) |
|---|---|---|---|---|
| high gain, -10 | 14.92 | 14.91 | 14.7 | 14.0 |
| low gain, -2.5 | 3.37 | 3.32 | 36.1 | 30.4 |
| low gain, -1 | 2.94 | 2.84 | 56.6 | 48.6 |

In low gain a node slower than the 9 ns window, beside the DC block, leaves the bench 0.05 to 0.10 dB under the long runs; it was not identified. From the long runs (also at -14, -12 and -10.5 dBm in high gain and -8, -6, -4 and -2 dBm in low gain), the high-gain point interpolates to about -10.1 dBm and the low-gain point extrapolates from -1 dBm (0.87 dB of fall) to about -0.6 dBm, so the bench reads them about 0.1 and 0.3 dB low. The first 9 ns of a tone, before the DC block moves, give +5.5 dBm in low gain, which the bench reported before it started from the block's steady state (doc/failures.md).

### Mismatch

The ac bench is run with 10 fixed-seed mismatch samples at tt, slow and fast for the high-gain balance, and with 30 at slow for the gain and at slow and fast for the low-gain balance (statistic "3sigma"). Figures from the sign-off run of commit 554725d (the high-gain balance at fast over its 30 samples in the last row):

| figure | corner | mean | sigma | mean less and plus 3 sigma |
|---|---|---|---|---|
| least in-band gain (dB) | slow | 13.51 | 0.123 | 13.15, 13.88 |
| low-gain balance at 2.5 GHz (dB) | slow | -0.23 | 0.221 | -0.89, 0.44 |
| low-gain balance at 2.5 GHz (dB) | fast | 0.40 | 0.149 | -0.05, 0.85 |
| high-gain balance at 2.5 GHz (dB) | fast | -0.13 | 0.096 | -0.41, 0.16 |

| corner | amplitude balance over the samples (dB) | sigma (dB) | phase balance over the samples (deg) | sigma (deg) |
|---|---|---|---|---|
| tt | -0.10 to 0.14 | 0.081 | 182.5 to 183.0 | 0.150 |
| slow | -0.25 to 0.05 | 0.108 | 181.7 to 182.3 | 0.203 |
| fast | -0.20 to 0.01 | 0.067 | 184.0 to 184.6 | 0.220 |

`make mismatch` (100 samples at slow, outside CI, on commit 554725d) gives the least in-band gain a mean of 13.52 dB and a sigma of 0.124 dB, and the low-gain balance at 2.5 GHz a mean of -0.21 dB and a sigma of 0.224 dB (README, section Margin over mismatch). Over those samples the high-gain balance reaches 1.24 dB at 0.3 GHz in one sample, against the stretch limit of 1 dB that is held at the nominal corners.

### Crossings

The block benches were also run at the crossings of the specification's ranges, on the extracted core, with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`. These runs are not part of CI, and their table is in the design review, section Crossings, with the cases that are not met.

## Noise against a plain CG stage

A plain CG stage (design/cg_plain.sp) at the same supply current shows what the noise cancelling buys. It is matched to 50 ohm, loaded by the same mixer input, and biased from the LNA's own bias block, so its current follows the same constant-gm law. Because the match fixes its transconductance, M1 and its tail carry the LNA's I1 (1.5 mA at tt) into a 265 ohm load, and a sink beside the signal path draws the rest of the LNA's current. This gives the plain stage its best NF at equal current: the whole current through M1 needs a Vdsat of 0.5 V, and a PMOS bleed beside a larger load adds more noise than the load saves. Its NF is taken at its single output with the same .noise method, the port's source resistor set to 290 K and the mixer's load resistors left out.

| corner | LNA NF (dB) | plain CG NF (dB) | CG device's share of F - 1 at 1 GHz, LNA | same, plain CG | plain CG stage current (mA) | LNA I1 + I2 (mA) | plain CG S11 (dB) | plain CG gain at 1 GHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.63 | 4.19 | 0.018 | 0.56 | 8.00 | 8.0 | -12.5 | 10.9 |
| slow | 3.19 | 4.01 | 0.038 | 0.61 | 4.89 | 4.8 | -12.8 | 10.5 |
| fast | 4.09 | 4.40 | 0.008 | 0.50 | 12.12 | 12.2 | -11.4 | 10.8 |
| fast_low | 4.12 | 4.51 | 0.015 | 0.55 | 10.94 | 11.0 | -11.7 | 10.7 |

The cancelling removes nearly all of the CG device's noise (its share of F - 1 falls from about 0.55 to 0.02), and the LNA's NF is 0.3 to 0.8 dB under the plain stage's at equal current. The gain in this table is at the plain stage's single output, and the LNA's is differential (16.0 dB at 1 GHz at tt). The LNA's I1 + I2 is taken from the drops across R1 and R2 in an ac run of the same tree (`signoff sim signoff/lna.toml ac --samples 0`). The plain stage's figures come from its schematic, in the plaincg run of commit fd2eb8a.

## Linearity

The two-tone bench (`make iip3`, the iip3 bench at every corner) drives two equal tones at 1.00 and 1.02 GHz from the 50 ohm source at six levels, -40 to -15 dBm of available power per tone in 5 dB steps, and reads the fundamentals and the products at 0.98 and 1.04 GHz at the differential output over a 50 ns window. The larger product and the weaker fundamental are used. The intercept is taken from the lower level of the lowest pair of neighbouring levels whose IM3 slope is 3 +- 0.5 and fundamental slope 1 +- 0.1. The figures are from `signoff sim signoff/lna.toml iip3 --corner CORNER`, run after the bench took this ladder, in high gain, not from the sign-off run.

| figure | tt | slow | fast | fast_low |
|---|---|---|---|---|
| IIP3 from the chosen pair (dBm, available power per tone) | 10.21 | 8.95 | 3.07 | 1.49 |
| chosen pair (dBm per tone) | -40, -35 | -40, -35 | -40, -35 | -40, -35 |
| IM3 slope of the pair (dB/dB) | 3.09 | 2.94 | 3.00 | 3.01 |
| IIP3 from -20 dBm per tone alone (dBm) | 6.84 | 12.49 | 2.85 | 0.44 |
| gain at the lowest level (dB) | 15.98 | 14.89 | 16.14 | 15.75 |

At tt the IM3 slope grows past 3.5 from -25 dBm per tone up (3.84 and 4.57 between the upper levels), and the products at -35 dBm are -90.3 and -90.0 dBc.

The specification's stretch aim is at least -8 dBm, which is met. The bench runs from the operating point, and the bias is checked at the end of the weakest run, before the strong tones shift it by rectification. The low-gain mode's linearity is given by its compression point above.

## Power, start-up and VCM

| figure | tt | slow | fast | fast_low |
|---|---|---|---|---|
| supply power (mW) | 11.46 | | | |
| start-up after a 1 us ramp (us) | 2.57 | 3.13 | 2.14 | 2.17 |
| VCM (V) | 0.293 | 0.241 | 0.339 | 0.278 |
| VCM's 1 GHz residue (mV) | 0.015 | 0.019 | 0.019 | 0.022 |

The start-up time is measured from the start of the ramp until the bias core current, I1, I2 and VCM stay within 1 % of their operating-point values. A self-biased core that never starts counts as the whole run and fails. VCM comes from an rppd divider whose lower leg holds a diode copy of the follower, so it moves from 0.24 V at slow to 0.34 V at fast. Of the 9.55 mA supply current at tt, I1 and I2 take 8.0 mA and the bias, replica and common-mode blocks the rest, of which the shunt-gate tracking loop takes 0.27 mA (its block bench). These figures come from the sign-off run of commit 554725d.

## Real-number model

model/lna.sv is a real-number SystemVerilog model of the LNA in high gain, with its analog ports (VDD, VSS, RFIN, OUTP, OUTN and VCM as reals). It has no PD or GL input yet. The differential gain over the pin voltage is the sum of the two paths:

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
| g_cg | mS | 22.76 | 16.77 | 29.63 | 27.69 |
| 1/g_load_p | ohm | 165.0 | 207.2 | 127.2 | 130.1 |
| c_load_p | fF | 270 | 272 | 272 | 275 |
| c_branch_p | fF | 454 | 499 | 409 | 412 |
| r_branch_p | ohm | 1183 | 1310 | 1079 | 1097 |
| g_cs | mS | 51.02 | 40.48 | 61.32 | 57.20 |
| 1/g_load_n | ohm | 74.6 | 82.9 | 66.5 | 65.2 |
| c_load_n | fF | 509 | 506 | 514 | 536 |
| c_branch_n | fF | 1564 | 1654 | 1481 | 1478 |
| r_branch_n | ohm | 364 | 399 | 331 | 331 |
| f_cs | GHz | 15.6 | 11.7 | 19.8 | 18.8 |
| f_hp | MHz | 4.08 | 3.18 | 5.21 | 4.99 |
| g_in | mS | 17.65 | 14.65 | 19.84 | 19.19 |
| c_in | fF | 915 | 833 | 1005 | 986 |
| noise_factor |  | 2.306 | 2.086 | 2.567 | 2.585 |
| f_noise | GHz | 2.5 | 2.5 | 0.3 | 2.5 |
| v_outp | V | 0.829 | 0.844 | 0.795 | 0.613 |
| v_outn | V | 0.769 | 0.792 | 0.722 | 0.532 |
| v_vcm | V | 0.297 | 0.249 | 0.340 | 0.279 |

The model bench runs the model in Icarus with a tone at 0.3, 1 and 2.5 GHz and compares its gain with the whole LNA's transistor gain from its own ac run. It stops if the model's tone gain and its own equations differ by more than 0.05 dB. The model's band edges are the 3 dB points of its pin gain around its peak, searched from 100 kHz to 10 THz. An edge outside that range is reported as missing, not as the range's end. Every figure below is from the model bench run with `signoff sim signoff/lna.toml model --corner tt,slow,fast,fast_low` on commit fd2eb8a, whose parameter sets are those in model/params. Its gain figures equal those of the sign-off run of commit 554725d.

| figure | tt | slow | fast | fast_low |
|---|---|---|---|---|
| model gain at 1 GHz (dB) | 15.989 | 14.911 | 16.495 | 15.909 |
| transistor gain at 1 GHz (dB) | 16.001 | 14.923 | 16.507 | 15.924 |
| model less transistors at 1 GHz (dB, limit 0.5) | -0.011 | -0.012 | -0.012 | -0.016 |
| model less transistors at 0.3 GHz (dB) | 0.005 | 0.011 | -0.003 | -0.003 |
| model less transistors at 2.5 GHz (dB) | 0.008 | 0.001 | 0.010 | 0.017 |
| CG path gain at 1 GHz (dB) | 10.11 | 9.13 | 10.44 | 10.02 |
| CS path gain at 1 GHz (dB) | 9.82 | 8.64 | 10.52 | 9.76 |
| peak gain (dB) | 17.51 | 16.62 | 17.82 | 17.24 |
| lower 3 dB edge (MHz) | 2.84 | 2.16 | 3.73 | 3.51 |
| upper 3 dB edge (GHz) | 2.96 | 2.41 | 3.65 | 3.56 |
| NF (dB) | 3.63 | 3.19 | 4.09 | 4.12 |

The peak gain lies below the band, where the mixer input draws little current, so the upper edge, taken 3 dB under that peak, lies at 2.41 GHz at slow, inside the band, while the least in-band gain there is 13.51 dB. The lower edge is set by CC with RB2 in the CS path. Below it the CS path drops out and the CG path alone is left.

## Layout

![lna_core layout](lna_core_layout.png)

The CG-CS core (lna_core) is drawn by `layout/lna_core.tcl` with the kit's Magic device generators and is 148.2 x 165.6 um, with the gain step's switches and capacitors. The picture is made by `layout/plot_layout.py` from build/layout/lna_core.gds. `signoff run signoff/lna_core.toml` finds zero DRC errors and an LVS match, extracts its capacitance, and simulates the gain on the extracted core at the four corners. The bias generator, the replica bias and the common-mode network are not drawn yet, so they are simulated from their schematics.
