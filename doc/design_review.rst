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
     - ``peer`` (psr_peer_5m), ``a2_gate`` (row gate_pole, met since A2's
       output units are degenerated), ``loop``
   * - R2
     - tt, 10 mA. C_GD of pfet_01v8 is a small share of the gate capacitance,
       so a C_FB sized for the least C_GD + C_P cancels only about 80 % at tt.
     - serious
     - C_FB sized for at least 0.9 cancellation at tt while the 0.55 bound holds
       at the corner with the highest A_VN. A_N spread within 5 %, pass gm/gds
       at least 16. No capacitor is added at the gate, since it would only
       help the peer.
     - ``pass_dev`` (row pass_gm_gds), ``an_gain`` (row an_gain),
       ``vin_share`` (rows cancellation and cancellation_bound, see R24),
       ``peer``
   * - R3
     - ff_hot, 10 mA. The stage gain ranges allow 42 to 64 dB in the chain, so
       the loop can cross again at 60 to 230 MHz with an unbounded margin.
     - serious
     - One chain budget of 36 to 40 dB. The margin is the least over every
       unity crossing up to 10 GHz.
     - ``loop`` (every crossing, gain above 5 MHz), ``a2_gate`` (row
       chain_gain, pending)
   * - R4
     - Every corner. An A_N that inverts gives +C_FB(1 + 3), tracks less
       ripple than the peer, and a loop bench would still show 180 degrees.
     - serious
     - A_N is non-inverting stage by stage. The first cut held its phase
       within 10 degrees of zero from 1 to 10 MHz. Since the degeneration of
       R30 it lags 4 to 7 degrees at 5 MHz and 11 to 15 degrees at 10 MHz.
       The local-loop bench prints its phase at 5 MHz.
     - ``an_gain`` (signed gain), ``anloop`` (phase at 5 MHz); planted fault
       an_inverting_input, caught by psr_peer_5m (-3.5 dB at tt)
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
     - A pull-up from VIN to the gate, released by bias-good (R19).
     - ``ibias_absent``, see R19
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
     - No margin or PSR is counted on C_FF. It stays in the divider. Without
       it the 10 mA margin at tt falls from 74.3 to 69.9 degrees and the
       worst PSR from -64.2 to -63.5 dB, so every row holds either way.
     - ``loop`` and ``psr`` at tt, with and without C_FF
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

   * - R17
     - Replay at every corner. The fixture's PULSE with zero width rose for
       250 ns, held and dropped 40 mV in one step, an ideal edge that set the
       replay's peak deviation.
     - serious
     - The ripple is a repeating PWL triangle, 2 MHz and 40 mVpp. Its
       waveform was checked once (1.780 to 1.820 V at 1.8 V).
     - ``regulate`` (rows regulate and regulate_peak)
   * - R18
     - ss_cold, load step. Trapezoidal integration rang at the time step
       after the 100 ns edges and counted 7.5 mV of undershoot where gear
       gave 4.7 mV.
     - minor
     - Every simulation of the models configuration uses gear.
     - ``load_step``, ``regulate``, ``startup``, ``iq``, ``ibias_absent``
   * - R19
     - ff_hot, no load, IBIAS at 0. A2's sink outpulled the fixed pull-up
       and VOUT settled at 1.95 V.
     - serious
     - The pull-up is released by bias-good. Absent and late IBIAS now leave
       VOUT at or below 1.507 V. IBIAS held at 0.6 to 1.2 uA through
       start-up still overshoots to 1.572 V, and stays pending after three
       attempts.
     - ``ibias_absent`` (row ibias_safe, pending)
   * - R20
     - Every corner. A2's shunt-resistor loop and A_N's follower loop are
       feedback amplifiers with no stability shown.
     - serious
     - A2's feedback resistor and A_N's follower gate reach the core's ports,
       so each loop can be broken. A2's loop is measured in the regulator at
       0, 1 and 10 mA, A_N's on A_N with all of C_FB on its output.
     - ``a2_loop`` (row a2_loop_pm), ``an_loop`` (row an_loop_pm)
   * - R21
     - Every corner. With no unity crossing the local-loop bench printed
       180 degrees, which says nothing about how close the positive loop is
       to one.
     - minor
     - The bench prints the positive loop's peak \|T\| over the sweep, held
       at -6 dB or less.
     - ``anloop`` (row anloop_peak)
   * - R22
     - Whole-circuit benches. Their operating points converge only through
       ngspice's transient fallback, which could leave a node unsettled.
     - minor
     - A .nodeset on VOUT did not remove the fallback. The models
       configuration ran again with a fallback five times longer (2000 us).
       In 137 of 138 simulation folders, every corner and sample, the 819
       printed figures agreed to 5e-7 of their value. One dc sample at
       ss_cold did not finish in 30 minutes with the longer fallback.
     - models run and its 2000 us copy, 2026-12-25 (design notes)
   * - R23
     - ss_cold. The pass gm/gds row said VSD 0.3 V while the bench holds VOUT
       at 1.5 V, so the 1.75 V corner sees 0.25 V.
     - minor
     - The row's text states VSD as VIN - 1.5 V.
     - ``pass_dev`` (row pass_gm_gds)
   * - R24
     - ss_cold, 1.95 V, 10 mA. With the split C_FB sized for 1.0 at tt, the
       cancellation reached 1.33, beyond the specification's bound of
       0.55(C_GD + C_P) at A_N's gain. The pass device's C_GD falls 13 to
       20 % from 1.8 to 1.95 V, so no fixed C_FB keeps 0.9 to 1.
     - serious
     - C_FB is sized so the worst case stays at or below one (0.97). The 0.9
       floor is missed (0.71 at ff_hot, 1.8 V) and pending.
     - ``vin_share`` at 1.8 and 1.95 V (rows cancellation, pending, and
       cancellation_bound), ``peer``
   * - R25
     - The cancellation's worst cases (ss_cold at 1.95 V, ff_hot at 1.8 V)
       are outside each corner's own VIN.
     - serious
     - The cancellation rows run at 1.8 and 1.95 V at every corner, as the
       PSR row already does.
     - ``vin_share``, ``psr``
   * - R26
     - ss_cold to ff_hot. The bias-good releases at 0.5 to 0.9 uA of IBIAS,
       not near 60 % of the bias as first written.
     - minor
     - The comment states the measured range. Weak IBIAS stays pending under
       R19.
     - ``ibias_absent``
   * - R27
     - res_high_po_0p35 is res_high_po at w 0.35, so the labels of A2's
       resistors and the bias strings were off by up to 17 %.
     - minor
     - Labels corrected. A2's feedback resistor is 86 kOhm as drawn.
     - ``a2_gate``, ``a2_drawn``
   * - R28
     - The drawn pass array reads 0.38 pF of C_GD against the schematic's
       0.27 pF, because its straps lie over the gate fingers. The
       cancellation fell from 1.0 to 0.64 at tt.
     - serious
     - C_FB's MOS part grew from l 4.5 to l 5.6, sized on the extracted
       array.
     - ``vin_share`` on the extracted path
   * - R29
     - tt, 20 mismatch samples. The gain over the peer at 5 MHz ran from
       -14 to 27 dB. The first reading blamed the conductive error through
       A2; R30 found that A_N's gain moves at least part of it.
     - serious
     - None yet. The row keeps the samples and stands pending.
     - ``peer`` (row peer_gain_mismatch, pending)
   * - R30
     - tt, 20 mismatch samples. A_N's gain at 5 MHz spreads from 1.8 to 12.0
       (2.77 without mismatch). Its follower carries the 4 uA difference of
       12 uA of input units and 8 uA of sources, so every unit's mismatch
       reaches the follower's gm three times over. In peer sample 10, A_N's
       gain was 11.7 in the whole circuit and the gate followed VIN 1.7
       times over.
     - serious
     - Each input, replica and follower unit is degenerated by its own
       matched poly resistor, at four times the old area. The extracted
       gain spreads from 2.84 to 3.04 (three attempts in the design notes).
     - ``an_gain`` with 20 samples (row an_gain_mismatch)
   * - R32
     - Worst corner, 1 kHz. The output noise was 1259 nV/rtHz at tt and
       1400 at ff_hot, 98.5 % from the error amplifier's flicker (an input
       pair of 10 um2 a side and a 1.25 um2 mirror). Cutting only the
       amplifier 25 times would still leave about 300 nV/rtHz at the worst
       corner, because the rest of the circuit holds about 150.
     - serious
     - Input pair of 500 um2 a side in weak inversion, folding sources of
       318 um2 at L 3, mirror of 45 um2 at A1's VGS, and the bias diode and
       its sinks at L 2. No VREF filter. 192, 165 and 231 nV/rtHz and 23.7,
       20.0 and 28.3 uV at tt, ss_cold and ff_hot.
     - ``noise`` (rows noise_1k_nv and noise_band_uv)
   * - R33
     - ss_cold, 10 mA. A long mirror rests higher than A1's input expects,
       the larger pair loads fb with about 1 pF against C_FF, and its gm
       adds chain gain, so the 10 mA margin falls toward 45 degrees.
     - serious
     - The mirror is a long device at the same VGS as A1's input (no level
       shift, A1 unchanged). C_FF is 9.8 pF, so the divider keeps its lead.
       XRgain is 230 kOhm. The chain spreads 35.8 to 43.9 dB and the worst
       10 mA margin is 48.3 degrees at ss_cold.
     - ``loop`` (pm_10ma), ``a2_gate`` (chain_gain, pending), ``dc``
       (accuracy, worst sample 1.4866 V against 1.4648 V before)
   * - R34
     - ff_hot and tt, no load, IBIAS held at 0.6 to 0.9 uA. VOUT peaked at
       1.571 and 1.531 V.
     - serious
     - A soft-start on the error amplifier's reference side was built and
       did not move the peak. The runs showed that below about 70 % of the
       bias at tt and 85 % at ff_hot A2 cannot lift the gate to the
       no-load level, so VOUT climbs in steady state and no ramp can mend
       it. The soft-start did not land; the row stays pending (1.600 V at
       ff_hot) until A2's upper swing is made to hold at low bias.
     - ``ibias_absent`` (row ibias_safe, pending)
   * - R36
     - ss_cold, 5 MHz. The gate's conductive VIN share through A2 was 0.082
       at 1.75 V, judged at tt only, and 5.9 to 11.6 dB of peer gain under
       mismatch at tt.
     - serious
     - XMgm's own output conductance and the pb ripple pulled A2's node x
       off VIN. XMgm is cascoded, so x follows VIN through XRf alone. The
       share is 0.007 at tt and 0.022 at ff_hot, and 0.0014 to 0.015 over
       20 samples at tt, where the peer gain now holds (7.9 to 14.2 dB).
       At ss_cold it reads 0.166, since the quiet error amplifier's slower
       pole there puts VIN through eo and a1o, and it stays pending.
     - ``vin_share`` (rows a2_share_5m and a2_share_mismatch), ``peer``
       (row peer_gain_mismatch)
   * - R37
     - VOUT shorted to ground had no bench.
     - minor
     - The short bench holds VOUT through 50 mOhm for 60 us from 10 mA and
       releases it. No current limit is added, because the start-up row
       needs about 50 mA to charge the 1 uF.
     - ``short`` (row short_recovery)
   * - R38
     - tt, replay and load step. VOUT showed 0.2 to 2 mV spikes while the
       inputs were steady.
     - minor
     - They stay with a 1 ns step and reltol 1e-4. A_N's follower carries 2
       of 6 units, so an upward load step cuts A_N off for several
       microseconds and each ripple crest brings it back with a kick through
       C_FB. Not mended; it moves an_out's rest level and C_FB, which are
       sized again with the assembled gate net.
     - ``regulate`` on copies with every inner node saved (design notes);
       pending item replay_spikes
   * - R39
     - A fresh machine whose python3 is the distribution's own. pip refused
       to install into it and ``make deps`` failed.
     - minor
     - ``make deps`` creates build/venv and the project's scripts run from
       it. .ci/run installs python3-venv.
     - ``.ci/run`` on a clean clone
   * - R40
     - tt, 5 MHz, with the 500 um2 pair. The gain over the peer fell to
       2.6 dB. VIN ripple on the input cascodes' gate (ncas, 125 kOhm above
       the tail) reached the pair's drains, and the pair's gate-drain
       capacitance turned it into a difference between VREF's 10 kOhm and
       fb, which C_FF holds.
     - serious
     - An 0.8 pF MOS capacitor holds ncas. The gain over the peer is 9.6 dB
       at tt.
     - ``peer`` (row psr_peer_5m)
   * - R41
     - ss_cold, 5 MHz. An L 8 mirror put the error amplifier's pole near
       10 MHz, where it no longer cancelled the fold nodes' common-mode VIN
       current, and the gain over the peer there fell to 2 dB.
     - serious
     - Mirror at L 5.6, and a 0.6 pF MOS capacitor from pb to VIN at the
       folding sources. 8.7 dB at ss_cold, with the noise still inside its
       rows.
     - ``peer`` (row peer_gain_corners), ``noise``
   * - R42
     - ss_cold, 1.8 and 1.95 V. With the cascoded A2 and the quiet error
       amplifier the cancellation reads 1.54 and 1.26 against the bound of
       one (0.985 before).
     - serious
     - Not mended. The A_N local loop keeps -7.6 dB of peak loop gain at
       ss_cold. C_FB is sized again once the assembled gate net is known.
     - ``vin_share`` (row cancellation_bound, pending), ``anloop``
   * - R31
     - ff_hot, no load, pass array 1.5 to 2 times wider. Each doubling of W
       needs the gate about 28 mV nearer VIN, where A2 has no headroom, and
       the short current grows past straps sized for 100 mA.
     - serious
     - The wider array was tried and not kept. 6000/0.25 gives gm/gds 19.0
       at ff, 85 C, 1.75 V (14.5 today), but needs the gate 32 mV nearer VIN
       (no-load VOUT 1.512 V at ff_hot) and carries 239 mA with its gate at
       0.1 V. With C_FB and A2's output doubled with it, the gain over the
       peer was 6.6 dB at ff_hot but 4.8 dB at ss_cold, and the
       cancellation still missed between corners (design notes).
     - ``pass_dev`` at ff_hot_low (crossings), ``vin_share``, ``peer`` and
       ``iq`` on scratch copies
   * - R35
     - tt and ss_cold, after assembly. The rows ran on leaf layouts with a
       15 fF estimate for the gate net, and a few fF between the gate and
       an_out would push the cancellation past its bound.
     - serious
     - tools/wire_loads.py writes the top's inter-block capacitances into
       gilrest_core (24 fF gate to ground, 1.3 fF to VIN, 0.03 fF to an_out
       past a grounded shield), and ``make wire-check`` in CI prints their
       drift from the current extraction. C_FB was sized again with them:
       1.09 times, which gives 8.5, 6.2 and 6.1 dB over the peer at tt,
       ss_cold and ff_hot.
     - ``peer`` (rows psr_peer_5m, peer_gain_corners), ``vin_share``,
       ``psr_top`` on the whole extracted regulator
   * - R43
     - tt, after assembly. pb crosses the regulator and its tracks hold
       55 fF to the substrate. The error amplifier's folding sources, A1's
       source and A2's XMx turn pb's difference from VIN into gate error:
       the A2 share read 0.23 and the gain over the peer 2.0 dB.
     - blocking
     - pb reaches those three through 100 kOhm local filters, with a 0.6 pF
       MIM to VIN behind the ones of A1 and A2, and its tracks run over
       metal3 plates on VIN. The A2 share is 0.044 to 0.051 (pending at
       tt) and the gain over the peer 8.5 dB at tt.
     - ``vin_share`` (row a2_share_5m), ``peer``
   * - R44
     - tt, first assembly. nb ran in the channel beside pb and pc and took
       18 fF from VIN-referred lines; the A2 share read 0.41.
     - blocking
     - nb lies between two ground tracks, the bottom row takes it along the
       bottom edge, and no VIN-referred wire crosses it: 1.65 fF to VIN.
     - ``vin_share``, ``make wire-check``
   * - R45
     - tt, 10 MHz. The drawn error amplifier brings a null near 10 MHz, and
       the transistors reach -80.7 dB where the model holds -67.8 dB.
     - moderate
     - Not mended. The model's one-lag supply admittances do not hold the
       cancellation; a fit over 1 to 30 MHz alone did not help. Pending.
     - ``model`` (row model_psr, pending)
   * - R46
     - Every corner. With the drawn error amplifier eo's VIN share at
       10 MHz is 0.034 against 0.009 on its schematic, and the cancellation
       figure reads 1.05 to 2.72 while the gain over the peer still rises
       with C_FB.
     - moderate
     - The cause in the error amplifier's layout is not found; two more
       layouts made it worse. C_FB is set by the gain over the peer, and
       cancellation_bound stays pending.
     - ``vin_share`` (rows cancellation, cancellation_bound)
   * - R47
     - ss_cold mismatch, up to 51.4 us. Slow pb delays bias-good, and A2
       holds the gate at 0.26 to 0.49 V.
     - minor
     - settle shorts pb's first filter section until bias-good: up to
       44.2 us.
     - ``startup``, startup_mismatch, commit abb2ca1

R17 to R23 came from a review of the first cut. R30 came from reading peer's worst mismatch sample. R24 to R27 came from a fresh
reading of the changed plan (split C_FB, bias-good pull-up, A2 degeneration,
10 uA divider) by a reader who had only the specification and the plan. R28
and R29 came from the runs themselves.

The figures of R1 to R16 come from the first cut's run. The figures of R17
to R30 come from ``signoff run signoff/gilrest.toml`` with A_N, C_FB, A2 and
the pass array extracted from their layouts, at tt, ss_cold and ff_hot. The
planted fault of R4 is the fault an_inverting_input of the models
configuration. The C_FF comparison of R14 ran on a copy with XCff removed.

R32 to R34 came from a review of the second-release plan by a reader who had
the specification, the plan and the first release's results and netlists.
R36 to R39 came from the first release's results, and R40 to R42 from the
runs of this release. Their figures come from ``signoff run
signoff/gilrest.toml`` at commit 31c04d9, with A_N, C_FB, A2 and the pass
array extracted, except where a row names a copy or a scratch run.

R31 and R35 came from the second-release plan's review, and R43 to R46 from
the runs of the assembly. Their figures come from ``signoff run
signoff/gilrest.toml`` at commit e8c8ede, with all nine blocks extracted and
the assembled wiring in gilrest_core, and from ``signoff run
signoff/gilrest_top.toml``, except where a row names a copy or a scratch run.
