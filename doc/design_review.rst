Design review
=============

The plan was reviewed before any circuit work by readers who had only the
specification and the plan. Each worked concrete cases through it at the worst
corner and reported faults that it could show. The table keeps each finding, its
fix and the run that covers it. R15 and R16 came from a second reading of the
plan, also without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - tt, 10 mA, 5 MHz. With the gate pole above 30 MHz the A2 output
       conductance is several times the gate susceptance, the gate follows A2
       resistively and C_NEG has little to cancel. The gain over the peer is
       1 to 4 dB.
     - blocking
     - Gate pole budgeted at 1.5 to 3 MHz at 10 mA, with the 10 mA crossing
       below half of it.
     - ``peer`` (psr_peer_5m, 8.4 dB at tt), ``a2_gate`` (row gate_pole,
       2.83 to 3.27 MHz, missed at ss_cold and pending), ``loop``
   * - R2
     - tt, 10 mA. C_GD of pfet_01v8 is a small share of the gate capacitance,
       so a C_FB sized for the least C_GD + C_P cancels only about 80 % at tt.
     - serious
     - C_FB sized for at least 0.9 cancellation at tt while the 0.55 bound holds
       at the corner with the highest A_VN. A_N spread within 5 %, pass gm/gds
       at least 16. No capacitor is added at the gate, since it would only
       help the peer.
     - ``pass_dev`` (row pass_gm_gds, 23.5), ``an_gain`` (row an_gain,
       2.81 to 2.82), ``vin_share`` (rows cancellation, 0.94 at tt, and
       cancellation_bound, 1.09 at ss_cold, pending), ``peer``
   * - R3
     - ff_hot, 10 mA. The stage gain ranges allow 42 to 64 dB in the chain, so
       the loop can cross again at 60 to 230 MHz with an unbounded margin.
     - serious
     - One chain budget of 36 to 40 dB. The margin is the least over every
       unity crossing up to 10 GHz.
     - ``loop`` (every crossing, gain above 5 MHz), ``a2_gate`` (row
       chain_gain, 35.9 to 43.4 dB, pending)
   * - R4
     - Every corner. An A_N that inverts gives +C_FB(1 + 3), tracks less
       ripple than the peer, and a loop bench would still show 180 degrees.
     - serious
     - A_N is non-inverting stage by stage with its phase within 10 degrees of
       zero from 1 to 10 MHz. The local-loop bench prints its phase at 5 MHz.
     - ``an_gain`` (signed gain), ``anloop`` (phase at 5 MHz); planted fault
       not built yet
   * - R5
     - tt, 5 and 10 MHz. The 50 fF across the bias source puts VIN ripple on
       every mirrored current and, through A1 and A2, on the gate.
     - serious
     - Each bias line is filtered by two RC sections (about 1 MOhm and
       4.5 pF). The fixture is unchanged.
     - ``bias_ripple`` (rows bias_ripple_n and bias_ripple_p, worst
       0.39 %/V), ``psr``, ``peer``
   * - R6
     - ss_cold, 1.75 V, 150 Ohm. With A2 bottoming at 0.3 V the pass device
       gives 43 to 62 mA and start-up takes up to 49 us.
     - serious
     - A2 swings down to 0.1 V and the pass array gives at least 70 mA there.
     - ``startup`` (30.1 us worst), ``pass_dev`` (row full_drive, 97 mA at
       ss_cold)
   * - R7
     - ff_hot, IBIAS absent or late. The gate holds only a capacitive share of
       VIN and VOUT climbs toward VIN.
     - minor
     - A pull-up below 1 uA from VIN to the gate.
     - ``ibias_absent`` at ff_hot. IBIAS 20 us late is met (VOUT peak
       1.506 V). IBIAS at 0 is missed (VOUT settles at 1.95 V) and stands in
       the pending list.
   * - R8
     - ff_hot and ss_cold. A 40 mVpp triangle centred on the corner VIN leaves
       1.75 to 1.95 V.
     - minor
     - The triangle centre is held between 1.77 and 1.93 V.
     - ``regulate`` (vin_min_v, vin_max_v)
   * - R9
     - The on-chip VOUT node resonates with the bond at 3 to 5 GHz, beyond a
       1 GHz sweep.
     - minor
     - Loop benches sweep to 10 GHz.
     - ``loop``, ``anloop``
   * - R10
     - The peer joined the top plate to a node the core does not bring out,
       which would leave it floating.
     - minor
     - The peer ties cfb_top to ground, so A_N keeps its load.
     - ``peer``
   * - R11
     - ff_hot, no load, pass L of 0.15 um. gm/gds is 4 to 7 and the gate must
       sit within 60 mV of VIN, above A2's reach.
     - serious
     - Pass L of at least 0.25 um, so the no-load gate sits near VIN - 0.4 V.
     - ``pass_dev`` (gate_0ma_v), ``iq``, ``loop`` (pm_0ma), ``regulate``
   * - R12
     - tt, 1 to 10 MHz, loop open. Ripple at eo and a1o reaches the gate
       multiplied by the stages after them, which can cost 20 dB of PSR.
     - serious
     - The gate share of VIN with the loop open is budgeted, and every stage
       states the rail its output is referred to.
     - ``vin_share`` (row gate_share), ``psr``
   * - R13
     - A positive local loop measured from -180 degrees says nothing, and the
       no-load crossing near 2 kHz lies below a 100 kHz sweep.
     - minor
     - The local loop margin is taken from 0 degrees, and the main loop sweep
       starts at 10 Hz.
     - ``anloop``, ``loop``
   * - R14
     - 10 mA. With beta 0.8 the feed-forward capacitor gives at most 6 degrees
       of lead.
     - minor
     - No margin or PSR is counted on C_FF. It stays in the divider.
     - loop bench with and without C_FF, not run yet
   * - R15
     - A_N runs from VIN, so its output carries a share S of VIN ripple. The
       cancellation becomes C_FB(A_VN - 1 + S)/(C_GD + C_P). An A_N of two
       inverting stages with loads to VIN has S near -0.73 and drops 0.9
       cancellation to 0.57.
     - serious
     - The gain from VIN to an_out with an_in at AC ground is budgeted at 0.1
       or less from 1 to 10 MHz.
     - ``an_gain`` (row an_supply, worst 0.015 at ff_hot)
   * - R16
     - A chain that keeps the gate within 0.5 of VIN, open loop, allows only
       2.3 dB over the peer at 5 MHz, because C_FB cannot cancel a conductive
       error.
     - serious
     - The gate share of VIN through A2, with the eo and a1o paths, is held
       within 0.05 of one at 5 MHz at typical, and within 0.5 elsewhere.
     - ``vin_share`` (row a2_share_5m, 0.028 at tt; row gate_share, worst
       0.066)

The figures in the last column come from one run of
``signoff run signoff/gilrest.toml`` on the schematic netlists at tt, ss_cold
and ff_hot. Nothing is extracted yet. The ``ibias_absent`` bench of R7 is run on its own
(``make sim BENCH=ibias_absent CORNER=ff_hot``), since no row judges it. The
planted fault of R4 and the C_FF comparison of R14 are not run yet and stand
in the pending list.
