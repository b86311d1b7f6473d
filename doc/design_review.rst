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
     - A 30 fF cap_cmim phase trim at OUTP in ``lna_core``.
     - ``ac`` row balance_phase at every corner.
   * - R3
     - M1's output resistance sets Rin to 64 to 81 ohm and moves the
       imbalance with Vds1 over corners.
     - serious
     - M1 is sized for Re(Zin) = 50 ohm with ro1 included (gm + gmb near
       21 mS at 1.64 mA), and M2 for gm2 k_CC k_cas = n/R_S.
     - ``ac`` row balance_gain, with imbalance at 0.3, 1 and 2.5 GHz and
       Re(Zin) at 0.3 GHz printed.
   * - R4
     - A diode copy of M2 sits at Vds = Vgs, so DIBL leaves M2 15 to 25 %
       short of current and the balance 2 dB off.
     - serious
     - The CS copy in ``lna_replica`` is a cascode diode: the M2 copy sits
       under an MC2 copy on the same VBCC, so it has M2's own Vds. The MC2
       copy's drain sits at VBCS, about 0.1 V under OUTN, which the cascode
       makes negligible. The second tail copy has its drain at the copy of
       V_RFIN.
     - ``ac`` prints I2 against 50 times the replica's current; row
       balance_gain.
   * - R5
     - Ripple current through ro1 is cancelled only against a real 50 ohm
       source, so a 100 pF DC block left 22.5 to 27 dB of rejection.
     - serious
     - The bench's DC block is 1 nF. The CG gate is decoupled to VSS with
       4 pF behind 20 kohm, because CG gate ripple is only partly cancelled.
     - ``psrr`` row psrr at tt over the 10-sample mismatch run.
   * - R6
     - At ff, 85 C and 1.08 V the CG stack leaves M1 in triode.
     - serious
     - The fast_low corner is locked. VBCG hangs 0.1 V under VDD, so
       V_RFIN takes what the supply gives.
     - Every row at fast_low; row core_headroom prints Vds - Vdsat of M1,
       MT, M2 and MC2.
   * - R7
     - A bias core at zero current passes power, psrr and startup.
     - serious
     - Every bench checks the core current, I1 and I2 against 0.5 to 2 times
       their design values before it prints a figure. Start-up is timed into
       a band around the operating point.
     - Every bench. The planted fault that removes the start-up device is
       not built yet and is listed in ``signoff/pending``.
   * - R8
     - The tail's share with the real Vdsat is 0.32, M1's grows to 0.12 to
       0.4 at 2.5 GHz, and every share grows by 1.2 at 85 C.
     - serious
     - The budget carries these shares, the source resistor is held at
       290 K, and nf at 2.5 GHz and 85 C is named as a tight row.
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
     - VBCC is the MC2 copy's Vgs lifted by IC times an rppd, so M2 keeps a
       fixed Vds above its Vdsat.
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
     - The start-up bench watches the core current, I1 and VCM into 1 %
       bands, so a ringing loop never settles.
     - ``startup`` row startup at every corner.
   * - R13
     - OUTN does not sit at OUTP's DC level, and CC's bottom plate has a
       parasitic that the kit's model lacks.
     - minor
     - The OUTN stack is budgeted on its own. CC's bottom plate is on RFIN,
       with a 30 fF estimated wire load.
     - ``headroom`` row core_headroom. The extracted run is not built yet.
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
     - No change was needed. V_RFIN hangs from VDD - 0.1 V rather than
       following I1 R1, and the tail is degenerated, so the tail's share
       grows from 0.32 at tt to 0.41 at fast_low rather than by 2.2, and nf
       at fast_low is 3.61 dB. Capacitive gm-boosting stays the fallback.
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
     - A configuration of kind analog for the drawn lna_core, whose benches
       join the extracted core to the schematic bias blocks, is planned.
     - Not built yet, listed in ``signoff/pending``.
   * - S4
     - A 1 us ramp can start the beta multiplier through stray capacitance
       alone, and a 10 ms ramp then leaves it dead.
     - serious
     - The start-up senses the core's DC state and needs no supply edge.
     - ``startup`` row startup, and the project's row startup_slow_ramp
       (10 ms ramp) at every corner.

Recorded runs
-------------

Two findings ask for a run outside the locked rows. Both were run on the
schematic with ``signoff sim``, and their figures are kept here.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Command
     - Result
   * - R5
     - ``signoff sim signoff/lna.toml psrr --corner tt --at dc_block=100p``
       (and ``--samples 0`` for the nominal run)
     - With a 100 pF DC block the rejection is 28.4 dB nominal and 26.7 to
       29.4 dB over the 10 samples, against 37.9 dB nominal and 31.6 to
       48.9 dB with the 1 nF block.
   * - R9
     - ``signoff sim signoff/lna.toml headroom --corner slow --at vdd=1.0``
     - margin_mv falls from 33.1 mV at 1.08 V to 16.5 mV at 1.00 V, in the
       M2 copy of the replica. It does not go negative there, so the
       triode case is shown by the fast corner instead (-77.0 mV, the MC2
       copy) and by the headroom tests of ``tests/test_measure.tcl``.
