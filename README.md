# lufbalun

lufbalun is an inductorless wideband balun LNA for the shared receiver of a multi-band radio on IHP SG13G2. It takes a single-ended 50 ohm input and drives a passive mixer differentially from 0.3 to 2.5 GHz at 1.2 V. A common-gate (CG) stage matches the input with its own transconductance and gives OUTP. A common-source (CS) stage senses the same input node and gives OUTN. The CG channel noise leaves the two outputs in phase while the signal leaves them in antiphase, so the noise cancels in OUTP - OUTN (Andriesei, "Noise cancellation techniques used in CMOS low noise amplifiers", section IV). A low-gain mode (GL high) takes about 12 dB of gain away for strong signals, and PD high turns every current off. The circuit uses sg13_lv MOS, rppd resistors and cap_cmim capacitors only, and has no coil.

```
                 VDD                                         VDD
                  |                                           |
        +---------+---------+                  +--------------+-------------+
        |                   |                  |              |             |
     R1 250          shunt 32 um             R2 83      5 shunts 20 um   bleed 3 x 0.4 mA
        |            (GLS, on in low gain)     |        (GLS)             (VBP)
        +---------+---------+                  +--------------+-------------+
                  |                                           |
 OUTP ------------+-- CTRIM 44 fF                OUTN --------+-- 2 dummy mixer loads
                  +-- CTL 210 fF -- switch (GLD)              |
                  |                                           |
 VBCG --+---| M1 (CG)                           VBCC ------| MC2 (cascode)
        |         |                                           |  CASC
   5 pF + switch  |                                   +-------+-------+
   (GLB, open in  |                                   |               |
    low gain)     |                         G2A ---| M2A (68)  G2B ---| M2B (32)
                  |                                   |               |
 RFIN (50 ohm) ---+------- CCA 2.04 pF ---- G2A      VSS             VSS
                  +------- CCB 0.96 pF ---- G2B (fed from VBCS, or VSS in low gain)
                  +------- CSH 4 pF ------- switch (GLD, on in low gain)
                  |
               MT tail + RT

   GL --> inverter pair --> GLB (high in high gain) and GLD --> GLS (VDD, or VSH in low gain)
   lna_bias (constant-gm, start-up) --IT IS IC IP IL--> lna_replica --VBT VBCG VBCS VBCC VBP VSH--> lna_core
   lna_cm (rppd divider, source follower) --> VCM (mixer common mode)
   PD --> an inverter pair in each of lna_bias, lna_replica and lna_cm
   clk, rst_n, en, gain_low --> lna_ctrl (logic) --> PD, GL, and ready for the receiver
```

## Modes and pins

| mode | PD | GL | what is on |
|---|---|---|---|
| off | 1 | x | nothing but leakage, the start-up held off |
| high gain | 0 | 0 | the full CG-CS core |
| low gain | 0 | 1 | the switches of the gain step |

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | 50 ohm RF input, through a 1 nF off-chip DC block (the pin sits near 0.5 V) |
| OUTP, OUTN | output | differential output into the mixer, OUTP in phase with RFIN |
| VCM | output | common-mode level for the mixer's load resistors |
| PD | input | 1.2 V logic, high turns the LNA off |
| GL | input | 1.2 V logic, high selects low gain |

In a receiver, PD and GL come from the control block lna_ctrl (section Control block), which also tells the receiver when the gain has settled.

## Blocks

| file | block | ports |
|---|---|---|
| design/lna_cg.sp | CG stage: M1, tail MT with RT, R1, switched gate decoupling, OUTP shunt, tail gate filter | VDD VSS RFIN OUTP VBCG VBT GLB GLS |
| design/lna_cs.sp | CS stage: CCA and CCB, RB2A and RB2B with part B's feed switches, M2A and M2B under MC2, R2, OUTN shunts, bleed sources, two dummy loads | VDD VSS RFIN OUTN VBCS VBCC VBP GLB GLD GLS |
| design/lna_core.sp | both stages, the GL inverter pair, the shunt gate driver, the phase trims and the input shunt, the drawn cell | VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC VBP GL VSH |
| design/lna_bias.sp | constant-gm beta multiplier, start-up, PMOS current outputs, NMOS sinks, power-down switches | VDD VSS IT IS IC IP IL PD |
| design/lna_replica.sp | tail, M1, CS and bleed copies at the core's terminal voltages, cascode bias, low-gain VBCG step, the shunts' tracking loop, power-down switches | VDD VSS IT IS IC IP IL VBT VBCG VBCS VBCC VBP PD GL VSH VSHS |
| design/lna_cm.sp | rppd divider with a diode in its lower leg, source follower, VCM decoupling, power-down switches | VDD VSS VCM PD |
| design/lna.sp | top | VDD VSS RFIN OUTP OUTN VCM PD GL |
| design/cg_plain.sp | plain CG stage at equal current, for comparison only (not part of the IP) | VDD VSS RFIN OUT IREF |
| logic/lna_ctrl.sv | control block: reset release, request synchronisers, settling count | clk rst_n en gain_low pd gl ready |
| model/lna.sv | real-number SystemVerilog model of the whole LNA in high gain | VDD VSS RFIN OUTP OUTN VCM (reals) |
| layout/lna_core.tcl | Magic script that draws lna_core from the kit's device generators | |

The constant-gm bias holds gm R constant, but its current runs from 0.61 (slow) to 1.56 (fast) of typical, so every I R drop in the core grows by about 1.3 at 85 C. Three PMOS bleed sources therefore carry 1.2 mA of I2 beside R2. They sit at OUTN only, where their noise reaches the output through R2 = R1/3. M1 runs at a low density (160 um at 1.5 mA) to keep I1 R1 small, and VBCG hangs about 0.12 V under VDD on an rppd that carries a tail copy's current. VBCC comes from one MC2 finger at MC2's density over a triode device that shares its gate, so M2's Vds follows its Vdsat, with MC2's body effect, over the corners. The CS copy of the replica is ten single-finger instances of M2 and MC2 (1:10), and a 50 uA level shift lifts the MC2 copy's drain above VBCS. The beta multiplier's NMOS unit is 4 fingers of 4/2 um, because the core current's mismatch sets most of the gain's spread over mismatch (doc/failures.md, section Gain spread over mismatch).

## The gain step

M1 clips once its signal current reaches its bias current, whatever the loads do, so the step must cut what the input devices see. In low gain the switch under the CG gate's 5 pF decoupling opens. The gate then follows the source through Cgs, and M1's transconductance falls by 7 to 9 dB (extracted core and schematic) with no change of its DC bias. Part B of M2 (32 of its 100 fingers) has its own coupling capacitor and gate feed, and in low gain its feed goes from VBCS to VSS, so part A carries its share of I2 at the same density and the replica needs no change. PMOS shunts across R1 and R2 take the rest of the step, 8 fingers of 4 um at OUTP and 25 at OUTN. Their gates are driven by their own inverter, whose low level is VSH. A loop in lna_replica sets VSH so that one shunt finger, carrying four times the current of fifteen R1 units in series, drops exactly what they drop. The finger is then 3.75 R1 units at every corner (3.72 to 3.77 over the block bench's nine corners), where the shunts at full gate drive moved by a factor of 1.6 against the loads. The loop's output is a PMOS source into a 10 kohm rppd pull-down, so VSH can go down to VSS (about 10 mV at ss, 1.08 V, 85 C with bcs passives), and the finger's gate is its own pin VSHS, joined to VSH at the top, where the stability bench opens the loop. A 210 fF trim behind a 32 um switch joins OUTP to hold the phase, and a 4 pF capacitor with an 8 um switch brings the input back to the match. In low gain OUTP rises, and M1's drain-induced barrier lowering would lift RFIN by up to 26 mV (schematic runs while the step was centred), so the replica steps VBCG down in proportion to the bias current. RFIN moves by -3.4 to +5.9 mV between the modes over the four corners (row rfin_shift, extracted core, sign-off run of commit 554725d). Every switch sits on the VSS or VDD side of its element. The switches' junctions add about 32 fF at OUTP (the OUTP shunt) and 30 fF more through the trim switch, which the 44 fF phase trim allows for, and about 100 fF at OUTN, the loads' 3:1 ratio. The alternatives that were tried are in doc/failures.md.

In power-down the beta multiplier's gates go to their off rails, the start-up's pull-up is switched off and its sense node pulled low, the replica's diode nodes and VBCG go to VSS with VBCG's feed opened, VBP goes to VDD, and the common-mode divider is cut with the follower's gate at VSS. PD falling lets the start-up bring the bias back.

## Control block

logic/lna_ctrl.sv is synthesisable SystemVerilog that sequences PD and GL from the receiver's requests, on the receiver's 100 MHz reference clock, and raises ready once the gain has settled in the mode asked for. It wakes the LNA with GL already at the mode asked for, so the first gain setting settles inside the wake's count.

| port | direction | function |
|---|---|---|
| clk | input | reference clock, 100 MHz; the counts are parameters that scale with it |
| rst_n | input | asynchronous reset, low active; its release passes two flops, so it ends on a clock edge |
| en | input | high asks for the LNA on; asynchronous, through two flops |
| gain_low | input | high asks for low gain; asynchronous, through two flops |
| pd | output | to the LNA's PD; high turns the LNA off |
| gl | output | to the LNA's GL; high selects low gain |
| ready | output | high once the gain has settled; low in reset, when off and while a step settles |

| state or event | pd | gl | ready |
|---|---|---|---|
| reset, or en low | 1 | 1 | 0 |
| en rises | 0 on the clock after en's second flop | gain_low as synchronised, on the same clock | 0 |
| settling count ends | 0 | as asked | 1 |
| gain_low changes while on | 0 | follows on the clock after gain_low's second flop | 0 on the same clock, for at least the step count |
| gain_low changes while settling | 0 | follows | 0 until the later of the settling count and the step count ends |
| en falls | 1 on the clock after en's second flop | 1 | 0 on the same clock |

| timing | count | at 100 MHz | reason |
|---|---|---|---|
| request to pd or gl | 2 to 3 clocks | 20 to 30 ns | two synchroniser flops and the sequencing flop |
| pd falling to ready (SETTLE_CYCLES) | 700 | 7.00 us | the bias and the first gain setting settle inside it: the bias starts 2.15 to 3.13 us after a 1 us supply ramp (row startup) and the gain comes within 1 dB 0.6 to 1.2 us after PD falls (row wake), so the count leaves at least twice that |
| gl edge to ready (STEP_CYCLES) | 30 | 300 ns | a gain step settles within 0.5 dB in at most 200 ns (row step_settle) |

The logic bench (`make logic`, `benches/logic/`) runs the block in Icarus at 100 MHz and at 26 MHz (with the counts rounded up to the same times there) against a reference model of its own, cycle by cycle, through power-up, en, ready, gain changes while ready and while settling, en dropped during the count, en and gain_low changing together, and reset asserted mid-run, and it checks the waits in real time. A reset test drives x and z onto en and gain_low during reset and counts unknown outputs after it. `signoff sim signoff/lna.toml logic` and the sign-off runs of commits 3a8bda9 and 554725d gave 0 failures and 0 unknown outputs (rows logic_failures and logic_unknown_outputs).

The modes bench drives PD and GL from lna_ctrl in ngspice's d_cosim (Icarus, simulation "ivlng"), with clk, rst_n, en and gain_low as stimuli, the 50 ohm port, the 1 nF DC block and the mixer loads. The clock's edges take 100 ps, the bridges 1 ps, and the block's outputs change 200 ps after the clock with 100 ps edges, driving PD and GL from VDD through 300 ohm, so ngspice's 1 ns defaults decide nothing. ready_margin is the time from the gain settling within 1 dB to ready rising, the least over the wake and both GL edges.

From `signoff run signoff/lna.toml` on a clean clone of commit 554725d (SIGNOFF PASS), with lna_ctrl in d_cosim, the extracted core and the schematic bias blocks:

| modes bench with lna_ctrl | limit | tt | slow | fast | fast_low |
|---|---|---|---|---|---|
| off_current (uA, pd high, en low) | at most 1 at tt, 10 at fast | 0.115 | 0.0013 | 3.84 | 3.49 |
| wake (us, PD falling to gain within 1 dB) | at most 5 | 0.61 | 0.81 | 0.61 | 0.61 |
| ready after PD falls (us) | | 7.000 | 7.000 | 7.000 | 7.000 |
| step_settle (ns, GL edge to gain within 0.5 dB, worse edge) | at most 200 | 64 | 134 | 38 | 38 |
| GL rising, GL falling (ns) | | 14, 64 | 14, 134 | 14, 38 | 16, 38 |
| ready after each GL edge (ns) | | 300 | 300 | 300 | 300 |
| ready_margin (ns, least of wake and both GL edges) | at least 0 | 258 | 198 | 276 | 276 |
| gain at 1 GHz, high then low (dB) | | 15.94, 3.98 | 14.85, 2.70 | 16.46, 4.88 | 15.87, 4.56 |

The least margin at every corner is the GL falling edge's, whose gain settles last. PD falls 24 ns after en rises (bench schedule), on the third clock. The wake is seen in 10 ns tone bursts every 200 ns from 4 ns after PD falls, so it reads in steps of 0.2 us.

The control block goes through the kit's stock OpenROAD flow in `$FLOW_HOME` with `make flow` (`flow/lna_ctrl.tcl` with `flow/config.mk` and `flow/constraint.sdc`): synthesis with Yosys's slang frontend, floorplan, placement, clock tree, routing and fill at 100 MHz, repaired at the slow and fast Liberty corners (CORNERS = slow fast), then the final database read once for each corner with cell and net delays derated by 5 %. The flow's `make lvs` fails as installed, so the run stops at the final database and no LVS of the control block is run. Nothing of the flow's output is committed. From `signoff sim signoff/lna.toml flow`, and the same figures in the sign-off runs of commits 3a8bda9 and 554725d:

| figure | value | limit |
|---|---|---|
| setup slack at slow (1.08 V, 125 C, derated) | 6.898 ns | at least 0 |
| hold slack at fast (1.32 V, -40 C, derated) | 0.117 ns | at least 0 |
| routing DRC violations | 0 | at most 0 |
| antenna violations | 0 | at most 0 |
| core area | 9434.9 um^2 (die 140 x 140 um) | |
| standard cells (less fill and taps) | 110 | |
| utilisation | 19.0 % | |

## Results

Every figure below comes from one run, `signoff run signoff/lna.toml` on a clean clone of commit 554725d (SIGNOFF PASS, every fault caught), in which lna_core is its extracted layout (Magic, capacitance only) and the bias blocks are their schematics. signoff labels these rows "on the schematic" because the bias blocks are not drawn. The noise figures (nf, nf_low, nf_typical, nf_plain_cg and the noise shares) come instead from `signoff sim signoff/lna.toml BENCH --corner tt,slow,fast,fast_low` of the noise and plaincg benches on commit fd2eb8a, in which the port's source resistor is set to 290 K, on the same extracted core and schematic bias blocks. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs) and fast_low (ff, 1.08 V, 85 C, bcs). The gain is the differential output over the input-pin voltage.

| high gain | limit | tt | slow | fast | fast_low | bench |
|---|---|---|---|---|---|---|
| gain (dB, least over the band) | at least 13 | 14.90 | 13.51 | 15.65 | 15.02 | ac |
| gain at 1 GHz (dB) | | 16.00 | 14.92 | 16.51 | 15.92 | ac |
| nf (dB, greatest over the band) | at most 4.5 | 3.63 | 3.19 | 4.09 | 4.12 | noise |
| s11 (dB, greatest over the band) | at most -8 | -9.41 | -8.86 | -9.21 | -9.23 | ac |
| balance_gain (dB at 2.5 GHz) | within 1 | -0.03 | -0.14 | -0.15 | 0.17 | ac |
| balance_phase (deg at 2.5 GHz) | 180 +- 8 | 182.7 | 182.0 | 184.3 | 184.2 | ac |
| balance_worst (dB, largest over the band, stretch) | within 1 | 0.32 | 0.60 | -0.31 | 0.28 | ac |
| function (dB, transient at 1 GHz) | at least 13 | 15.94 | 14.84 | 16.45 | 15.86 | function |
| startup (us after a 1 us ramp) | at most 5 | 2.57 | 3.13 | 2.14 | 2.17 | startup |
| startup_slow_ramp (us, 10 ms ramp) | at most 10005 | 9903 | 9913 | 9897 | 9899 | startup_ramp |
| stability (least Re(Zin), ohm) | at least 0 | 3.77 | 3.34 | 4.11 | 3.96 | wideband |
| headroom (mV, bias blocks, both modes) | at least 50 | 61.5 | 56.2 | 72.7 | 58.4 | headroom |
| track_phase_margin (deg, shunt-gate tracking loop, worse mode) | at least 45 | 90.1 | 89.9 | 89.8 | 86.7 | stability |
| core_headroom (mV, M1 MT M2 MC2 and bleed) | at least 0 | 64.0 | 61.2 | 66.3 | 46.7 | headroom |
| cg_suppression (dB at 1 GHz, stretch) | none | 10.3 | 7.4 | 13.2 | 11.0 | noise |
| s11_pad (dB, 150 fF at RFIN, stretch) | at most -8 | -8.22 | -7.62 | -8.22 | -8.22 | ac_pad |
| input at 2.5 GHz (ohm in parallel with pF) | | 53.3, 0.88 | 64.9, 0.81 | 47.1, 0.97 | 48.7, 0.95 | ac |
| VCM (V, end of the function transient) | | 0.293 | 0.241 | 0.339 | 0.278 | function |
| model_gain (dB, model less transistors at 1 GHz) | within 0.5 | -0.011 | -0.012 | -0.012 | -0.016 | model |
| model_gain_0g3 and model_gain_2g5 (dB, same at 0.3 and 2.5 GHz) | within 0.5 | 0.005, 0.008 | 0.011, 0.001 | -0.003, 0.010 | -0.003, 0.017 | model |
| nf_plain_cg (dB, plain CG stage at equal current, stretch) | none | 4.19 | 4.01 | 4.40 | 4.51 | plaincg |
| iip3 and iip3_corners (dBm, two tones at 1 and 1.02 GHz, stretch) | at least -8 | 10.43 | 8.64 | 5.02 | 1.72 | iip3 |
| iip3_m20 (dBm, from -20 dBm per tone alone, stretch) | a record | 7.37 | 13.33 | 3.69 | 0.51 | iip3 |

| low gain and the modes | limit | tt | slow | fast | fast_low | bench |
|---|---|---|---|---|---|---|
| gain_step (dB at 1 GHz, high less low) | 10 to 14 | 11.97 | 12.16 | 11.61 | 11.33 | ac |
| gain in low gain at 1 GHz (dB) | | 4.03 | 2.76 | 4.89 | 4.59 | ac |
| s11_low (dB, greatest over the band) | at most -8 | -9.84 | -10.01 | -9.72 | -10.06 | ac |
| balance_gain_low (dB at 2.5 GHz) | within 1 | 0.03 | -0.24 | 0.38 | 0.41 | ac |
| balance_phase_low (deg at 2.5 GHz) | 180 +- 8 | 184.9 | 186.4 | 184.3 | 184.8 | ac |
| balance_low_worst (dB, largest over the band, stretch) | within 1 | 0.17 | -0.24 | 0.43 | 0.48 | ac |
| nf_low (dB, greatest over the band) | at most 12 | 9.50 | 9.07 | 9.70 | 9.51 | noise |
| rfin_shift (mV, RFIN's DC level, low less high gain) | within 10 | 0.04 | -3.45 | 5.95 | 3.81 | ac |
| core_headroom_low (mV, M1 MT M2 MC2) | at least 0 | 107.3 | 90.9 | 131.2 | 60.6 | headroom |
| p1db_low (dBm available, 1 GHz) | at least -4 | 0.41 | -2.30 | | | compression |
| wake (us, PD falling to gain within 1 dB) | at most 5 | 0.61 | 0.81 | 0.61 | 0.61 | modes |
| step_settle (ns, GL edge to gain within 0.5 dB, worse edge) | at most 200 | 64 | 134 | 38 | 38 | modes |
| ready_margin (ns, gain within 1 dB to ready rising) | at least 0 | 258 | 198 | 276 | 276 | modes |
| off_current (uA, PD high) | at most 1 at tt, 10 at fast | 0.115 | | 3.84 | | modes |

The IIP3 intercepts come from the lower level of the lowest pair in a ladder of -40 to -15 dBm per tone whose IM3 slope is 3 +- 0.5 and fundamental slope 1 +- 0.1. That pair is -40 and -35 dBm at every corner, with IM3 slopes of 3.00 (tt), 2.92 (slow), 3.03 (fast) and 3.02 (fast_low). The intercept at fast and fast_low lies 5 to 9 dB under tt's; no run has yet split it between the two paths. The rows held at typical alone, from the same run: power 11.46 mW (at most 16 mW, of which the shunts' tracking loop takes 0.32 mW: 267 uA from its block bench), function_tt 15.94 dB, psrr 32.0 dB as the worst of the 10 fixed-seed mismatch samples (32.0 to 35.2 dB, at least 25 dB), and p1db_high -10.0 dBm (stretch, a record). The stretch row nf_typical (at most 3.5 dB) is missed: the noise run of commit fd2eb8a gives 3.63 dB at tt. The compression points are input power available from the 50 ohm port where the gain over the pin has fallen 1 dB at 1 GHz, for a continuous tone with the DC block at its steady state. A strong tone lifts RFIN's mean, which the DC block follows in about 150 ns (doc/datasheet.md, section Compression). The ss, 1.08 V, 85 C crossing is held as the project's rows headroom_slow_hot (56.5 mV, at least 50 mV) and core_headroom_slow_hot (60.4 mV, at least 0).

### Margin over mismatch

The least in-band gain and the low-gain balance are held over 30 fixed-seed mismatch samples with statistic "3sigma", where they are tightest. The gain is also held at every sample at slow (gain_mismatch_slow), and the high-gain balance at every one of 10 samples at tt, slow and fast (balance_gain_mismatch and balance_phase_mismatch).

| row | limit | corner | mean | sigma | mean less and plus 3 sigma |
|---|---|---|---|---|---|
| gain_3sigma_slow (dB, least in band) | mean less 3 sigma at least 13 | slow | 13.51 | 0.123 | 13.15, 13.88 |
| balance_gain_low_3sigma (dB at 2.5 GHz) | within 1 | slow | -0.23 | 0.221 | -0.89, 0.44 |
| balance_gain_low_3sigma (dB at 2.5 GHz) | within 1 | fast | 0.40 | 0.149 | -0.05, 0.85 |
| gain_mismatch_slow (dB, every sample) | at least 13 | slow | | | 13.29 to 13.74 over the samples |

| corner | high-gain imbalance over the samples (dB) | sigma (dB) | phase over the samples (deg) | sigma (deg) |
|---|---|---|---|---|
| tt | -0.10 to 0.14 | 0.081 | 182.5 to 183.0 | 0.150 |
| slow | -0.25 to 0.05 | 0.108 | 181.7 to 182.3 | 0.203 |
| fast | -0.20 to 0.01 | 0.067 | 184.0 to 184.6 | 0.220 |

`make mismatch` runs the ac bench at slow over 100 fixed-seed samples, outside CI (`signoff sim signoff/lna.toml ac --corner slow --samples 100 -j 2`, then `benches/post/mismatch.tcl`), and confirms the sigmas of the 30-sample rows. Run on a clean clone of commit 554725d:

| figure (slow, 100 samples) | mean | sigma | least | greatest | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|---|
| gain_db (dB, least in band) | 13.521 | 0.124 | 13.141 | 13.759 | 13.149 | 13.893 |
| imbalance_db (dB at 2.5 GHz) | -0.111 | 0.189 | -0.500 | 0.483 | -0.678 | 0.456 |
| imbalance_low_db (dB at 2.5 GHz) | -0.210 | 0.224 | -0.677 | 0.520 | -0.883 | 0.463 |
| imbalance_worst_db (dB, largest over the band) | | | -0.500 | 1.240 | | |
| imbalance_low_worst_db (dB, largest over the band) | | | -0.677 | 0.841 | | |

The high-gain imbalance at fast has a mean of -0.13 dB over the 30 samples of the low-gain row's run (sigma 0.096 dB, -0.28 to +0.07 dB, mean less 3 sigma -0.41 dB), inside the design aim of 0.3 dB. The design aims of a 13.75 dB mean gain at slow and of low-gain means within 0.3 dB at slow and fast are not all reached: the gain's mean is 13.51 dB, and the low-gain means are -0.23 dB (slow, met) and +0.40 dB (fast, missed), 0.6 dB apart because the cascode node lags more at slow. The sensitivities behind the mends and the attempts are in doc/failures.md, sections High-gain balance at the fast corner and Low-gain balance spread over the corners. Over the same 30 samples at slow the high-gain balance reaches 0.99 dB at 0.3 GHz in one sample, and over the 100 samples of `make mismatch` 1.24 dB (the stretch row balance_worst is held at the nominal corners alone, where it is met).

The tightest rows are the gain at slow (13.51 dB, and 13.15 dB as mean less 3 sigma), S11 at slow (-8.86 dB), the low-gain balance at slow over mismatch (-0.89 dB as mean less 3 sigma), the low-gain phase at slow (186.4 degrees), the bias blocks' headroom at slow (the loop's fold source xrep.xmtfa, 56.2 mV), the stack headroom at fast_low (46.7 mV) and the NF at fast_low (4.12 dB against 4.5 dB). With 150 fF of pad capacitance at RFIN, S11 misses -8 dB at slow (stretch row s11_pad).

At 1 GHz and tt the noise factor splits as follows (part of F - 1): CS devices 0.30, R1 0.26, tail MT 0.25 and its RT 0.15, R2 0.08, bleed sources 0.08, M1 after cancelling 0.018, the other devices under 0.012 each. The noise figure counts every device of the LNA and the mixer load's switches, but not the load's 2 kohm rppd resistors. Every noise deck sets the port's source resistor to 290 K with benches/port_t0.sp, which gives it a dtemp of 290 K less the run's temperature, because ngspice 45 gives a resistor with an instance temp= the noise of another temperature. The port_noise bench runs the port into a plain 50 ohm resistor at the circuit temperature, whose NF is 10 log(1 + T/290), and the project's rows port_nf_tt, port_nf_slow and port_nf_fast hold it within 0.01 dB of 3.086, 2.562 and 3.493 dB (3.086, 2.563 and 3.493 dB in the run of commit fd2eb8a). The noise post script and the model's noise extraction also stop unless the source's noise temperature, its column over 4kR times inoise_spectrum over onoise_spectrum, lies within 0.5 K of 290 K at every frequency. The kit's rppd makes thermal noise in ngspice: `benches/blocks/rppd_noise.sp` gives 4.3747e-17 V^2/Hz for a 2639 ohm rppd at tt against 4.3747e-17 V^2/Hz from 4kTR.

The block benches were also run at the crossings that the specification's ranges allow, on the extracted core. Their commands and figures are kept in doc/design_review.rst, sections Crossings, Margin over mismatch and Review of the margin work and the tracking loop. With the tracking loop of commit 7a221d4 and the supply sink on VBCG, the gain step lies between 11.34 and 12.38 dB and the low-gain balance between -0.34 and +0.60 dB at every crossing, and the loop's phase margin between 86.2 and 92.7 degrees in both modes. The misses there stand in `signoff/pending`.

## Noise against a plain CG stage

design/cg_plain.sp is a plain CG stage at the CG-CS core's supply current (I1 + I2), matched to 50 ohm, loaded by the same mixer input and biased from the LNA's own bias block. The match fixes its transconductance, so M1 and its tail carry the LNA's I1 into a 265 ohm load and a sink beside the signal path draws the rest of the current. Carrying the whole current in M1 needs a Vdsat of 0.5 V, and a bleed beside a larger load adds more noise than the load saves (doc/failures.md). The plaincg bench takes its NF at its single output in the same way as the LNA's.

| corner | LNA NF (dB) | plain CG NF (dB) | CG share of F - 1 at 1 GHz, LNA | same, plain CG | plain CG current (mA) | LNA I1 + I2 (mA) |
|---|---|---|---|---|---|---|
| tt | 3.63 | 4.19 | 0.018 | 0.56 | 8.00 | 8.0 |
| slow | 3.19 | 4.01 | 0.038 | 0.61 | 4.89 | 4.8 |
| fast | 4.09 | 4.40 | 0.008 | 0.50 | 12.12 | 12.2 |
| fast_low | 4.12 | 4.51 | 0.015 | 0.55 | 10.94 | 11.0 |

The cancelling removes nearly all of the CG device's share, and the LNA's NF lies 0.3 to 0.8 dB under the plain stage's. These figures come from the noise and plaincg runs of commit fd2eb8a, the LNA's NF on its extracted core and the plain stage's on its schematic. The LNA's I1 + I2 comes from an ac run of the same tree (`signoff sim signoff/lna.toml ac --samples 0`) after the load unit's copy in the harness was given the unit's new length.

## Real-number model

model/lna.sv gives the differential gain over the pin voltage in high gain as the CG path less the CS path. Each path is a transconductance into its output's load, which is a conductance and a capacitance in parallel with a series branch for the mixer input (and at OUTN the dummies). The CS path adds the CC-RB2 high-pass and a pole at the cascode node. White noise at the pin gives the band's worst NF. Its parameters come from the model bench (`benches/model/model.tcl`), which runs the CG and CS paths of the drawn core with the schematic bias blocks at the same corner, writes a parameter set, runs the model in Icarus with tones at 0.3, 1 and 2.5 GHz, and compares it with the whole LNA's own ac run. The model lies within 0.02 dB of the transistors at every corner. It has no PD or GL input yet, so the low-gain mode is judged on the transistors alone. `make model-params` keeps the generated sets in model/params. The datasheet (doc/datasheet.md) gives the parameters, band edges and NF at each corner and the model's use.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. In the sign-off run above each of them was caught.

| fault | slip | caught by |
|---|---|---|
| startup_injector_open | the start-up injector's source is wired to a net of its own | startup: 12 us at tt (the core stays at a few nA, counted as the run's length), and at one more corner |
| cascode_bias_two_fingers | the cascode bias's triode device is drawn with two fingers | balance_gain: 1.44 dB at fast_low |
| gain_step_shunt_missing | one of the five OUTN shunt units is left out of the schematic and the layout alike | balance_gain_low: -1.53 dB at slow, and outside 1 dB at one more corner |
| layout_r2_open | one R2 unit's OUTN via is left out (signoff/lna_core.toml) | lvs |
| logic_ready_early | lna_ctrl's settling counter is one bit short, so ready rises 1.88 us after pd falls | logic_failures: 3405 (2728 at 100 MHz, 677 at 26 MHz) |

## Layout

![lna_core layout](doc/lna_core_layout.png)

lna_core is drawn by `layout/lna_core.tcl`, which places the kit's Magic device generators and wires them by hand. The cell is 148.2 x 165.6 um. M2 is drawn as its parts A and B side by side under MC2, with the cascode node as one Metal2 plate, and M1 sits in the same row with MT below it. R1 and the three R2 units form one row of equal rppd units with a dummy unit at both ends. The five OUTN shunts sit at the left end of the bleed row and the OUTP shunt beside the last dummy. The gain control (the inverter pair, the shunt gate driver and the part B feed switches) is placed at the left edge, and GLS runs from it on Metal4, GLD and GLB on Metal5 over the VDD strap. RB2A and RB2B lie along the CS VSS strap, CCA and CCB form a column at the lower left with their bottom plates on RFIN, and a TopMetal1 bridge joins them to the top plate of CSH beside them. The CG switch sits under CG, and the low-gain trim CTL above CTRIM. `signoff run signoff/lna_core.toml` finds zero DRC errors, an LVS match and a capacitance-only extraction, simulates the gain on the extracted core at the four corners, and catches the planted layout fault (one R2 unit left open). The project's own script `layout/rules.tcl` measures LU.b (farthest N+ point 14.1 um from a substrate tie, 0 violations) and the wide-line spacing rules (0 violations) on the GDS in every CI run. The picture is generated by `layout/plot_layout.py` from build/layout/lna_core.gds.

## Using it

You need the machine's ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. The datasheet's plots need Python with matplotlib.

    make layout # draw lna_core into build/layout/lna_core.gds
    make        # the main benches at tt (signoff sim), with their figures
    make rules  # LU.b and the wide-line spacing on the drawn core
    make iip3   # the two-tone intercept at every corner, with its levels and slopes
    make logic  # the control block's Icarus benches
    make flow   # the control block through the stock OpenROAD flow, into build/flow
    make mismatch  # the ac bench at slow over 100 mismatch samples, into build/mismatch
    make model-params   # the model bench at every corner, its parameter sets kept in model/params
    make test   # the script tests, the layout and its rules, then signoff run on every configuration

`make CORNER=slow` runs the main benches at another corner. The headroom and noise benches find the core's inner nets and devices by their extracted names, so they need the drawn core. The block benches in `benches/blocks/` run with their corner chosen at run time, for example `signoff sim benches/blocks/blocks.toml bias --corner slow_hot`. That configuration holds the locked corners and the crossings, and it is not run in CI. `signoff sim benches/blocks/track.toml track --corner tt,slow,fast,fast_low,slow_hot,fast_cold,slow_hot_bcs,fs_hot_bcs,sf_hot_bcs` runs the shunts' tracking loop with the bias generator alone and prints VSH, the finger's ratio to the R1 unit and its error, the loop's current from VDD, Vds - Vdsat of each of its saturated devices, its load-step overshoot and its settling after PD falls and after the shunt gates' charge arrives.

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | the blocks, one hand-written subcircuit a file |
| layout/ | the core's Magic script, the rule script and the picture script |
| benches/ | the decks that signoff runs, the shared port, mixer load and harness, and `post/` with the Tcl measurement scripts |
| benches/blocks/ | block-level decks and their configuration with the crossings, run outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| logic/ | the control block in SystemVerilog |
| flow/ | the control block's flow script, its configuration, constraints and report parsers |
| benches/logic/ | the control block's Icarus benches and their script |
| model/ | the real-number model and its generated parameter sets |
| benches/model/ | the model bench: the stage decks, the parameter extraction and the tone bench |
| tests/ | the tests of the measurement, rule, model, logic-bench and flow-report scripts, their cases, and the planted faults |
| doc/ | the datasheet with its plots and their script, the design review and the design failures |
