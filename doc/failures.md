# Design failures

Each entry is a failure met while the first circuit was built, with its cause and its fix. Figures are from the schematic, run with `signoff sim signoff/lna.toml BENCH --corner CORNER` unless the entry says otherwise.

## Replica diodes fed from nothing
The first operating point at tt had every bias at zero (I1 of 20 nA). The replica's diodes sat on the VBT, VBCS and VBCC lines, so the IT, IS and IC currents had no path. The diodes now sit on the current inputs, and each bias line is fed from its diode through an rppd.

## Supply rejection of 18 to 22 dB over mismatch
With the first replica, psrr at tt came to 18.1 to 21.6 dB over the 10 samples. Two paths were found by ac runs with ideal bias currents. VBCG hung from VDD through a 1.2 kohm rppd and carried 0.3 V/V of ripple into the CG gate, which the CS stage cancels only in part (an ideal quiet VBCG gave 25.3 dB, a VBCG that follows VDD gave 10 dB). The IC output of the bias generator carries about 145 uA/V of ripple at 100 MHz, which moved VBCC and with it M2's Vds. VBCG is now fed through 20 kohm into its 4 pF decoupling, and VBCC through 10 kohm into 4 pF. The worst sample then came to 31.6 dB (32.3 dB with the extracted core today).

A dummy load returned to VDD, tried as a ripple balance, made the nominal figure worse (27.7 dB against 31.6 dB) and was not kept.

## Replica M2 copy short of headroom at tt
The headroom row read 45 mV at tt, in the M2 copy of the replica, whose Vds follows IC times RQ (0.25 V) against a Vdsat of 0.20 V. RQ was raised to give 0.30 V, which lifted the row to 97 mV at tt.

## Imbalance moved by 0.6 dB with M2's Vds
Raising M2's Vds from 0.25 V to 0.30 V took imbalance_db at tt from 0.00 to -0.60 dB. Near 0.25 V, M2 was close to triode, and its low output resistance had been taking part of its current away from the cascode. IS was cut from 140 to 125 uA (I2 from 7.0 to 6.3 mA), which brought imbalance_db back to -0.10 dB.

## Transients started from the operating point
ngspice solved the operating point of the power, function, startup and headroom decks with the DC value of VDD ("dc value used for op instead of transient time=0 value"), so the transients never saw a power-up. Each of these decks now sets the DC value to zero before the transient, so the supply ramp starts from a dead circuit.

## Common-mode network low at the slow corner
With an exact diode copy of the follower (both at L = 0.5 um), VCM came to 0.246 V at slow in the block's own deck, because IF times the rppd falls to about 0.82 of typical there. The diode copy is now drawn at L = 0.13 um with the same finger width and density, and its higher threshold grows at ss and cold. The whole LNA now gives VCM of 0.22 V at slow (function bench), which keeps the held-on mixer switches' Ron low, so the network was left as it is.

## Stacks out of saturation at the hot corners
The constant-gm currents run from 0.61 (slow) to 1.56 (fast) of typical, so every I R drop in the core grows by about 1.3 at 85 C with bcs resistors. At fast_low I2 R2 left MC2 76 mV into triode and MT 22 mV into triode, and the bias generator's IC output had -19 mV. PMOS bleed sources now carry 1.2 mA of I2 beside R2, M1 runs at a lower density (160 um at 1.5 mA) so that I1 R1 is smaller, the tail is twice as wide, and VBCG hangs 0.12 V under VDD. The least margins are now 58 mV (bias blocks) and 51 mV (stacks) over the locked corners.

## Bleed sources on both outputs
The first bleed had one 0.4 mA PMOS unit beside R1 and three beside R2, at L = 0.3 um. NF rose from 3.06 to 3.86 dB at tt and to 4.46 dB at fast_low, against the 4.5 dB limit, and the gain fell by 0.5 dB through the PMOS output resistance. A bleed source at OUTP costs three times the noise of the same relief at OUTN, because R2 = R1/3. The bleed now sits at OUTN alone, at L = 0.5 um, and the CG stack gets its margin from M1's lower density and the wider tail instead.

## Cascode bias from a narrow diode
A 0.37/0.13 um diode at 2.5 times MC2's density tracked M2's Vdsat at the locked corners, but its Vgs grew faster than MC2's at ss and 85 C. There the cascode-bias node sat at 0.94 V and left the IC output 4 mV of margin (-47 mV with bcs passives). The device's area also gave 18 mV of threshold mismatch. The bias is now one MC2 finger at MC2's density over a triode device that shares its gate, which repeats MC2's Vgs and body effect, and MC2 is 440 um wide so that its Vgs is lower. The margin at ss, 1.08 V, 85 C is now 61 mV and is kept as the project's row headroom_slow_hot.

## Cascode twice as wide
MC2 at 600 um freed the cascode bias's headroom at ss and 85 C, but the cascode node's capacitance put the phase at 188.4 to 190.7 degrees at every corner, against 188 (schematic). MC2 is 440 um wide instead. A later try at 520 um on the extracted core gave 188.95 degrees at fast and only 8.8 mV for the IC output at ss, 1.08 V, 85 C with bcs passives, against 6.2 mV at 440 um. That crossing stays in signoff/pending after these three attempts (narrow diode, triode-lifted bias at 440 um, 520 um).

## IC from the main mirror
With the cascode-bias current taken from the main PMOS mirror, its output had -20 mV at fast_low, because the mirror's Vdsat is 0.21 V there. IC keeps its own low-Vdsat gate line, now 40 fingers wide.

## Balance spread over mismatch
With the CS copy drawn as one 10-finger instance, the imbalance sigma over the 10 samples was 0.24 dB at tt and 0.34 dB at slow. The kit draws a length offset with a fixed sigma of 2 nm for each instance, whatever its area, so every 0.13 um instance carries about 1.5 % of current spread on its own. The copies of M2 and MC2 are now ten single-finger instances each, which gave 0.16 and 0.22 dB on the schematic core. The extracted core has one device for each finger.

## Benches blind to the extracted core
Extraction renumbers the core's devices, and every bench that read M1 or M2 by name stopped with "no such device". The benches now take I1 and I2 from the drops across R1 and R2, measured with a copy of the R1 unit on 1 mA in the harness. The stack headroom takes each device's Vds from its nodes and its Vdsat from the replica copy at the same density. The noise shares pick the extracted fingers by the nets that they connect.

## Function transient of the extracted core
With a 5 ps maximum step over the whole 2.1 us power-up, the function run took more than 13 minutes at tt on the extracted core's 350 fingers. The step now grows to 1 ns during the quiet power-up, with trtol = 1 to hold the tone's accuracy. The run takes 22 s, and its gain lies 0.06 dB under the ac bench's at 1 GHz. A 1 ns step without the tighter tolerance read 0.28 dB low.

## Phase after extraction
The layout added 93 fF at the cascode node, and with the 84 fF trim the extracted phase came to 188.06 degrees at fast. The trim is now 111 fF, and the load unit is 5 % longer to win back the gain that the trim costs at 2.5 GHz.


## Start-up bench blind to a dead bias
With the start-up injector disconnected, the bias core stayed at 2 nA through the start-up transient at tt. The bench's post script refused to print because the end values lay outside their bias window, so the startup row had no value. signoff counts a row with no value as an error, not as a missed row, and the planted fault was not caught. The operating point is still checked against the design values, and a signal that is still outside its 1 % band at the end of the run is now counted as the run's length (12 us, against the 5 us limit).

## Plain CG stage at the LNA's whole current
The comparison stage must draw the CG-CS core's 7.9 mA at tt and match 50 ohm. With the whole current in M1, gm + gmb of 20 mS needs a 20 um device at a Vgs of 1.17 V and a Vdsat of 0.5 V, which does not fit under 1.2 V. A 160 um device at 7.4 mA gave 62 mS, an input of 17 ohm and S11 of -5.9 dB. A PMOS bleed of 0.62 mA beside a doubled load cut the load's share of F - 1 from 0.54 to 0.27 but added 0.78 of its own, and NF rose from 3.95 to 4.78 dB. M1 and its tail now carry the LNA's I1, and a sink beside the signal path draws the rest. These runs were made at tt on the stage's schematic while it was sized, and were not kept.

## Model loads as a parallel RC
The first model fitted each output's load as a conductance and a capacitance over 0.3 to 2.5 GHz. The mixer input is 0.5 pF in series with about 1 kohm, with its corner near 0.3 GHz, so at slow the model read 0.99 dB low at 0.1 GHz and put its upper 3 dB edge at 3.56 GHz, where the transistors fall 3 dB below 2.9 GHz. It still met the 1 GHz comparison within 0.06 dB, which is why the error went unseen. Each load now has a series branch fitted from 10 MHz to 3 GHz, and the model is compared at 0.3 and 2.5 GHz as well (within 0.04 dB at every corner).

## Planted model fault on the thinnest margin
An eleventh M2 finger in the CS copy cut I2 by a tenth and the model's CS gain by 0.47 dB at slow, but it failed only the gain row at slow, by 0.04 dB. A re-centring of the design would have left it uncaught. The planted fault is now the cascode bias's triode device drawn with two fingers, which fails balance_gain by 0.7 dB at fast_low.

## Gain step at the CS device alone
The first low-gain cut turned off 70 of M2's 100 fingers, switched a 3.7 pF part of the CG gate decoupling out behind an NMOS switch (0.3 pF left fixed) and shunted R1 and R2 with 12 um PMOS units in their 3:1 ratio. At tt on the schematic the CS path fell 17 dB and the CG path 7 dB, so the low-gain imbalance came to 10.3 dB and the phase at 2.5 GHz to 196 degrees. The CG path's step is now the main one: the fixed part of the decoupling is gone and the switch is 80 um, so the gate follows the source through Cgs and M1's transconductance falls by about 8.7 dB at every corner. M2 keeps 57 fingers on. These runs were made with scratch decks of the schematic core while the step was sized, and were not kept.

## Low-gain match without an input shunt
With M1's transconductance cut, the input at 2.5 GHz came to 52 - j42 ohm at tt and S11 in low gain to -8.4 dB, with 89 ohm at 0.3 GHz. A 2 pF capacitor with a 20 um switch to VSS made it worse (-6.0 dB), because a series RC whose corner lies in the band adds as much susceptance as conductance. The shunt is now 4 pF with an 8 um switch, about 70 ohm on, whose corner lies under the band's top, and S11 in low gain is -10.2 dB at tt on the schematic.

## Low-gain phase from the cascode node
With the loads shunted in their 3:1 ratio and part B of M2 off, the low-gain phase at 2.5 GHz read 192 degrees at tt and 187 at slow on the schematic. The shunted loads cut the delay that the 111 fF trim gives OUTP, while MC2 at part A's current lags more on OUTN. A 300 fF trim now joins OUTP in low gain through an 8 um switch, and the OUTN shunt is four units of the OUTP shunt (4:1), which shortens OUTN's time constant. The phase in low gain is now 182 to 184 degrees over the four corners on the schematic.

## Low-gain balance over the corners
The low-gain imbalance at 2.5 GHz spreads about 1.3 to 1.6 dB over the four corners (lowest at slow, highest at fast), with every mix of load shunts and M2 split tried. The PMOS shunts' resistance moves against the rppd loads over the corners (about 0.81 of rppd at fast and 1.18 at slow), while the CG gate's step holds to about 0.3 dB. The split of M2 (57:43) centres the spread on the schematic, at -0.74 dB at slow and +0.72 dB at fast.

## RFIN's level between the modes
In low gain the shunted load lifts OUTP by 0.12 to 0.31 V, and M1's drain-induced barrier lowering then lifted RFIN by 6 mV (slow) to 26 mV (fast) at the operating point, against the 10 mV that the off-chip DC block allows without a slow recharge. The replica now sinks a small tail-copy current, about 11 uA at tt, through the VBCG feed in low gain, which lowers VBCG by 17 mV at tt and in proportion to the bias current elsewhere. RFIN now moves by -2.2 to +5.0 mV between the modes over the four corners.

## M1 held on over the off tail in power-down
With only the diode nodes pulled low, VBCG rose to VDD through its rppd feed and held M1 on over the off tail. M1 then charged the off-chip 1 nF DC block at RFIN. The supply current at tt read 1.09 uA 30 us after PD rose and 0.83 uA at 40 us, still falling, and 0.77 uA of it was the core's. A PMOS switch now opens VBCG's feed from VDD in power-down, and an NMOS pulls VBCG to VSS. The off current at tt is now 0.059 uA and steady within 10 us (`benches/blocks/powerdown.sp`).

## The VBCG feed switch moved VBCG
The 20 um series switch dropped 5 to 10 mV when on (tt -7.4 mV, slow -5.4, fast -8.9, fast_low -9.6), which moved the split of the CG stack. The rppd above VBCG was shortened from 2.9 to 2.69 um. VBCG now lies within 0.5 mV of its old value at tt, slow and fast_low, and 2.2 mV higher at fast.

## Low-gain balance after extraction
The split of M2 (57:43) and the 80 um CG switch were set on the schematic, where the low-gain imbalance at 2.5 GHz spread from -0.74 dB (slow) to +0.72 dB (fast). On the extracted core it read +0.69 dB at slow to +2.21 dB at fast (`signoff run signoff/lna.toml`), because the wiring at M1's gate and at CGSW weakens the CG gate's step by about 1.4 dB. The split was moved to 68:32, the switch cut to 48 um, and the five shunt units widened from 12 to 16 um, chosen with runs of the ac bench on the extracted netlist with those devices changed. The imbalance in low gain now spreads from -0.8 to +0.7 dB over the four corners.

## Gain step settling at slow
The step from low to high gain settled within 0.5 dB in 210 ns at slow (the modes bench, against 200 ns), while the opposite step took 6 ns. Part B of M2 must bring its gate back from VSS through RB2B (23.3 kohm) and CCB. RB2B is now 13 kohm and CCB 0.96 pF, and the step takes 138 ns at slow. The rest of that time is VBCC's recovery through its 10 kohm feed after the cascode node moves.

## High gain at slow after the gain step
The gain step's switches took back the 5 % longer load units: the extracted core gave 13.06 dB at slow (least in the band), and the 30-sample mismatch run at slow 12.80 to 13.41 dB, with 8 samples under 13 dB. Load units 10 % longer gave 13.23 dB but an imbalance of -0.98 dB at fast, because M1's output resistance at its small Vds there takes more of the CG gain than the cascode takes of the CS gain. The phase trim alone at 71 fF gave 13.31 dB at slow and 187.0 degrees at fast. The kept mix is load units 8 % longer (4 x 3.55 um), the trim at 84 fF and the low-gain trim at 350 fF. These were run on the extracted netlist with those devices changed before the layout was drawn to them.

## Tail copy short of headroom at sf and 85 C
At sf, 1.08 V, 85 C with bcs passives, the tail copy had 43.5 mV against the specification's 50 mV (the replica block bench). The slow NMOS raises M1's Vgs and the bcs passives raise the constant-gm current, so the drop across the VBCG feed grows as well. The feed rppd was shortened from 2.69 to 2.5 um, which lifts VBCG by 7 mV at tt, and the tail copy now has 50.9 mV. At 2.2 um the tail copy kept 50.8 mV at ss, 85 C with bcs passives too, but the balance at fast fell to -1.23 dB over mismatch on the schematic.

## M2 copy short of headroom at fs and -40 C
The M2 copies keep 45.7 mV (wcs) and 49.1 mV (bcs) at fs, 1.08 V, -40 C in the replica block bench. Their Vdsat there is 10 mV higher than at ss at equal current, because the kit's fast NMOS has less velocity saturation at L = 0.13 um, and the triode-lifted cascode bias follows the overdrive, not that Vdsat. A triode device of 0.575 um gave 51.2 mV, but left the IC output 14 mV at sf, 85 C with bcs passives and in triode at ss, 85 C with bcs passives, so it was not kept.

## Compression read before the DC block moved
The compression bench first ran each level for 9 ns from the operating point and gave p1db_low +5.5 dBm and p1db_high -9.8 dBm at tt. Runs of 1 to 1.5 us with the 1 nF DC block showed the gain still falling for about 600 ns: a strong tone lifts RFIN's mean (by 114 mV at +2 dBm in low gain), and the DC block follows with a time constant of about 150 ns. At +4 dBm in low gain the gain falls 4 dB once the block has settled, against 0.8 dB in the first 9 ns. Each level now starts with the DC block charged to the level at which it carries no mean current, found by secant steps on that current, and the post script fails a level whose block still carries more than 5 uA. The points are now -0.9 dBm (low gain, limit -4 dBm) and -10.2 dBm (high gain) on the extracted core, within 0.1 dB (high) and 0.3 dB (low, on the safe side) of the long runs.

## Control block image loaded after the netlist
The first modes run with lna_ctrl in d_cosim compiled the Icarus image with `shell iverilog` in the control section. ngspice loads a d_cosim image while it parses the circuit, before any control line runs, so the run found no image. The compile is now `pre_shell`, which runs before the circuit is parsed (a trial deck saw PD fall 23 ns after en rose, on the third clock).

## Control block image used twice
With the image loaded, the modes run stopped at the transient with "This VVP simulation has already run and can not be reused": the harness's operating-point bias check had already run the Icarus image once. The bias check moved out of benches/dut.sp into benches/bias_start.sp, and the modes bench includes the circuit without it (benches/circuit.sp), so the image serves the transient alone. The model decks include the bias check after the circuit, as before.

## READY judged as staying high to the next edge
The first tt run with the control block failed in its post script with "READY is low at 12.125 us, after the edge at 4.996 us". READY and GL change on the same clock, but GL reaches the switch gates through 300 ohm and crosses VDD/2 a few ns after READY has dropped, so READY was low at the next GL edge by design. The post script now takes the first rise of READY after each edge, and fails only where READY never rises and is low at the next edge. The run then gave ready_margin 256 ns at tt.

## Logic bench reset without an edge
The first Icarus bench started rst_n low at time zero. With no falling edge, the asynchronous reset never ran, and ready pulsed on the first clock while the registers were still unknown. rst_n now starts unknown and is driven low at 1 ns, as a power-on reset would be.

## Low-gain balance spread over the corners
On the extracted core of release 2's first cut, the low-gain imbalance at 2.5 GHz read -0.82 dB at slow and +0.74 dB at fast, and it tilted across the band (+0.96 dB at 0.3 GHz at slow). Runs of the ac bench on the extracted netlist with one step element changed at a time, at tt, slow and fast, gave these moves of the imbalance at 2.5 GHz (dB):

| element changed | tt | slow | fast |
|---|---|---|---|
| OUTP shunt at 0.8 / 1.2 of its width | +0.59 / -0.57 | +0.51 / -0.50 | +0.69 / -0.65 |
| OUTN shunts at 0.8 / 1.2 | -1.17 / +1.03 | -1.11 / +0.98 | -1.25 / +1.08 |
| both shunts at 0.8 / 1.2 | -0.58 / +0.46 | -0.60 / +0.48 | -0.56 / +0.43 |
| 350 fF trim at 0.8 / 1.2 | +0.35 / -0.33 | +0.44 / -0.39 | +0.25 / -0.25 |
| 350 fF trim left out | +1.45 | +2.09 | +0.98 |
| trim switch 2 / 4 / 8 times wider | +0.22 / +0.39 / +0.49 | +0.19 / +0.41 / +0.55 | +0.19 / +0.33 / +0.40 |
| CG gate switch at 0.8 / 1.2 | -0.13 / +0.12 | -0.12 / +0.11 | -0.13 / +0.12 |
| 10 fF more / less at the CG gate | +0.19 / -0.21 | +0.19 / -0.20 | +0.20 / -0.22 |
| M2 split 72:28 / 64:36 | -0.46 / +0.49 | -0.47 / +0.50 | -0.45 / +0.47 |

Every element but the trim moves the three corners alike, so none of them carries the spread. With the trim left out the imbalance is flat over the band (+1.0 to +1.3 dB at slow, +1.6 to +1.7 dB at fast) and spreads by 0.45 dB, but the phase reaches 198 degrees. Split by path, OUTP fell 2.5 dB from 0.3 to 2.5 GHz at slow and 1.3 dB at fast, while OUTN fell 0.7 and 0.5 dB. The trim is a pole against OUTP's shunted load, whose PMOS shunt reads 780 ohm a finger at slow and 480 ohm at fast (624 ohm at tt) while the rppd unit moves by 9 % either way, and its 8 um switch (80 to 90 ohm) made it lossy, so it took 2 dB at slow for 11 degrees. With the shunts replaced by rppd units in the same runs (ideal tracking), the spread fell to 0.73 dB, and to 0.19 dB without the trim.

The CG gate step is frequency-flat and moves the corners alike (+0.8 dB at slow and +0.9 dB at fast for 50 fF at the gate), so it sets the balance's level, not its spread. Tracking the shunts by a PMOS diode on the constant-gm current was tried first in the same runs and tracked worse than the plain shunts (1.67 times from slow to fast against 1.63), because the diode's overdrive at L = 0.13 um follows velocity saturation, not the mobility that sets the triode resistance.

The fix has three parts. The shunts take their gate level VSH from a loop in lna_replica that holds one shunt finger at 3.75 R1 units at every corner. The trim switch is 32 um, so the trim is no longer lossy. The trim is 210 fF. Run on the extracted core with VSH held at the loop's levels, the shunts at 6 and 20 fingers gave -0.36 dB (slow) to -0.01 dB (fast). With the loop itself, VSH sat higher at slow (0.16 V against 0.09 V), and the gain step fell to 9.90 dB at fast and 9.85 dB at fast_low, against 10 dB. The shunts at 8 and 25 fingers restore the step (11.19 dB or more) and read -0.25 dB at slow and +0.45 dB at fast (`signoff sim signoff/lna.toml ac --corner CORNER`).

The design aim of low-gain means within 0.3 dB at slow and at fast is missed at fast (+0.41 dB over the 30 samples, -0.32 dB at slow). Three recorded attempts: the shunts at 8 and 24 fingers gave -0.48 dB (slow) and +0.19 dB (fast); the shunts at 8 and 25 fingers with the trim at 190 fF gave -0.16 dB at slow and +0.50 dB at fast, with the phase at slow 187.4 degrees; and the kept design. The two corners stay 0.7 dB apart, from the cascode node's lag, which is larger at slow (17 degrees at 2.5 GHz) than at fast (11 degrees) and which the RC trim on OUTP matches only in phase. The rows balance_gain_low_3sigma are met.

## Gain spread over mismatch
The least in-band gain at slow spread with a sigma of 0.165 dB over 30 samples, 95 % of it explained by I1 and I2 following the bias core current (2.7 % sigma). Runs with the kit's mismatch switched off by groups (mm_ok = 0) gave a gain sigma of 0.092 dB without the beta multiplier's NMOS mismatch, 0.147 dB without the PMOS diode pair's, 0.164 dB without the mirror outputs' and 0.139 dB without the replica's. The beta multiplier's NMOS unit was 4 fingers of 2/1 um. It is now 4 fingers of 4/2 um with xrb four times wider, and the gain sigma is 0.116 dB. The imbalance's sigma is set by the replica (0.07 dB with its mismatch off, most of it from the 1:10 CS copy), and it is unchanged.

## High gain at slow short of its design aim
The aim was a mean least in-band gain of 13.75 dB at slow over 30 samples. The first cut gave 13.38 dB. Output capacitance was cut in the runs above: the bleed sources at half their gate length and width (L = 0.25 um, about 50 fF less on OUTN, which also took 2.3 degrees from the phase at fast), and the phase trim from 84 to 44 fF, as the wider trim switch adds about 30 fF at OUTP in high gain. That gave 13.57 dB on the extracted core, and the wider shunts took 0.05 dB back, so the mean is 13.55 dB with a sigma of 0.116 dB, and gain_3sigma_slow is met at 13.20 dB. M2 and MC2 in shared diffusion were not drawn: 150 fF less at the cascode node gave only 0.05 dB and 1.7 degrees in the same runs.

## Tracking loop's fold sources in triode
The first cascode gate of the tracking loop's folded amplifier hung on 10 kohm and left the fold sources 8 to 31 mV in triode (benches/blocks/track.toml). The cascode-gate resistor is now 20 kohm and the input pair 10/4 um instead of 20/2 um, for more Vgs, and the fold sources keep at least 14 mV (slow).

## Tracking loop's phase margin
With a 0.25 pF Miller capacitor the loop's load step overshot by 17 to 22 % at fast. It is now 0.4 pF behind 25 kohm, whose zero holds the phase margin above 70 degrees, and the overshoot is at most 2.6 %.

## Block bench measures lost to a failed expression
In the tracking loop's bench a measure named vsh shadowed the node, so v(VSH) then failed, and a ratio divided by a current that is zero before the supply is up failed at t = 0 and voided every later measure. Every measure now has a name that no node has, and the divisors carry 1 pA.

## Tracking loop's feed after the bleed change
The loop's feed devices copied the bleed copy xmbr at L = 0.5 um. Once the bleed sources and xmbr went to L = 0.25 um, those copies no longer mirrored it, which a read of the merged netlist found before any run. They are now 1/0.25 and 4/0.25 um, a quarter and one of the xmbr finger, and the block bench gives the finger at 3.72 to 3.78 R1 units.

## High-gain balance at the fast corner
On the extracted core the high-gain imbalance at 2.5 GHz read -0.73 dB at fast, -0.04 dB at fast_low and -0.14 dB at slow, and at 0.3 GHz -1.10 dB at fast against +0.56 dB at slow. The 30-sample run at fast gave a mean of -0.75 dB and a least sample of -1.01 dB. Split by path, OUTN/RFIN at 0.3 GHz rose with the bias current from 9.35 dB (slow) to 10.59 dB (tt) and 11.35 dB (fast), while OUTP/RFIN read 9.90, 10.79 and 10.25 dB. Runs of the ac bench on the extracted netlist with one element of the bias blocks changed at a time gave these moves of the high-gain imbalance (dB, at 2.5 GHz / 0.3 GHz):

| element changed | slow | tt | fast | fast_low |
|---|---|---|---|---|
| M2 copies 2.7 / 3.3 um wide (I2 +10 / -9 %) | -0.61 / +0.62 | -0.51 / +0.54 | -0.34 / +0.42 | -0.02 / +0.31 |
| MC2 copies 3.96 / 4.84 um wide | -0.04 / +0.04 | -0.04 / +0.04 | -0.04 / +0.03 | -0.02 / +0.02 |
| RSH 2.9 / 4.34 um long | -0.01 / +0.01 | -0.01 / +0.01 | -0.01 / +0.01 | -0.01 / +0.01 |
| VBCS 5 mV lower / higher | +0.33 / -0.30 | +0.23 / -0.21 | +0.14 / -0.13 | +0.09 / -0.06 |
| bleed copy 3.6 / 4.4 um wide | +0.03 / -0.02 | +0.03 / -0.02 | +0.01 / -0.01 | -0.01 / +0.01 |
| 44 fF trim at 0.8 / 1.2 of its area | +0.11 / -0.11 | +0.08 / -0.08 | +0.04 / -0.04 | +0.05 / -0.05 |
| tail copy 5.4 / 6.6 um wide (I1 +10 / -9 %) | +0.44 / -0.41 | +0.35 / -0.33 | -0.18 / +0.01 | +0.02 / -0.11 |
| cascode-bias triode device 0.5 / 0.7 um | -0.09 / +0.12 | -0.12 / +0.14 | -0.15 / +0.19 | -0.10 / +0.19 |
| VBCG feed 2.0 / 3.0 um long | +0.02 / -0.02 | +0.00 / -0.01 | -0.45 / +0.30 | -0.27 / +0.18 |

The moves at 0.3 GHz follow those at 2.5 GHz within 0.05 dB, except for the VBCG feed (-0.58 / +0.40 dB at fast) and the tail copy at fast (-0.32 / +0.11 dB), and the trim moves 2.5 GHz alone. Every element but the VBCG feed moves the corners alike or moves slow the most. The VBCG feed moves fast and fast_low alone, and a higher I1 lowers the balance at fast, so the CG path's gain no longer follows its current there. VBCG follows VDD, so M1's Vds is its Vgs plus the feed's drop less I1 R1, which does not grow with VDD and falls as the bias current rises. At fast M1 sat 7 mV under its Vdsat (0.194 V against 0.201 V) and its output conductance was 0.16 of its gm, against 0.06 at slow. MC2 gains Vds with VDD, so the two paths part most at 1.32 V.

A longer feed alone gave -0.23 dB at fast at 3.5 um, but took 38 mV from the tail copy at sf, 1.08 V, 85 C with bcs passives (43.4 to 5.0 mV) and left it 6.3 mV in triode at ss, 1.08 V, 85 C with bcs passives. The feed's drop must grow with VDD and hold at 1.08 V. A sink of two minimum-length NMOS diodes under a 1.3 kohm rppd now draws from CGR: 51 uA at fast, 21 uA at fast_low, 18 uA at tt, 1.3 uA at slow, and 5 to 8 uA at the two crossings. Its conductance takes back part of the low-gain VBCG step, and RFIN's move between the modes rose to 9.9 mV at fast, so the step's finger is 0.8 um instead of 0.65 um (-3.5 to +6.0 mV over the four corners).

Attempts, on the extracted core at fast (tail copy at sf and ss, 1.08 V, 85 C with bcs passives):

| attempt | imbalance at fast | tail copy at the crossings |
|---|---|---|
| VBCG feed 3.5 um | -0.23 dB | 5.0 and -6.3 mV |
| two 1 um diodes under 2.5 kohm | -0.45 dB | 41 and 29 mV |
| two 2 um diodes under 0.65 kohm | -0.23 dB | 38 and 27 mV |
| two 3 um diodes under 1.3 kohm (kept) | -0.15 dB | 34 and 24 mV |

With the sink, the high-gain imbalance at 2.5 GHz reads -0.03 dB (tt), -0.14 dB (slow), -0.15 dB (fast) and +0.17 dB (fast_low), the band's worst -0.31 to +0.60 dB, and M1 keeps 66 mV at fast (`signoff sim signoff/lna.toml ac` and `headroom`). The 30-sample run at fast gives a mean of -0.12 dB (sigma 0.084 dB, -0.26 to +0.06 dB) and a phase of at most 184.7 degrees. The least gain at slow has a mean of 13.51 dB and a sigma of 0.127 dB over 30 samples, so gain_3sigma_slow reads 13.13 dB. Note that every change of the netlist moves the mismatch draws: the old netlist with two unconnected devices in the sink's place gave 13.56 dB and 0.114 dB, and single samples differ by up to 0.14 dB between the three netlists, while the nominal gain at slow is unchanged (13.51 dB). In the sign-off run of commit 554725d the 30 samples at fast give a mean of -0.13 dB (sigma 0.096 dB, -0.28 to +0.07 dB), the 10 samples of balance_phase_mismatch at most 184.6 degrees, and gain_3sigma_slow 13.15 dB.

The low-gain mean at fast stays at about +0.4 dB against the design aim of 0.3 dB. No element of the bias blocks moves the low-gain balance at fast apart from slow (the bleed copy moves both by 0.12 to 0.15 dB, VBCS by 0.29 to 0.44 dB), and a shift of the whole would take the slow corner's mean less 3 sigma past -1 dB. The low-gain spread over the corners stays with the core, as in the section "Low-gain balance spread over the corners".

## Tracking loop's output device in triode at the hot corners
The loop drove VSH with an NMOS common source under a PMOS load. At ss, 1.08 V, 85 C the finger needs VSH near 0.1 V, and the NMOS was 83 mV into triode there. With bcs passives at ss, 1.08 V, 85 C the finger needs VSH near 10 mV, the NMOS was 389 mV into triode, and the finger sat 3.6 % off its target (benches/blocks/track.toml, corner slow_hot_bcs). The fold sources kept only 14 mV at slow, because a fixed 20 kohm drop set their Vsd. VSH now comes from a PMOS source into a 10 kohm rppd pull-down, so no saturated device sits between VSH and VSS, and the loop is compensated anew with 1 pF behind 25 kohm.

The amplifier's headroom took five attempts in the same block bench, at its six corners and at ss, fs and sf with 1.08 V, 85 C and bcs passives. The least margin is Vds - Vdsat over the amplifier, the sinks and the output device. The ratio error is the finger's distance from 3.75 R1 units.

| attempt | least margin | ratio error |
|---|---|---|
| fold node an I R drop under VDD with the cascode gate a diode at twice the cascodes' density, pair 10/4 um, fold sources 16/2 um, output 5/0.5 um | -44 mV (output cascode, ss, 85 C, bcs), -3 mV (pair, fast_low) | +0.56 to +1.85 % |
| pair at 10/1 and 20/0.5 um | -22 and -41 mV (pair, fast_low) | |
| pair 4/4 um, fold sources 32/2 um | -36 mV (output cascode, ss, 85 C, bcs), 33 mV (pair, fast_low) | up to +2.6 % (fast_cold) |
| cascode diode at 2 um under 10 kohm, fold sources at 1.5 times a pair device | -13 mV (output cascode, ss, 85 C, bcs), 27 mV (pair, fast_low) | -0.38 to +0.90 % |
| cascode diode at 3 um, output device 0.5/0.13 um (kept) | 56 mV (fold source, slow) | -0.83 to +0.62 % |

The pair's Vds and the fold sources' Vsd share what is left under VDD after the drop and the pair's Vgs, about 0.5 V at fast_low. A pair in weak inversion has the least Vgs - Vdsat, so a shorter pair made it worse and a 4/4 um pair in strong inversion gave 40 mV more. The ratio error at fast_cold came from the NMOS mirror. Its two drains sit at its diode and at the output gate, 0.15 V apart, and at L = 8 um its gds/Id is 0.17 /V, so the mirror was 2.5 % out and the input 1.6 mV. With the fold sources at 1.5 times a pair device's current the mirror carries a third as much, and the error fell to under 1 %. The output cascode's margin is the output device's Vsg less the fold sources' Vsd, and it is least where the output current is least (about 1 uA at ss, 85 C, bcs), so the output device is short and narrow.

Over 30 mismatch samples at tt the ratio error has a sigma of 1.1 % (0.96 % for the loop before this change, same bench and seeds). Runs with the kit's mismatch switched off by groups (mm_ok = 0) gave 0.83 % without the pair's, 0.99 % without the fold sources', 1.07 % without the mirror's, and 0.87 % without the sinks' and the finger's. Both shunts moved together by 20 % shift the low-gain imbalance by about 0.5 dB (section Low-gain balance spread over the corners), so 3 % of tracking error moves it by under 0.1 dB, and the circuit was left as it is.

## Control block path lowered by ngspice
A sign-off run from a clone in a folder named with capitals gave no modes figure at any corner: "lna_ctrl: Unable to open input file", after iverilog had been asked for the project's path in lower case. ngspice lowers the case of a `pre_shell` line, while it keeps that of a `shell` line, so the compile failed and d_cosim found no image. Runs from a folder in lower case had hidden it. A `shell` line before `tran` now compiles the image, and the same clone gave the modes figures at every corner (sign-off run of commit 554725d). That run shows that ngspice 45 loads the image when the transient starts, not while it parses the circuit as the section "Control block image loaded after the netlist" reads; that first failure was not run again, and its cause is not known now.

## Port resistor's noise at 317 K
The port's source resistor carried temp=16.85 to hold it at 290 K. In ngspice 45 an instance temp= on a resistor gives its noise at 300.15 K plus the given value, whatever the circuit temperature, so the port made its noise at 317.0 K at every corner. A lone 50 ohm resistor with temp=16.85 in a .noise deck gave 4kTR at 317.0 K at 27, -40 and 85 C, with temp=0 it gave 300.15 K, and with dtemp it followed the circuit. The reference in F = (total - load)/source was therefore 9.3 % too large, F - 1 read 290/317 of its value, and every NF of the LNA, of the plain CG stage and of the model read 0.19 to 0.23 dB low (nf at tt 3.41 dB against 3.63 dB). The measurement's tests checked the rppd's thermal noise at the circuit temperature but never the port's noise temperature.

The port_noise bench now runs the port into a plain 50 ohm resistor at the circuit temperature, whose NF against a 290 K source is 10 log(1 + T/290). On the old port it read 2.894, 2.394 and 3.284 dB at tt, slow and fast, against 3.086, 2.562 and 3.493 dB. A dtemp written as an expression of temper was tried first and gave no noise from the resistor at all, because ngspice then makes it a behavioural resistor. The port's resistor now sits at the circuit temperature, and every noise deck includes benches/port_t0.sp, which sets its dtemp to 290 K less the run's temperature before the analysis. The rows port_nf_tt, port_nf_slow and port_nf_fast read 3.0859, 2.5625 and 3.4931 dB (`signoff sim signoff/lna.toml port_noise --corner tt,slow,fast`). The noise post script and the model's noise extraction now also take the source's temperature from its column, inoise_spectrum and onoise_spectrum in every run and stop unless it is 290 K, so a noise deck without the include fails. On the old port that check stops the noise bench at tt with 317.00 K. The noise, plaincg and model benches were run again and the model's parameter sets regenerated (`make model-params`). The binding nf row holds at every corner (4.12 dB at fast_low), and the stretch row nf_typical is missed (3.63 dB against 3.5 dB).
