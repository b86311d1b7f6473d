Design review
=============

The plan of lufbalun was reviewed before design work by reviewers who had only
the specification and the plan, and later read again against the same
specification. Each finding below gives the failing case as it was shown by
hand, its severity, what was changed, and the bench or run that now covers it.
Benches are named as in ``signoff/lna.toml``; a row named there is judged by
``signoff run`` at every locked corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At gm/Id of 15 the CS device costs 1.2 to 1.4 pF at its gate, and the
       coupling capacitor scales gain and capacitance alike, so S11 at
       2.5 GHz came to -5 to -10 dB.
     - serious
     - C_in is budgeted from fT. M2 runs near gm/Id of 10 (fT about 25 GHz),
       n is 3, and CC (3 pF) is about 8 times the CS gate.
     - ``ac`` row s11 at every corner. The deck prints Cgg of M1 and M2 from
       the operating point.
   * - R2
     - The cascode node and the Cgd feed-forward of the CS stage lag OUTN by
       7 to 15 degrees at 2.5 GHz, against 3 to 7 degrees of lead on OUTP.
     - serious
     - A cap_cmim phase trim at OUTP in ``lna_core``, set on the extracted
       core (111 fF in release 1, 84 fF since D1), and 350 fF more in low
       gain.
     - ``ac`` row balance_phase at every corner.
   * - R3
     - M1's output resistance sets Rin to 64 to 81 ohm and moves the
       imbalance with Vds1 over corners.
     - serious
     - M1 is sized for Re(Zin) = 50 ohm with ro1 included (gm + gmb near
       21 mS, now at 1.5 mA), and M2 for gm2 k_CC k_cas = n/R_S.
     - ``ac`` row balance_gain, with imbalance at 0.3, 1 and 2.5 GHz and
       Re(Zin) at 0.3 GHz printed.
   * - R4
     - A diode copy of M2 sits at Vds = Vgs, so DIBL leaves M2 15 to 25 %
       short of current and the balance 2 dB off.
     - serious
     - The CS copy in ``lna_replica`` is a cascode diode: the M2 copies sit
       under MC2 copies on the same VBCC, so they have M2's own Vds. A 50 uA
       level shift lifts the MC2 copies' drain 0.1 V above VBCS. The second
       tail copy has its drain at the copy of V_RFIN.
     - ``ac`` prints I2 against 10 times the replica's current; row
       balance_gain.
   * - R5
     - Ripple current through ro1 is cancelled only against a real 50 ohm
       source, so a 100 pF DC block left 22.5 to 27 dB of rejection.
     - serious
     - The bench's DC block is 1 nF. The CG gate is decoupled to VSS
       behind 20 kohm, because CG gate ripple is only partly cancelled (4 pF
       in release 1, 5 pF through the high-gain switch since the gain
       step).
     - ``psrr`` row psrr at tt over the 10-sample mismatch run.
   * - R6
     - At ff, 85 C and 1.08 V the CG stack leaves M1 in triode.
     - serious
     - The fast_low corner is locked. VBCG hangs 0.12 V under VDD, so
       V_RFIN takes what the supply gives.
     - Every row at fast_low; row core_headroom prints Vds - Vdsat of M1,
       MT, M2 and MC2.
   * - R7
     - A bias core at zero current passes power, psrr and startup.
     - serious
     - Every bench checks the core current, I1 and I2 against 0.5 to 2 times
       their design values before it prints a figure. Start-up is timed into
       a band around the operating point.
     - Every bench. The planted fault startup_injector_open disconnects the
       start-up injector, and the startup row fails (the core stays at
       2 nA at tt and is counted as the run's 12 us).
   * - R8
     - The tail's share with the real Vdsat is 0.32, M1's grows to 0.12 to
       0.4 at 2.5 GHz, and every share grows by 1.2 at 85 C.
     - serious
     - The budget carries these shares, the port's source resistor is set
       to 290 K at every corner (N1), and nf at 2.5 GHz and 85 C is named
       as a tight row.
     - ``noise`` row nf at every corner, with the group shares at 1 and
       2.5 GHz.
   * - R9
     - A headroom figure over the saturated devices drops a device that
       falls into triode.
     - minor
     - A named list, with triode counted negative.
     - ``headroom`` row headroom.
   * - R10
     - A bare MC2 diode leaves M2 in triode, and stacked diodes need
       1.33 V at slow.
     - minor
     - VBCC is one MC2 finger at MC2's density over a triode device that
       shares its gate, so M2's Vds follows its Vdsat (see C2).
     - ``headroom`` rows headroom and core_headroom.
   * - R11
     - ph(OUTP) - ph(OUTN) can read -180 degrees.
     - minor
     - phase_deg is wrapped into [0, 360).
     - ``tests/test_measure.tcl`` at +179, -179, +181 and -181 degrees.
   * - R12
     - The bias loop and the VCM follower were shown stable only at the
       input port.
     - minor
     - The start-up bench watches the core current, I1, I2 and VCM into
       1 % bands, so a ringing loop never settles.
     - ``startup`` row startup at every corner.
   * - R13
     - OUTN does not sit at OUTP's DC level, and CC's bottom plate has a
       parasitic that the kit's model lacks.
     - minor
     - The OUTN stack is budgeted on its own. CC's bottom plate is on RFIN,
       and its capacitance to the substrate comes from the extracted layout.
     - ``headroom`` row core_headroom, and every row on the extracted core.
   * - R14
     - Dummy loads returned to VCM put signal current into the mixer's
       common mode.
     - minor
     - The dummy loads return to VSS and VCM is decoupled.
     - ``psrr`` row, and VCM's amplitude printed by ``function``.
   * - S1
     - At fast_low the tail's share grows with I1 R1 and the lower V_RFIN,
       and the budget kept only the 1.2 for temperature, so NF can reach
       4.5 to 5.7 dB at 2.5 GHz.
     - serious
     - No change was needed. V_RFIN hangs from VDD - 0.12 V rather than
       following I1 R1, and the tail is degenerated, so the tail's share
       (MT and RT) at 1 GHz grows from 0.41 at tt to 0.52 at fast_low
       rather than by 2.2, and nf at fast_low is 4.12 dB on the extracted
       core (noise bench on commit fd2eb8a).
       Capacitive gm-boosting stays the fallback.
     - ``noise`` row nf at fast_low.
   * - S2
     - The CS stack has no headroom budget, and at fast_low OUTN leaves MC2
       near triode.
     - serious
     - The stack condition VDD - I2 R2 >= Vds(M2) + Vds(MC2) is a row of the
       project's own.
     - ``headroom`` row core_headroom at every corner.
   * - S3
     - The binding rows are judged on the schematic, and 0.2 pF of layout
       capacitance at RFIN moves S11 at 2.5 GHz past -8 dB unseen.
     - serious
     - lna_core is drawn, and every locked row is judged on its extracted
       netlist joined to the schematic bias blocks. A configuration of kind
       analog holds the drawn core to DRC, LVS and its gain row.
     - ``signoff/lna_core.toml``, and every row of ``signoff/lna.toml``.
   * - S4
     - A 1 us ramp can start the beta multiplier through stray capacitance
       alone, and a 10 ms ramp then leaves it dead.
     - serious
     - The start-up senses the core's DC state and needs no supply edge.
     - ``startup`` row startup, and the project's row startup_slow_ramp
       (10 ms ramp) at every corner.

Review of the first cut
-----------------------

The first cut was run at every locked corner and read against the
specification. Each case is answered below, with the row or run that now
covers it. Figures are from ``signoff run signoff/lna.toml`` with the
extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Headroom follows the constant-gm current, which runs from 0.61 to
       1.56 of typical. The bias blocks had 33.1 mV at slow, -77.0 mV at
       fast and -19.1 mV at fast_low, and the stacks -75.8 mV at fast_low.
     - serious
     - Three PMOS bleed sources carry 1.2 mA of I2 beside R2. M1 runs at a
       lower density (160 um at 1.5 mA), the tail is twice as wide, and
       VBCG hangs 0.12 V under VDD. The bias blocks now keep 57.7 mV and
       the stacks 51.0 mV over the locked corners.
     - Rows headroom and core_headroom at every corner, headroom_slow_hot
       and core_headroom_slow_hot at ss, 1.08 V, 85 C, and the crossings
       below.
   * - C2
     - VBCC was a Vgs plus IC times an rppd, so M2's Vds followed the
       current. The IC output had 0.13 V at 1.08 V and the MC2 copy fell
       into triode at fast.
     - serious
     - VBCC comes from one MC2 finger at MC2's density over a triode device
       that shares its gate. The MC2 copies' drain is lifted 0.1 V above
       VBCS by a 50 uA level shift. IC keeps its own low-Vdsat gate line,
       because the main mirror's Vdsat of 0.21 V at fast_low left its
       output -20 mV.
     - Row headroom at every corner and at ss, 1.08 V, 85 C.
   * - C3
     - Balance over mismatch: one sample in ten missed 1 dB at slow (sigma
       0.42 dB).
     - serious
     - The CS copy is ten single-finger instances of M2 and MC2 at 1:10, so
       the kit's per-instance length offset averages out. Over 10 samples
       the imbalance is -0.21 to 0.19 dB at tt (sigma 0.126 dB) and -0.44
       to 0.09 dB at slow (sigma 0.162 dB).
     - Rows balance_gain_mismatch and balance_phase_mismatch at tt and
       slow, stretch rows balance_gain_sigma and balance_phase_sigma.
   * - C4
     - Thin margins before layout capacitance: imbalance -0.95 dB at fast,
       phase 187.2 deg at fast_low, S11 -9.55 dB and gain 14.0 dB at slow.
     - serious
     - The balance was centred on the extracted core: imbalance -0.22 to
       0.28 dB and phase 182.7 to 186.7 deg over the corners, with a
       111 fF trim and a 5 % longer load unit. Gain at slow was 13.21 dB
       and S11 -8.96 dB there in release 1, the tightest rows then (see D1
       for the gain since). The phase at fast missed the design aim of
       180 +- 5 deg by 1.7 deg.
     - Every row on the extracted core at every corner.
   * - C5
     - VCM spread from 0.23 to 0.35 V while the notes gave a stale block
       figure, and the block decks were copied once per corner.
     - minor
     - One deck a block in ``benches/blocks``, run through
       ``benches/blocks/blocks.toml`` with the corner chosen at run time.
       VCM from the function transient is 0.301 V (tt), 0.223 V (slow),
       0.379 V (fast) and 0.348 V (fast_low).
     - ``function`` prints vcm_v at every corner; the block runs below.

Review of the bias change
-------------------------

The bleed sources, the new cascode bias and the larger CS copy are an
architecture change, so they were reviewed by a reviewer who had only the
specification, the plan and the change. The reviewer simulated the
schematic at the locked corners, at the crossings and at start-up. The
change reviewed had a narrow VBCC diode (0.37/0.13 um) and MC2 at 300 um.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, 1.08 V, 85 C the narrow diode put VBCC at 0.94 V and left the
       IC output 4.1 mV (wcs passives) and -47.2 mV (bcs passives).
     - serious
     - VBCC from an MC2 finger over a triode device, MC2 at 440 um. The
       margin is now 60.8 mV with wcs passives. With bcs passives it is
       6.2 mV, every device saturated, after three attempts.
     - Rows headroom_slow_hot and core_headroom_slow_hot. The bcs case
       stands in ``signoff/pending`` as crossing_slow_hot_bcs.
   * - V2
     - The core's estimated wire loads were taken out of the schematic
       before the layout existed, so S11 read about 0.5 dB optimistic.
     - serious
     - The wire loads went with the layout. Every row is now judged on the
       extracted core, and the trim was set there.
     - Every row of ``signoff/lna.toml``.
   * - V3
     - The narrow diode's threshold mismatch (about 18 mV) moved M2's margin
       by 17 mV sigma, which projects to triode at 3 sigma at ff, 1.08 V,
       85 C, wcs.
     - minor
     - The triode-lifted bias replaced the narrow diode, and M2's copies
       share VBCC with M2, so the copies' current follows the same error.
     - Row balance_gain_mismatch.
   * - V4
     - Comments that disagreed with the circuit (VBCG drop, IT fingers, the
       diode's density, RT's drop).
     - minor
     - Corrected.
     - Read again in ``design/``.

The reviewer found no second state on the new nodes (VBP, the level shift
and the cascode bias), no new loop beyond the CS copy's level shift, which
peaks by 13 % near 200 MHz and is damped, and supply rejection above 25 dB
at every corner it ran. The start-up row now watches I2 as well, so the CS
copy's loop is shown settling into its 1 % band at every corner.

Review of the model and the comparison stage
--------------------------------------------

The real-number model, the plain CG stage, the planted circuit faults and
the start-up measurement's handling of a signal that never settles were
reviewed by a reviewer who had only the specification, the plan and the
change. The reviewer ran the model, ac, plaincg and startup benches with and
without the faults, and about 30 changed copies of the model and its
extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Each output load was fitted as a parallel RC over the band, but the
       mixer input is 0.5 pF in series with about 1 kohm, whose corner is
       near 0.3 GHz. At slow the model read 0.99 dB low at 0.1 GHz and
       printed an upper 3 dB edge of 3.56 GHz where the transistors fall
       3 dB below 2.9 GHz.
     - serious
     - Each load is G and C in parallel with a series branch (the mixer
       input, and at OUTN the dummies too), fitted from 10 MHz to 3 GHz.
       The model now lies within 0.04 dB of the transistors at 0.3, 1 and
       2.5 GHz at every corner.
     - Rows model_gain, model_gain_0g3 and model_gain_2g5.
   * - M2
     - The 1 GHz comparison and the model tests could not see the poles:
       a doubled CS load capacitance or a 2 pi slip in the cascode pole
       stayed inside 0.5 dB, and all test sets put those poles above
       1 THz.
     - serious
     - A test set with every pole in the band, checked at 0.3, 1 and
       2.5 GHz against the equations computed in Tcl. The model bench stops
       when the model's tone gain and its own equations differ by more than
       0.05 dB.
     - ``tests/test_model.tcl``; rows model_gain_0g3 and model_gain_2g5.
   * - M3
     - The pin admittance fit had no test, and the CG transconductance was
       tested with a real value only.
     - minor
     - Known-answer tests for both.
     - ``tests/test_model.tcl``.
   * - M4
     - The model divided its pin noise by 1 + Rs g_in and left out c_in,
       so its noise was that of 3.28 dB at slow against the 2.98 dB it
       printed.
     - minor
     - The divider is abs(1 + Rs Y_in) at the frequency of the greatest
       noise factor, which the parameter set now carries.
     - ``tests/test_model.tcl`` (noise_divider).
   * - M5
     - The planted CS-copy fault (an eleventh M2 finger) was caught by
       0.04 dB, at the gain row at slow.
     - minor
     - The planted model fault is now the cascode bias's triode device
       drawn with two fingers, which fails balance_gain by 0.7 dB at
       fast_low and core_headroom by 37 mV at fast.
     - Fault cascode_bias_two_fingers.
   * - M6
     - The plain CG's load comment claimed 80 mV of margin at the worst
       corner, where M1 has 27 mV (fast).
     - minor
     - Corrected.
     - Read again in ``design/cg_plain.sp``.
   * - M7
     - R7 above still called the start-up fault unbuilt, and the README did
       not give the model's agreement, the plain CG's NF or the faults.
     - minor
     - Updated, and the start-up bench checks VCM's operating point against
       its design value as well.
     - README and doc/datasheet.md.

The reviewer found that the model comparison fails when the CS path's sign
is flipped (by 35.5 dB), g_cg and g_cs are swapped or either
transconductance is doubled. The stage runs are a correct Norton split, the
plain CG stage draws the LNA's current within 2 % at every corner it ran,
and no dead bias passes a row after the start-up change.

Recorded runs
-------------

These runs lie outside the locked rows. Each was made with ``signoff sim``
on the extracted core with the schematic bias blocks, and its figures are
kept here.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Command
     - Result
   * - R5
     - ``signoff sim signoff/lna.toml psrr --corner tt --at dc_block=100p``
       (and ``--samples 0`` for the nominal run)
     - With a 100 pF DC block the rejection is 24.96 dB nominal and 24.66
       to 25.32 dB over the 10 samples, against 33.86 dB nominal and 32.3
       to 35.5 dB with the 1 nF block of the bench.
   * - R9
     - ``signoff sim signoff/lna.toml headroom --corner slow --at vdd=1.0``
     - margin_mv is 52.6 mV at 1.00 V. The same command runs ss at 85 C
       and 1.00 V too, where the IC output is in triode and the figure is
       -3.4 mV, so a device in triode reads negative.

Review of release 1 and of the gain-step plan
---------------------------------------------

Release 1 was read again against the specification with runs of
``signoff run`` and ``signoff sim`` on a clean clone (cases D1 to D5), and
the plan for the gain step, the power-down input and the control block was
reviewed by hand (cases P1 to P5). The figures in the last column come from
``signoff run signoff/lna.toml`` at commit 4172002 on the extracted core
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The least in-band gain at slow was 13.21 dB after a 2.7 dB tilt, and
       a 30-sample mismatch run at slow put three samples under 13 dB.
     - serious
     - The load units are 8 % longer (4 x 3.55 um) and the phase trim is
       84 fF instead of 111 fF, both set on the extracted core with the
       gain step's switches in place. The gain at slow is 13.34 dB, and the
       30 samples spread from 13.13 to 13.72 dB. The longer loads cost M1's
       headroom at fast (7.7 mV) and the trim the phase there (186.8 deg).
       Load units 10 % longer were tried and left the balance at fast at
       -0.98 dB (doc/failures.md).
     - Row gain_mismatch_slow (30 samples at slow); rows gain, balance_phase
       and core_headroom.
   * - D2
     - With 150 fF of pad and ESD capacitance at RFIN, S11 missed -8 dB at
       slow and at fast.
     - minor
     - Not mended. The gain step adds 15 fF of wiring at RFIN, and CCA and
       CCB together keep CC's 3 pF. S11 with the allowance is -8.17, -7.63,
       -7.69 and -8.02 dB (tt, slow, fast, fast_low). Lowering C_in further
       needs a smaller M2 at a higher density, which costs the headroom
       that the stacks have at fast.
     - Stretch row s11_pad, bench ac_pad, every corner.
   * - D3
     - The two-tone figure came from levels where IM3 sits on a
       third-order sweet spot, and at slow the slope check stopped the
       bench.
     - minor
     - The bench runs a ladder of six levels, -40 to -15 dBm per tone in
       5 dB steps, at every corner. The post script prints the IM3 and
       fundamental slopes between neighbouring levels and takes the
       intercept from the lower level of the lowest pair whose IM3 slope is
       3 +- 0.5 and fundamental slope 1 +- 0.1; without one it takes the
       pair nearest slope 3 and prints slope_in_window = 0. IIP3 at -20 dBm
       per tone is recorded from that level alone. Section Control block
       and two-tone runs gives the figures.
     - Locked stretch row iip3 at tt; stretch rows iip3_corners (at least
       -8 dBm) and iip3_m20 (a record) at every corner.
   * - D4
     - The common-mode network set its tap with IF through one rppd and a
       diode, while the specification asks for an rppd divider buffered by
       a source follower.
     - minor
     - The tap is now an rppd divider from VDD with a diode copy of the
       follower in its lower leg, buffered by the existing follower. It
       carries 20 to 40 uA, saves the 100 uA IF output, and holds VCM
       between 0.24 V (slow) and 0.34 V (fast), against 0.22 to 0.38 V
       before. VCM follows VDD at about 0.25 V/V. In power-down the divider
       is cut and the follower's gate goes to VSS.
     - VCM in the function bench at every corner; the cm block bench and
       the headroom row (XMD and XMF) at the crossings below.
   * - D5
     - The block configuration held ss and ff crossings only, while the
       bias blocks must keep their headroom at 1.08 V and -40 C at every
       process corner.
     - serious
     - sf and fs at 1.08 V, -40 and 85 C, with wcs and bcs passives, were
       added to ``benches/blocks/blocks.toml`` and run (section Crossings).
       The tail copy's miss at sf, 85 C, bcs was mended by a shorter VBCG
       feed. The M2 copies at fs and -40 C (45.7 and 49.1 mV) and the IC
       output at sf, 85 C, bcs (23.9 mV) are not mended.
     - Recorded runs below; the misses stand in ``signoff/pending``.
   * - P1
     - A capacitive divider at the CS gate would add about 0.55 pF at RFIN
       and put S11 in low gain near -6 dB.
     - serious
     - No capacitor sits behind CC. Part B of M2 has its own coupling
       capacitor, and in low gain its gate feed goes to VSS, so C_in falls.
       The CG step comes from switching out M1's gate decoupling, which
       leaves the gate to follow the source through Cgs. A 4 pF capacitor
       with an 8 um switch brings the input back to the match.
     - Row s11_low at every corner (-9.64 to -9.97 dB).
   * - P2
     - A higher Vov in M1 would lower RFIN by 0.12 to 0.16 V and recharge
       the off-chip DC block through about 145 ohm.
     - serious
     - M1's bias does not change between the modes. Its gate decoupling is
       switched instead, so no finger changes its density. OUTP rises in
       low gain, and M1's drain-induced barrier lowering lifts RFIN by up
       to 26 mV, so the replica steps VBCG down by a tail-copy current in
       low gain. RFIN moves by -2.2 to +7.7 mV between the modes at the
       four corners.
     - Rows rfin_shift (within 10 mV), step_settle (at most 138 ns) and
       core_headroom_low at every corner.
   * - P3
     - A PMOS load shunt sized for 10 % of its resistor adds about 60 fF at
       OUTP and leaves about 12.5 dB of gain at slow.
     - serious
     - The shunts are sized for the step, not for a fixed fraction: 16 um
       at OUTP and four 16 um units at OUTN, about 140 ohm and 35 ohm at
       tt. The gain at slow was re-centred with the switches in place (D1).
       The wiring that the step added is 15 fF at RFIN, 5 fF at OUTP and
       6 fF at OUTN.
     - Rows gain and gain_mismatch_slow at slow.
   * - P4
     - The start-up's always-on pull-up draws 1.3 to 2.1 uA in power-down,
       and a high sense node joins pgate to ngate.
     - serious
     - PD turns the pull-up off and pulls the sense node low. Each block
       takes PD through its own inverter pair, and the replica also pulls
       its diode nodes and VBCG low and opens VBCG's feed. The off current
       is 0.069 uA at tt and 2.87 uA at fast, and its largest part at fast
       is the follower XMF (1.4 uA) in ``benches/blocks/powerdown.sp``.
     - Rows off_current (tt) and off_current_fast.
   * - P5
     - If gl stays at its reset value until ready rises, the step settles
       while ready is high.
     - serious
     - lna_ctrl lets gl follow the synchronised gain_low on the clock that
       clears pd, so the first gain setting settles inside the 7 us wake
       count, and a later gain change drops ready for at least 300 ns.
       Section Control block and two-tone runs gives the figures.
     - Rows ready_margin (modes bench, lna_ctrl in d_cosim, every corner)
       and logic_failures (logic bench).

Crossings
---------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, on the extracted core at commit 4172002, with
``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`` for BENCH in
bias, replica, cm, rppd_noise, ac and headroom. The ac and headroom benches
run both modes. The bias column is the headroom bench's least margin over
the bias blocks in the whole LNA, and the replica column the replica block
bench's least margin, with the replica fed by its own bias generator. The
rppd noise check gave the ratio 1.000 at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 20 6 6 6 6 6 6 6 6 6 6 6 7 6

   * - Corner
     - gain dB
     - S11 dB
     - imbalance dB
     - phase deg
     - step dB
     - S11 low dB
     - imbalance low dB
     - phase low deg
     - bias mV
     - stacks mV
     - stacks low mV
     - replica block mV
     - VCM V
   * - sf, 1.08 V, -40 C, wcs (sf_cold_wcs)
     - 13.54
     - -8.90
     - -0.26
     - 181.8
     - 13.10
     - -10.08
     - -0.06
     - 186.2
     - 57.3
     - 60.2
     - 91.8
     - 57.3
     - 0.255
   * - sf, 1.08 V, -40 C, bcs (sf_cold_bcs)
     - 13.84
     - -9.86
     - 0.44
     - 181.8
     - 12.17
     - -10.00
     - 0.39
     - 185.5
     - 61.0
     - 61.6
     - 95.5
     - 61.0
     - 0.252
   * - sf, 1.08 V, 85 C, wcs (sf_hot_wcs)
     - 14.79
     - -9.03
     - -0.38
     - 183.0
     - 11.88
     - -10.03
     - -0.45
     - 185.2
     - 67.0
     - 57.4
     - 90.2
     - 67.0
     - 0.271
   * - sf, 1.08 V, 85 C, bcs (sf_hot_bcs)
     - 14.94
     - -9.60
     - 0.32
     - 183.2
     - 10.85
     - -9.88
     - -0.07
     - 184.8
     - 23.9
     - 30.1
     - 30.0
     - 50.9
     - 0.266
   * - fs, 1.08 V, -40 C, wcs (fs_cold_wcs)
     - 13.39
     - -8.73
     - -0.13
     - 182.7
     - 12.05
     - -9.89
     - -0.43
     - 186.0
     - 45.7
     - 51.6
     - 83.4
     - 45.7
     - 0.264
   * - fs, 1.08 V, -40 C, bcs (fs_cold_bcs)
     - 13.68
     - -9.66
     - 0.54
     - 182.6
     - 11.16
     - -9.75
     - 0.04
     - 185.4
     - 49.1
     - 52.4
     - 86.4
     - 49.1
     - 0.261
   * - fs, 1.08 V, 85 C, wcs (fs_hot_wcs)
     - 14.62
     - -8.74
     - -0.38
     - 184.2
     - 10.70
     - -9.81
     - -0.95
     - 185.4
     - 51.3
     - 45.7
     - 96.1
     - 51.3
     - 0.279
   * - fs, 1.08 V, 85 C, bcs (fs_hot_bcs)
     - 14.76
     - -9.32
     - 0.22
     - 184.3
     - 9.69
     - -9.64
     - -0.58
     - 185.2
     - 60.4
     - 49.0
     - 74.3
     - 60.4
     - 0.274
   * - ss, 1.08 V, -40 C, bcs (slow_cold_bcs)
     - 13.66
     - -9.88
     - 0.46
     - 181.8
     - 10.89
     - -9.90
     - -0.30
     - 185.8
     - 61.5
     - 61.9
     - 93.7
     - 61.5
     - 0.246
   * - ss, 1.08 V, 85 C, wcs (slow_hot)
     - 14.65
     - -9.16
     - -0.34
     - 182.6
     - 10.53
     - -9.82
     - -1.30
     - 186.2
     - 60.8
     - 60.2
     - 78.2
     - 69.5
     - 0.266
   * - ss, 1.08 V, 85 C, bcs (slow_hot_bcs)
     - 14.83
     - -9.78
     - 0.38
     - 182.7
     - 9.59
     - -9.68
     - -0.87
     - 185.7
     - 6.2
     - 21.4
     - 18.2
     - 39.7
     - 0.261
   * - ff, 1.32 V, -40 C, bcs (fast_cold)
     - 14.70
     - -9.68
     - 0.42
     - 182.6
     - 14.11
     - -9.21
     - 1.28
     - 184.2
     - 63.1
     - 74.7
     - 111.9
     - 63.1
     - 0.329
   * - ff, 1.08 V, 85 C, wcs (fast_low_wcs)
     - 14.76
     - -8.52
     - -0.57
     - 185.0
     - 12.14
     - -10.04
     - -0.04
     - 184.7
     - 51.3
     - 32.0
     - 98.8
     - 51.3
     - 0.284
   * - tt, 1.08 V, 85 C (typical_hot_low)
     - 14.77
     - -9.16
     - -0.07
     - 183.7
     - 10.74
     - -9.85
     - -0.54
     - 185.1
     - 62.1
     - 51.7
     - 84.7
     - 62.1
     - 0.273

Every locked row holds at every crossing, in high gain. The misses are:

- bias headroom under 50 mV at ss, 85 C, bcs (6.2 mV, the IC output), at
  sf, 85 C, bcs (23.9 mV, the IC output) and at fs, -40 C (45.7 mV with wcs
  and 49.1 mV with bcs passives, the M2 copies);
- a gain step under 10 dB at fs, 85 C, bcs (9.69 dB) and at ss, 85 C,
  bcs (9.59 dB), and over 14 dB at ff, 1.32 V, -40 C (14.11 dB);
- a low-gain imbalance outside 1 dB at ss, 85 C, wcs (-1.30 dB) and at ff,
  1.32 V, -40 C (+1.28 dB).

The stacks keep a positive margin in both modes at every crossing. The
misses stand in ``signoff/pending``, with their attempts in
``doc/failures.md``. The ss, 1.08 V, 85 C crossing with wcs passives is kept
as rows of the project's own at the slow corner with its temperature at 85 C.

Control block and two-tone runs
-------------------------------

The control block answers P5, and the two-tone ladder answers D3. The
figures below come from ``signoff sim signoff/lna.toml BENCH --corner
CORNER`` with BENCH in logic, flow, modes and iip3, run on the tree that
added the control block, with the extracted core and the schematic bias
blocks. ``signoff run signoff/lna.toml`` on a clean clone of commit 3a8bda9
gave the same figures, SIGNOFF PASS, with every fault caught.

Sequence of lna_ctrl, as the logic bench's reference model holds it (one
clock is 10 ns at 100 MHz; en and gain_low each pass two flops first):

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 32

   * - Event
     - pd
     - gl
     - ready
   * - rst_n low (released through two flops), or en low
     - 1
     - 1
     - 0
   * - en high
     - 0 on the next clock
     - the request, on that clock
     - 0 for 700 clocks (7.00 us), then 1
   * - gain_low moved while pd is 0
     - 0
     - the request, on the next clock
     - 0 on that clock, then 1 once both 30 clocks (300 ns) and any
       settling count left have passed
   * - en low again
     - 1 on the next clock
     - 1
     - 0 on that clock

Review points and the runs that answer them:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Point
     - Answer
     - Run or row
   * - gl must not wait for ready (P5).
     - gl takes the request on the clock that clears pd, so the first gain
       setting settles inside the wake count. The first GL edge after
       ready is a requested change, which drops ready on the same clock.
     - ready_margin at every corner: 256 (tt), 196 (slow), 276 (fast) and
       276 ns (fast_low), each the GL falling edge's.
   * - The settling count must cover the bias's start.
     - 700 clocks (7.00 us) against a wake of at most 1.01 us (slow) in the
       modes bench and a start-up of at most 3.13 us after a supply ramp.
     - Modes bench: ready 6.9997 us after PD falls at every corner.
   * - The step count must cover a gain step.
     - 30 clocks (300 ns) against a step_settle of at most 136 ns (slow).
     - Modes bench: ready 300.0 ns after each GL edge at every corner.
   * - The bridges' 1 ns default must not decide a result.
     - Bridge delays 1 ps, 200 ps from clock to output, 100 ps edges on the
       clock and the outputs, PD and GL driven from VDD through 300 ohm.
     - benches/modes.sp.
   * - A 26 MHz reference must keep the real-time waits.
     - The counts are parameters; the logic bench runs 182 and 8 clocks at
       26 MHz and checks the waits in real time.
     - logic_failures 0, logic_unknown_outputs 0.
   * - A count one bit short must be caught.
     - Planted fault logic_ready_early: ready 1.88 us after pd falls.
     - logic_failures 3405 on the patched copy (2728 at 100 MHz, 677 at
       26 MHz).
   * - The block must close timing at both Liberty corners after routing.
     - Stock flow with CORNERS = slow fast and a 0.1 ns hold margin, the
       final database checked with a 5 % derate: setup slack 6.898 ns at
       slow, hold slack 0.117 ns at fast, 0 routing DRC and 0 antenna
       violations, 110 cells on a 9434.9 um^2 core (19.0 % used). The
       flow's ``make lvs`` fails as installed and was not run.
     - Rows flow_setup_slack_slow, flow_hold_slack_fast, flow_drc and
       flow_antenna.

Modes bench with lna_ctrl in d_cosim:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - slow
     - fast
     - fast_low
   * - off_current (uA)
     - 0.069
     - 0.0007
     - 2.86
     - 2.57
   * - wake (us)
     - 0.81
     - 1.01
     - 0.61
     - 0.61
   * - step_settle (ns)
     - 64
     - 136
     - 38
     - 38
   * - ready_margin (ns)
     - 256
     - 196
     - 276
     - 276

Two-tone ladder, the intercept from the chosen pair and from -20 dBm per
tone alone:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - slow
     - fast
     - fast_low
   * - chosen pair (dBm per tone)
     - -40, -35
     - -40, -35
     - -40, -35
     - -40, -35
   * - IM3 slope of the pair (dB/dB)
     - 3.09
     - 2.94
     - 3.00
     - 3.01
   * - iip3_corners (dBm, at least -8)
     - 10.21
     - 8.95
     - 3.07
     - 1.49
   * - iip3_m20 (dBm, a record)
     - 6.84
     - 12.49
     - 2.85
     - 0.44

Margin over mismatch
--------------------

This section answers R1 to R4 and M1 to M5. The sensitivity runs were made
on the extracted netlist of the core as the release-2 cut left it, with one
element changed at a time and ngspice run on the deck that ``signoff sim
signoff/lna.toml ac --corner CORNER`` writes. Their table and the attempts
are in doc/failures.md, sections Low-gain balance spread over the corners,
Gain spread over mismatch and High gain at slow short of its design aim.
The figures of the mended design come from ``signoff sim signoff/lna.toml
BENCH --corner CORNER`` on the extracted core of commit bd050a2, with the
schematic bias blocks, and from ``signoff run signoff/lna.toml`` on a clean
clone of the same commit.

What carried the spread. In low gain the trim capacitor on OUTP is a pole
against OUTP's shunted load. The PMOS shunt's resistance moves by a factor
of 1.6 from slow to fast while the rppd load moves by 9 % either way, so
the pole moves with the corner. The trim's 8 um switch (80 to 90 ohm) made
the pole lossy as well. Every other step element (both shunts alike, the CG
gate switch, the capacitance at the CG gate, the M2 split) moved tt, slow
and fast by the same amount. With the shunts replaced by rppd units in the
same runs the spread fell from 1.56 to 0.73 dB, and to 0.19 dB without the
trim. The gain's spread over mismatch came from the beta multiplier's NMOS
pair (the gain sigma fell from 0.165 to 0.092 dB with its mismatch off), and
the imbalance's from the replica's CS copy.

What changed:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Element
     - Change
     - Reason
   * - Shunt gate line
     - The shunts' gates are driven by their own inverter (GLS), whose low
       level is VSH. A loop in lna_replica holds one shunt finger at 3.75
       R1 units: the finger carries four times the current of fifteen R1
       units in series, and a folded-cascode amplifier with an NMOS
       common-source output drives VSH until the two drops are equal.
     - Tracks the shunts to the loads (M1, M5).
   * - Shunts
     - 8 fingers of 4 um on OUTP, 25 on OUTN (5 units of 5).
     - The gain step at fast and fast_low (9.90 and 9.85 dB with 6 and 20
       fingers).
   * - Low-gain trim
     - 210 fF behind a 32 um switch (350 fF behind 8 um before).
     - A lossless trim, and less of it.
   * - Phase trim
     - 44 fF (84 fF before).
     - The off trim switch adds about 30 fF to OUTP in high gain.
   * - Bleed sources
     - 8 fingers of 4/0.25 um a unit (16 of 4/0.5 um before), the copy one
       finger.
     - About 50 fF less on OUTN at the same W/L (M3).
   * - Beta multiplier NMOS unit
     - 4 fingers of 4/2 um (2/1 um before), xrb four times wider.
     - The gain's sigma (R1).

Review points and the runs that answer them:

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Point
     - Answer
     - Run or row
   * - R1: high gain at slow over mismatch.
     - Mean 13.55 dB, sigma 0.116 dB over 30 samples (13.38 and 0.165
       before); mean less three sigma 13.20 dB. The design aim of a 13.75
       dB mean is missed (doc/failures.md).
     - gain_3sigma_slow, gain_mismatch_slow; ``make mismatch`` (README).
   * - R2: low-gain imbalance over mismatch and across the band.
     - Means -0.32 dB (slow) and +0.41 dB (fast) at 2.5 GHz, sigma 0.20 and
       0.14 dB; mean less and plus three sigma -0.93 and +0.83 dB. Over
       the band the low-gain imbalance stays within -0.25 and +0.53 dB at
       the four corners.
     - balance_gain_low_3sigma; balance_low_worst (stretch).
   * - R3: high-gain balance at the band's low edge.
     - Unchanged: -1.10 dB at 0.3 GHz at fast, the stretch row's miss. The
       datasheet plots the balance across the band.
     - balance_worst (stretch, missed at fast).
   * - R4: compression at slow.
     - p1db_low -2.2 dBm at slow and -0.9 dBm at tt (limit -4 dBm).
     - p1db_low at tt and slow.
   * - M1: an rppd unit does not hide its switch.
     - No series units. The shunts track by their gate level. An AC
       loop-break of a scratch copy of the loop gave a phase margin of 72
       to 84 degrees over the corners and two crossings, before its feed
       devices took the bleed copy's 0.25 um length; the committed block
       bench, run after that, gives a load-step overshoot of at most 2.6 %
       and the finger at 3.72 to 3.78 R1 units.
     - benches/blocks/track.toml.
   * - M2: switch capacitance on the outputs in the loads' ratio.
     - The shunts' off capacitance stands 32 fF on OUTP to about 100 fF on
       OUTN; the trim switch's 30 fF on OUTP is part of the phase trim.
     - balance_phase and balance_phase_low at every corner.
   * - M3: re-centre the high gain from the outputs' capacitance.
     - The bleed sources' and the phase trim's capacitance, 13.34 to 13.51
       dB at slow nominal. Shared diffusion of M2 and MC2 was judged in the
       sensitivity runs (150 fF less gave 0.05 dB) and not drawn.
     - gain at slow.
   * - M4: 30 samples estimate sigma loosely.
     - The 100-sample run at slow confirms the sigmas (README, section
       Results).
     - ``make mismatch``.
   * - M5: tracking may remove little of the spread.
     - The spread sat in the trim's pole, not in the shunts' shares, so
       tracking took 0.8 dB of the 1.56 dB, and the lossless trim more.
     - Sensitivity table in doc/failures.md.

The crossings were run again in both modes (``signoff sim
benches/blocks/blocks.toml BENCH --corner CORNER`` with BENCH in ac,
headroom and replica, at commit bd050a2). The gain step lies between 11.31
and 12.36 dB and the low-gain imbalance at 2.5 GHz between -0.33 and +0.68
dB at every crossing, so crossing_gain_step and crossing_balance_low are
met. The larger beta multiplier unit raises the bias current at 85 C, and
three headroom crossings moved: the IC output at ss, 1.08 V, 85 C with bcs
passives keeps -0.7 mV (6.2 mV before), the same output at sf, 85 C, bcs
19.2 mV (23.9 mV), and the M2 copies at ff, 1.08 V, 85 C with wcs passives
49.9 mV (51.3 mV). They stand in signoff/pending.

Review of the margin work and the tracking loop
-----------------------------------------------

Cases T1 to T6 come from runs of the margin work on a clean clone. The
tracking loop's figures come from its block bench (``signoff sim
benches/blocks/track.toml track --corner CORNER``, schematic bias blocks)
and from the stability and headroom benches (``signoff sim
benches/blocks/blocks.toml BENCH --corner CORNER``, extracted core with the
schematic bias blocks), run on commit 7a221d4. The rows' figures come from
``signoff run signoff/lna.toml`` on a clean clone of commit 554725d (SIGNOFF
PASS), which differs from 7a221d4 only in how the modes bench compiles the
control block. The
sensitivity runs and the attempts are in doc/failures.md, sections
High-gain balance at the fast corner and Tracking loop's output device in
triode at the hot corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The loop's saturated devices were not in the headroom bench. In the
       block bench they kept 14 mV at slow (fold sources), 43 mV at fast,
       24 mV at fast_low and -83 mV at ss, 1.08 V, 85 C (output device).
     - serious
     - The headroom bench lists every saturated device of lna_replica in
       both modes, the loop's fourteen and, in low gain, the VBCG step's
       sink. The diodes, the finger, the triode lift and the switches are
       named beside the list with their reasons. The loop's amplifier was
       redesigned: a 4/4 um pair in strong inversion, 32/2 um fold sources
       whose Vsd is an rppd drop plus the difference of a cascode diode's
       Vsg and the cascodes', and a PMOS output. Its devices keep at least
       56.2 mV at every corner and crossing of the whole-LNA bench.
     - Rows headroom (56.2 to 72.7 mV over the four corners, both modes)
       and headroom_slow_hot (56.5 mV).
   * - T2
     - With bcs passives at ss, 1.08 V, 85 C VSH sat at 22 mV, the output
       device 389 mV into triode and the finger 3.6 % off its target.
     - serious
     - VSH comes from a PMOS source into a 10 kohm rppd pull-down, so no
       saturated device sits between VSH and VSS. The block bench runs at
       ss, fs and sf with 1.08 V, 85 C and bcs passives, where VSH is 10,
       57 and 168 mV and the finger is within 0.62 % of its target. The
       shunts were not widened.
     - benches/blocks/track.toml at nine corners (table below). A twin of
       headroom_slow_hot with bcs passives can't be a row of
       signoff/lna.toml, whose ``at`` sets parameters and not the model
       corners, so the crossing runs of benches/blocks/blocks.toml cover
       it and signoff/pending holds its misses (crossing_slow_hot_bcs).
   * - T3
     - The loop was shown stable only outside CI, and could not be opened
       at VSH.
     - serious
     - The finger's gate is the pin VSHS, joined to VSH in design/lna.sp.
       The stability bench opens the loop there with a voltage and a
       current injection (Middlebrook's general feedback theorem in Tian's
       form) in both modes, with the whole LNA around it, and prints the
       phase margin, the unity-gain frequency and the low-frequency loop
       gain. The measurement has its own tests (tests/test_stability.tcl).
     - Row track_phase_margin (86.7 to 90.1 degrees over the four corners,
       the worse mode), and the fault track_miller_small (the Miller
       capacitor at a tenth, under 45 degrees at three of the four
       corners and 20.3 degrees at fast).
   * - T4
     - Extraction renames the bias blocks' devices.
     - serious
     - Not answered here. The bias blocks are still schematics, and the
       device look-up comes with their layouts.
     - Pending row lna_bias_layout.
   * - T5
     - At fast the high-gain balance had no margin over mismatch (-0.74 dB
       mean, -1.03 dB mean less 3 sigma), and the low-gain mean plus 3
       sigma was 1.01 dB.
     - serious
     - Sensitivity runs put the spread in M1's headroom at fast. VBCG
       follows VDD, so M1's Vds does not grow with VDD while I1 R1 grows
       with the bias current, and at fast M1 sat 7 mV under its Vdsat. A
       sink of two minimum-length NMOS diodes under 1.3 kohm draws from
       the VBCG feed at high VDD (51 uA at fast, 18 uA at tt, under 10 uA
       at 1.08 V with ss or sf devices), and the low-gain step's finger is
       0.8 um. The high-gain imbalance at fast is -0.15 dB nominal.
     - Rows balance_gain_mismatch and balance_phase_mismatch at tt, slow
       and fast, balance_gain_low_3sigma at slow and fast, and the stretch
       row balance_worst (figures below).
   * - T6
     - The loop's current had an aim that no row needs.
     - minor
     - No aim. The block bench prints the loop's current from VDD (147 uA
       at slow to 428 uA at fast), and the power row holds the total.
     - Row power; benches/blocks/track.toml (supply_ua).

The loop at each corner of its block bench. VSH, the finger's error
against 3.75 R1 units, the least Vds - Vdsat of the loop's saturated devices
and the loop's current come from the block bench, and the phase margin
(high gain / low gain), the unity-gain frequency and the low-frequency loop
gain in high gain from the stability bench of benches/blocks/blocks.toml.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 18 10 14 10 12

   * - Corner
     - VSH (V)
     - Error (%)
     - Least margin (mV)
     - Current (uA)
     - Phase margin (deg)
     - UGF (MHz)
     - Loop gain (dB)
   * - tt
     - 0.289
     - -0.24
     - 95.3 (xmtfa)
     - 267
     - 90.6 / 90.1
     - 2.02
     - 37.2
   * - slow
     - 0.158
     - -0.83
     - 56.2 (xmtfa)
     - 147
     - 90.2 / 89.9
     - 0.91
     - 33.1
   * - fast
     - 0.441
     - -0.00
     - 91.9 (xmta)
     - 428
     - 90.6 / 89.8
     - 4.39
     - 41.8
   * - fast_low
     - 0.220
     - -0.29
     - 69.2 (xmtb)
     - 349
     - 87.4 / 86.7
     - 2.70
     - 36.1
   * - slow_hot
     - 0.105
     - -0.31
     - 88.3 (xmtfa)
     - 228
     - 88.1 / 87.8
     - 0.95
     - 30.8
   * - fast_cold
     - 0.482
     - +0.18
     - 100.1 (xmtfb)
     - 309
     - 93.4 / 92.7
     - 4.38
     - 43.1
   * - slow_hot_bcs
     - 0.010
     - +0.62
     - 77.7 (xmtcc)
     - 281
     - 91.7 / 91.5
     - 0.33
     - 16.6
   * - fs_hot_bcs
     - 0.057
     - +0.26
     - 81.8 (xmta)
     - 304
     - 86.5 / 86.2
     - 1.01
     - 27.1
   * - sf_hot_bcs
     - 0.168
     - -0.45
     - 107.6 (xmtfa)
     - 324
     - 87.4 / 86.9
     - 1.87
     - 33.2

slow_hot is ss, 1.08 V, 85 C with wcs passives, fast_cold ff, 1.32 V, -40 C
with bcs, and the three hot crossings with bcs passives are ss, fs and sf
at 1.08 V and 85 C. Over the eighteen corners and crossings of
benches/blocks/blocks.toml the phase margin lies between 86.2 and 92.7
degrees. At ss, 1.08 V, 85 C with bcs passives the output carries about
1 uA, and the loop gain falls to 16.6 dB with the unity gain at 0.33 MHz.
Over 30 fixed-seed mismatch samples at tt the finger's error has a sigma of
1.1 % (0.96 % for the loop it replaced, same bench and seeds), from the
pair, the fold sources and the 1:4 sinks in about equal parts, which moves
the low-gain balance by under 0.1 dB at 3 sigma.

The balance in both modes at 2.5 GHz, from the same sign-off run (dB, and
degrees for the phase; the band's worst in brackets):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - High-gain imbalance
     - High-gain phase
     - Low-gain imbalance
     - Low-gain phase
   * - tt
     - -0.03 (+0.32)
     - 182.7
     - +0.03 (+0.17)
     - 184.9
   * - slow
     - -0.14 (+0.60)
     - 182.0
     - -0.24 (-0.24)
     - 186.4
   * - fast
     - -0.15 (-0.31)
     - 184.3
     - +0.38 (+0.43)
     - 184.3
   * - fast_low
     - +0.17 (+0.28)
     - 184.2
     - +0.41 (+0.48)
     - 184.8

Over mismatch in the same run, the high-gain imbalance keeps every one of the
10 samples of balance_gain_mismatch between -0.25 and +0.14 dB over tt, slow
and fast (-0.20 to +0.01 dB at fast), and the phase of
balance_phase_mismatch lies between 181.7 and 184.6 degrees. The 30 samples at
fast that the low-gain row runs give the high-gain imbalance a mean of
-0.13 dB and a sigma of 0.096 dB (mean less 3 sigma -0.41 dB), against
-0.75 dB and a least sample of -1.01 dB before the supply sink on VBCG.
balance_gain_low_3sigma reads -0.89 dB at slow (mean -0.23 dB, sigma
0.221 dB) and +0.85 dB at fast (mean +0.40 dB, sigma 0.149 dB), and
gain_3sigma_slow 13.15 dB (mean 13.51 dB, sigma 0.123 dB). The design aim of
low-gain means within 0.3 dB is met at slow and missed at fast (+0.40 dB),
as recorded in doc/failures.md. The planted slip track_miller_small was
caught by track_phase_margin at 20.3 degrees (fast), three of the four
corners falling under 45 degrees.

The crossings of benches/blocks/blocks.toml were run again in both modes with
the loop of commit 7a221d4 and the supply sink on VBCG (``signoff sim
benches/blocks/blocks.toml BENCH --corner CORNER`` for the ac, headroom and
stability benches). The gain step lies between 11.34 and 12.38 dB and the
low-gain imbalance at 2.5 GHz between -0.34 and +0.60 dB at every crossing,
and the loop's phase margin between 86.2 and 92.7 degrees in both modes. The
headroom misses at the crossings are those of signoff/pending
(crossing_slow_hot_bcs, crossing_sf_hot_bcs and crossing_fs_cold), none of
them in the loop's devices.

Corrections to the noise reference and the operating conditions
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The port resistor's temp=16.85 gave its noise at 317 K in ngspice
       45, so every NF read about 0.2 dB low.
     - serious
     - Its dtemp is set from each run's temperature to hold 290 K.
     - Rows port_nf_tt, port_nf_slow and port_nf_fast, and the noise post
       script's check of the source at 290 K.
   * - N2
     - A 100 nF DC block let ready rise before the gain settled, and above
       0 dBm the input shunt switch passed its 1.6 V rating.
     - minor
     - The datasheet allows 1 nF and 0 dBm.
     - Datasheet, Operating conditions.
