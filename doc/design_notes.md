# Design notes

These notes keep every design failure met while bringing Gilrest up, with its cause and the fix. Figures are from single-bench runs (`signoff sim signoff/gilrest.toml BENCH --corner CORNER`) on the schematic unless a note says otherwise.

## Blocks

**The gate stuck low and VOUT sat at 1.71 V.** In the first whole-circuit run A2 could not lift the gate. A2 is now a transimpedance stage whose output device and conductance are referred to VIN, as the supply-rejection budget also needs.

**Chain gain of 58 dB gave 27 degrees of margin.** With every stage at the top of its range the 10 mA loop crossed again above the 5 MHz series resonance (finding R3). XRgain, a 300 kOhm resistor across the OTA's mirror output, holds the OTA near 22 dB, and the chain sits at 39.6 dB at tt. The spread over corners is still 35.9 to 43.4 dB and stays pending.

**A2 could not swing at light load.** With a 200 kOhm feedback resistor A2 did not cover the gate's range from 10 mA to no load. It is 100 kOhm now, which also sets A2's output conductance near 55 to 85 uS.

**A1's diode node carried VIN ripple.** The ripple there reaches the gate multiplied by A2. A1's current source is cascoded, with its cascode at the OTA's density.

**VREF carried VIN ripple onto the gate.** The OTA's fold nodes follow VIN, and the input pair's gate-drain capacitance coupled them into VREF's 10 kOhm source. Input cascodes (XMcasinn, XMcasinp) with a bias that tracks the tail keep the input drains still.

**Start-up stopped at a 52 us gate floor.** While A1 was still starting, A2's input had no current and the gate rested low, so VOUT overshot and then crawled back. A fixed 4 uA into A2's internal node (XMx) now sets the gate's resting level; start-up is 30 us at every corner.

**The gate pole was too high for any gain over the peer.** A2's first output conductance put the gate pole far above its 1.5 to 3 MHz budget, so the gate followed A2 resistively (finding R1). A low-gm A2 (XMgm at half of A1's diode) brings the pole to 2.8 to 3.3 MHz.

**VOUT rose to 1.93 V with no load at ff_hot.** The gate had to reach VIN - 0.40 V to pass only the divider current, and A2's output device, 4 um wide, could not lift it past VIN - 0.47 V with all of A1's current in XMgm. Three times the width (XMp, m=3) puts the no-load gate at VIN - 0.40 V; VOUT is 1.509 V there. The gate pole rose from 2.1 to 2.9 MHz at tt, still inside its budget there.

**A_N's first follower bias was fragile.** The draft set the follower's current from a fixed mirror, so its VGS, and with it the output level, moved with the corner. A replica diode at the input device's density now sets the input bias, and every device is a unit of the replica.

**Devices with nf above one did not scale.** The kit's models are selected by total width, so a device with nf=6 did not carry six times the current of its one-finger replica: 9 % off at ss_cold, with A_N's gain spread from 2.47 to 3.18. A_N is built from unit devices with m instead, and its gain is 2.81 to 2.82 over corners. The other blocks still carry this ratio error in their mirrors.

**C_FB cancelled only 0.61 of the gate capacitance.** The VIN-share bench switched the gate forcing with a resistor, and the operating point that the solver found after the switch had VOUT at 0.71 V. Forcing and C_FB joints were moved to switched capacitors and then to superposition (below). The true cancellation with the 0.18 pF draft was 1.03, and C_FB is now 0.16 pF, 0.94 at tt.

**Over-cancellation at ss_cold.** The MIM capacitance is high at ss_cold while the gate capacitance barely moves, so cancellation spread from 0.85 (ff_hot) to 1.09 (ss_cold) with the 0.16 pF MIM alone. C_FB is now a 24 um MIM in series with an inversion-mode nfet capacitor (w 8, l 6, gate on an_out near 1 V, channel on a node held at 0 V through 2 MOhm). The MOS part sets three quarters of the series value, so C_FB moves about 3 % over corners where the MIM alone moved 12 %. At each corner's own VIN the cancellation then spread only 4 % (l 4.5, schematic pass device).

**Cancellation moves with VIN.** The split C_FB did not close the 0.9 to 1 window, because the pass device's C_GD falls 13 to 20 % from VIN 1.8 to 1.95 V. At ss_cold and 1.75 V the gate sits near 0.55 V, so the pass device is at the edge of triode and its channel adds to C_GD. With C_FB sized so that the worst case (ss_cold, 1.95 V) stays at or below one, the other corners sit between 0.74 and 0.96. The floor of 0.9 stays pending with three recorded attempts: the 0.16 pF MIM (0.93 to 1.15 at each corner's VIN, schematic), the split C_FB with l 4.5 (0.89 to 1.33 over corners and VIN, schematic), and the split C_FB with l 6 against the drawn pass array (0.74 to 0.96). Holding it would need C_FB or A_N's gain to follow the pass device's VSD, or a pass device that stays saturated at 1.75 V.

**The drawn pass array added 40 % to C_GD.** Its source and drain straps lie over the gate fingers and straps, and extraction reads C_GD of 0.38 pF against the schematic's 0.27 pF at tt, with 39 fF more to the substrate. The cancellation fell from about 1.0 to 0.64 at tt. The MOS part of C_FB went from l 4.5 to l 6 to make this up.

**A_N's bias resistors used res_xhigh_po.** ngspice drops that resistor's temperature coefficient and can find false operating points with it. The 1 MOhm of input bias is now ten res_high_po segments, and the coupling capacitor grew to 1.5 pF to keep the high-pass corner near 110 kHz.

**The pull-up did not hold the pass device off without IBIAS.** With the IBIAS source at 0, the fixture's 20 MOhm still feeds about 90 nA into the bias diode, and A2's sink with the feedback resistor's current outpulled the fixed 0.27 uA pull-up, so VOUT settled at 1.95 V at ff_hot. The pull-up is now released by bias-good: two pb units pull a node good up against 800 kOhm, and a w 2 pfet from VIN holds the gate at VIN until good rises. IBIAS absent through the ramp, or 20 us late, now leaves VOUT at or below 1.507 V at every corner (bench ibias_absent).

**An nfet of L 20 stalled the first time point.** The first bias-good used two nfets of L 20 as the weak sink. At ss_cold the start-up transient stopped at its first time point with trap and with gear alike, and nfets of L 8 did not. The sink is res_high_po.

**IBIAS weak through start-up still overshoots.** With IBIAS held at 0.6 to 1.2 uA the pull-up is released, the starved loop charges the 1 uF slowly with the error amplifier saturated for tens of microseconds, and it recovers too slowly when VOUT arrives. With no load only the divider discharges the 1 uF, so the overshoot stays. Three attempts are recorded under ibias_safe: the L 20 nfet sink (stalled at ss_cold), two pb units against 800 kOhm (worst 1.519, 1.545 and 1.564 V at ss_cold, tt and ff_hot), and one pb unit against 1.2 MOhm for a sharper, later release (1.514, 1.531 and 1.546 V). The second is kept, since its good node sits within 0.1 V of VIN at full bias at every corner. With the drawn path extracted, the models run of 2026-12-25 gives 1.511, 1.532 and 1.572 V (IBIAS 0.6, 0.6 and 0.9 uA). A fix needs an inrush limit or a start-up clamp on the error amplifier's output.

**The gate pole sat above 3 MHz at ss_cold.** A2's output conductance is the output devices' gm through the feedback loop, so a longer feedback resistor did nothing (125 kOhm: 2.95 to 3.35 MHz, with 2.2 dB more chain gain). A source resistor on the output devices does: 3 kOhm gave 2.16 to 2.24 MHz but cost A2 the headroom to reach the no-load gate level at ff_hot (VOUT 1.526 V at 1.75 V). With 2.7 kOhm, four output units in place of three and the divider at 10 uA, the gate pole is 2.4 to 2.6 MHz, and with no load at ff_hot and VIN 1.75 V VOUT is 1.510 V (+0.64 %, the dc bench with its load set to zero, run once by `signoff sim` with the extracted path), inside the accuracy row's window.

**The divider's ratio was off by 0.5 %.** res_high_po has end resistance, so 60 and 240 kOhm drawn as one device each did not give 0.8. Both arms are now built from one 30 kOhm segment, four below and one above.

**The chain gain spreads 7.5 dB.** The error amplifier's gain is set by a res_high_po resistor and gm, and both rise at ss_cold and fall at ff_hot, as do A2's. Three attempts are recorded under chain_gain: 300 kOhm across the mirror output (35.9 to 43.4 dB, the first cut), a 125 kOhm feedback resistor in A2 (38.3 to 45.6 dB), and A2's source degeneration (35.7 to 43.1 dB). A gain set by a ratio of like devices would track, but the diode load it needs is 6 % of the mirror diode, below the minimum width at that length. Every main-loop margin stays above 60 degrees.

**Mismatch moves the gain over the peer from 0 to 19 dB.** At tt the gate's residual tracking error at 5 MHz is mostly the conductive part through A2, which the cancellation cannot touch. Offsets in the error amplifier, A1 and A2 move that part, so in 20 fixed-seed samples on the schematic path the gain over the peer ran from 0.03 to 19.2 dB, 7 of them under 6 dB (with the extracted path, -14.4 to 27.0 dB, 10 under 6, in the models run of 2026-12-25), while PSR at 5 MHz stayed between -75 and -92 dB. The row peer_gain_mismatch keeps this and stands in the pending list. The worst sample (10, -14.4 dB) had A_N's gain at 11.7 in the whole circuit, and A_N alone spreads from 1.8 to 12.0 over the same 20 samples, so A_N's gain moves at least part of this spread, and all of the worst sample (finding R30).

**Quiescent current is 120 uA at tt against the 80 uA stretch row** (113 uA before bias-good and the 10 uA divider). A_N takes 38 uA and A1 26 uA. The stretch row stays listed with its figure.

**A_N's gain spread from 1.8 to 12.0 under mismatch.** A_N's follower carries the difference of the input units' current and the source units' current, so every unit's offset reached the follower's gm three times over (finding R30). The row an_gain_mismatch holds A_N's gain at 5 MHz within 2.6 to 3.2 over 20 fixed-seed samples at tt. We made three attempts, each on a copy, and kept the third.

- Units of four times the area (nfets w 4, l 0.5) and a replica of six units. On the schematic the gain ran from 2.54 to 3.27 (sigma 0.19), and A_N drew 10.6 uA more. Not drawn.
- Inputs, replica and follower at w 8, l 1, and sources at w 16, l 4, drawn. The extracted gain ran from 2.70 to 3.44 (sigma 0.19), 2 of 20 outside.
- Degeneration by matched poly resistors (30 kOhm a unit, 36 kOhm for the follower), with units of w 4, l 0.5 and sources of w 8, l 2. A first cut with w 8, l 1 inputs held the gain (2.66 to 2.93) but its input capacitance (206 fF against 37 fF) loaded the pass gate and the gain over the peer fell to 4.5 dB, so the inputs stayed small. The kept version gives 2.84 to 3.04 (sigma 0.057) on the extracted layout, 2.92 to 2.98 without mismatch over the corners, and 37 uA at tt. A 0.2 pF MIM across the follower's resistors gives back the follower loop's margin (56 degrees at tt). It costs phase: A_N lags 13 degrees at 10 MHz (4 degrees before), and VIN reaches its output at 0.05 (0.014 before), which moves PSR at 10 MHz from -68.4 to -66.0 dB at the worst corner. The block grew from 6,631 to 13,150 um2.

**Three attempts at 80 uA.** At tt with no load the current went to A_N (38.5 uA), A1 (25.8), the error amplifier (21.8), A2 (15.9), the divider through the pass device (9.7), the bias (4.1), the bias-good branch (2.2) and the IBIAS source's own 2.1 uA. Each attempt ran on a copy, with the drawn path extracted, through iq, psr, peer, loop, anloop, startup, load_step, regulate, an_gain, a2_gate and vin_share at the three corners. Accuracy under mismatch ran in part, and a2_loop, an_loop, bias_ripple, pass_dev, ibias_absent and the model did not run.

- A_N on a bias line of its own at half the pb density, the error amplifier and A1 at half current (XRgain 500 kOhm, A1 at 14 uA) and the divider at 5 uA gave 72.8 uA. Every locked row that ran was met, but chain_gain reached 45.0 dB at ss_cold and cancellation_bound 1.018.
- The same with XRgain at 400 kOhm gave 72.8 uA, chain_gain 35.5 to 43.2 dB and cancellation_bound 1.028. The regulate mean fell to 1.4862 V at ff_hot.
- The same with the divider back at 10 uA gave 77.2 uA (76.1 uA with the degenerated A_N). With the degenerated A_N, psr_peer_5m fell to 6.46 dB, a2_share_5m rose to 0.053 (a miss) and 6 of the 20 peer samples fell under 6 dB. Cutting A1 further to 12 uA left A2 unable to lift the gate at no load at ff_hot (VOUT 1.694 V).

None has landed, because each leaves the regulate mean within 1.2 to 3.8 mV of its limit at ff_hot and weakens the peer rows that the specification is about. The half-current error amplifier and A1 add 3 to 4 mV of error at 10 mA.

**A2's VIN share came from node x.** At ss_cold the conductive share at 5 MHz was 0.082 against 0.05. Probing the held gate on copies of vin_share (ss_cold, 1.75 V, extracted A2) put A2's output devices at +0.086 of G, the sink and XRf at -0.011 and -0.012, and A_N through C_FB at about +0.02. The cause sat one node back: x followed only 0.918 of VIN, because XMgm's own output conductance (0.55 uS), the pb ripple through XMx and a1o's ripple pulled it toward ground against XRf's 10.5 uS. XMgm is now cascoded, with a 2 uA bias of its own, so x is referred to VIN through XRf alone. The share is 0.015, 0.045 and 0.002 at tt, ss_cold and ff_hot. Two variants were dropped on the way. A long XMgm (w 12, l 4) gave 0.086, since its capacitance raised a1o's share. A cascode gate on nb left XMgm in triode.

**The first cascode took A2's upper swing.** A narrow cascode squeezed XMgm to 0.135 V of VDS, and VOUT with no load at ff_hot went to 1.95 V. The cascode is four 3 um fingers, its gate sits 0.3 V above a diode through 150 kOhm, and XMgm is 0.55 of A1's diode, since under the cascode it lost the extra current that a large VDS had given it (no-load VOUT at ff_hot 1.514 to 1.558 V at 0.6 and 1.5055 V at 0.55). At 0.6 the chain gain also rose past 40 dB at tt.

**The cascode's capacitance on x over-cancels.** With x trailing VIN in quadrature, A2 adds 30 to 70 fF of negative capacitance at the gate, most at ss_cold, and the cancellation rose by 0.07 to 0.17, past the bound of one at tt and 1.95 V and at ss_cold.

**A soft-start did not bring weak-bias VOUT under 1.515 V** (fourth attempt under ibias_safe). A pfet copy of pb (0.25 uA) charged a MIM from ss to VIN after bias-good, and ss drove a series switch under the error amplifier's non-inverting input. The ramp took 5.8 us at full bias and 9.2 us at half bias at tt, and the start-up row held (34.6 us at tt), but the weak-bias peak did not move (1.5335 V at tt, 1.5724 V at ff_hot, against 1.5312 and 1.5714 V without it). With VOUT forced to 1.5 V at no load and the error amplifier at its low end, the highest gate level A2 can reach falls about 30 mV for every 10 % of bias. Below about 1.4 uA at tt, 1.1 uA at ss_cold and 1.7 uA at ff_hot the pass device then carries more than the divider's 10 uA, and VOUT climbs in steady state (1.5096 V at 200 us and 1.5311 V at 1 ms with 1.2 uA at tt). So the fault is A2's upper swing at low bias, not a slew, and no ramp on the reference can mend it. A bias-good that releases later cannot either, because at ff_hot the window (1.7 to 2 uA) is narrower than the spread of any threshold. The soft-start did not land. Its series switches also put VIN into the tail through their gates. With 20/0.5 switches the PSR at 10 MHz fell from -68.1 to -64.8 dB at tt, and with the larger input pair the worst PSR fell to -44 dB, which is one more reason to leave them out. The cascoded A2 lowered the reach further: the models configuration's bench gives 1.5136, 1.5437 and 1.6026 V at ss_cold, tt and ff_hot (IBIAS 0.6 to 0.9 uA).

**The error amplifier's flicker set the output noise.** The first release gave 1259 nV/rtHz at 1 kHz and 127 uV rms at tt, 98.5 % from the error amplifier (its 1.25 um2 output mirror alone 81 %, the 10 um2 pair 15 %). The pair is now 200/2.5 a side in weak inversion (500 um2, gm 134 uS), the folding sources 106/3 (318 um2) and the mirror 8/5.6. A long nfet has a lower threshold than an L 0.5 one, so the mirror rests at the VGS of A1's 2.5/0.5 input at a lower gm/ID (near 12 against 16), and A1 keeps its level without a level shift. In a device test at 5 uA an 11.5/8 mirror sat -6, -22 and +7 mV from A1's device at tt, ss_cold and ff_hot; the 8/5.6 mirror was not tested alone, and VOUT at 10 mA is 1.4924 to 1.4928 V over the corners (dc). The noise bench gives 192, 165 and 231 nV/rtHz and 23.7, 20.0 and 28.3 uV at tt, ss_cold and ff_hot, with the error amplifier at 61 % of the power. The pair puts about 1.2 pF on fb, so C_FF is 9.8 pF, which keeps the divider's zero (540 kHz) below its pole.

**Once the amplifier was quiet, the bias diode limited the noise.** Its flicker reaches VOUT through pb and A1's current source, 45 % of the 1 kHz noise at ff_hot. The diode and its two sinks are 2.9/2 at the VGS of the old 2/1 unit, which took ff_hot from 268 to 219 nV/rtHz and moves the nb currents by -5 % at ss_cold.

**A lower XRgain raises the noise.** Every source after the error amplifier is referred back through its gain, so XRgain at 230 kOhm, which holds the chain at 40.0 dB at tt, raised ff_hot from 243 to 268 nV/rtHz in the first cut. The chain-gain row and the noise rows pull against each other, and the weak-inversion pair's gm, which goes as 1/T, widened the chain's spread to 35.8 to 43.9 dB.

**The quiet pair cost the gain over the peer.** With the 500 um2 pair the gain at tt fell from 7.4 to 2.6 dB. XMcasbias's drain junction and gate-drain capacitance put VIN on ncas, 125 kOhm above the tail, the input cascodes passed it to the pair's drains, and the pair's gate-drain capacitance turned it into a difference between VREF's 10 kOhm and fb, which C_FF holds. eo carried 5.1 % of VIN. An 0.8 pF nfet capacitor on ncas brings that to 0.2 % and the gain to 9.6 dB at tt. The first capacitor was written with its gate on ground and ncas on the drain, which left only depletion capacitance and did nothing.

**An L 8 mirror was too slow at ss_cold.** A 11.5/8 mirror (92 um2) gave 211 nV/rtHz at ff_hot, but its pole near 10 MHz at ss_cold left the fold nodes' common-mode VIN current uncancelled at 5 MHz, and the gain over the peer there was 2 dB. The 8/5.6 mirror with an 0.6 pF MOS capacitor from pb to VIN at the folding sources gives 8.7 dB at ss_cold. A mirror degenerated by 33 kOhm at L 2 matched the rest level and gave 7.3 dB at tt, but it doubled the noise (378 nV/rtHz), because the diode's larger impedance turns the folding sources' common-mode noise into eo noise.

**A2's share and the cancellation at ss_cold.** With the cascoded A2 and the quiet error amplifier, ss_cold reads a share of 0.166 and a cancellation of 1.54 at 1.8 V, where the cascoded A2 alone with the first release's amplifier gave 0.045 and 1.07. Four variants ran at ss_cold on scratch configurations (share at 1.75 V, cancellation at 1.8 V): the L 8 mirror with the pb capacitor (0.297, 1.97), the L 5.6 mirror with it (0.166, 1.54, kept), the first release's A2 with the L 8 mirror (0.334, 1.45) and with the L 5.6 mirror (0.192, 1.21). The eo and a1o shares at 10 MHz are three times those at tt, so the amplifier's slower pole at ss_cold is the larger part. Both rows stay pending, and C_FB is sized again with the assembled gate net.

**Start-up missed 50 us under mismatch at ss_cold.** With nominal devices start-up took 47.3 us at ss_cold, but the row startup_mismatch, which runs the start-up bench at 20 fixed-seed samples a corner, gave 43.1 to 51.4 us there, two samples over the limit, with 40.7 to 47.2 us at tt and 38.4 to 43.8 us at ff_hot (`signoff sim signoff/gilrest.toml startup` at commit a7dac7f). A probe of the nominal ss_cold deck put the cause in the bias. pb left the VIN ramp at 1.02 V against its final 0.545 V and came within 10 mV of it only after about 37 us, because the 1 MOhm pb filter with the pb lines' load settles with about 7 us of time constant at ss_cold. Bias-good therefore released the gate about 11 us after the ramp. While pb was still high, A2's XMx drove less current through XRf, so A2 held the gate at 0.49 V falling to 0.26 V while the 1 uF charged, not near the 0.1 V at which the pass array gives 97 mA. The pull-up block now inverts good into settle, and while settle is high an nfet in the bias (w 1, l 0.5) shorts the first section of the pb filter, from pdiode to pmid. Once the bias is good, settle sits at ground and the filter is whole. At ss_cold the gate is now released about 15 us from the start of the ramp, and start-up under mismatch is 37.5 to 41.7 us at tt, 39.0 to 44.2 us at ss_cold and 36.1 to 39.6 us at ff_hot (run of `make signoff` at commit abb2ca1), and 40.2 to 44.0 us at ss, 1.75 V and 85 C (`signoff sim` with `--at temp=85` at ss_cold).

Variants ran on copies of the extracted start-up and ibias_absent decks with the switch and inverter added. A short of the whole filter, from pdiode to pb, gave the most margin (35.5 to 39.2 us at ss_cold), but it raised ibias_safe's peak from 1.592 to 1.599 V at ff_hot and from 1.520 to 1.531 V at tt. With IBIAS held weak, bias-good then releases the gate earlier too, and VOUT, which climbs in steady state at that bias, climbs for longer within the bench's 200 us. Inverters that trip low or high gave 1.598 and 1.601 V there. A short of the first section alone gave 1.596 V with the symmetric inverter and 1.595 V with one that trips low, which is kept. In the drawn circuit ibias_safe reads 1.595 V at ff_hot and 1.526 V at tt, 3.5 mV more of a 77 mV miss. Its junctions sit on pdiode and pmid, not on pb, and bias_ripple_p reads 1.36 %/V at ss_cold, as before.

The three new devices reshuffle every fixed-seed draw, so the mismatch rows now sample other circuits. In the same run the worst gain over the peer fell from 2.04 to 1.60 dB at ss_cold, and the worst A2 share at ss_cold from 0.122 to 0.078. The 21 peer runs at ss_cold, repeated with the switch made inert and the earlier wire loads (the previous circuit with the new draws), gave every sample's gain within 0.015 dB of the new circuit's, 1.59 dB in the worst, so the fall comes from the draws and not from the change.

The start-up bench then stopped at 80 us instead of 150 us, since its 63 runs had become the sign-off's second-largest cost (3941 s of CPU time). At ss_cold it gives the same figures as before (41.249 us nominal, 38.989 to 44.157 us over the 20 samples).

## Benches and operating points

**The replay's VIN was a sawtooth.** PULSE with zero width and a period of rise plus fall rose for 250 ns, held and then dropped 40 mV in one step, an ideal edge that set the replay's peak deviation. The fixture now writes the ripple as a repeating PWL triangle. Its waveform was checked once: 1.780 to 1.820 V at VIN 1.8 V, crossing 1.81 V at 688 and 812 ns in the second period, as a 2 MHz triangle does.

**Trapezoidal ringing after fast edges.** After the load step's and the ripple's edges trap rang at the time step, which moved the undershoot at ss_cold from 4.7 mV (gear) to 7.5 mV (trap). Every simulation of the models configuration now uses gear.

**alterparam did not reach the IBIAS source's PWL.** In the IBIAS bench, alterparam and reset changed the source's DC value but not its PWL, so a transient that was meant to run without bias ran with it. The bench alters the PWL vector directly.

**A2's and A_N's inner loops had no stability shown.** A2's feedback resistor and A_N's follower gate now reach the core's ports (a2_rf, an_fb), which gilrest joins to the gate and to an_out, so a bench can break each loop. A2's loop is measured inside the regulator at 0, 1 and 10 mA. A_N's follower loop is measured on A_N alone with all of C_FB on its output, because inside the regulator the break also carries the positive A_N and C_FB loop, whose phase passes 180 degrees while |T| is still above one. The four Tian benches share one control fragment, benches/tian.inc.

**Open-loop benches landed off the regulated solution.** With the loop opened by a 1 MH inductor and 1 F capacitor, ngspice's gmin and source stepping failed, and its fallback transient (10 us by default) cannot move a 1 F node, so VOUT sat at 0.7 to 1.6 V. The open-loop benches (vin_share, a2_gate) now keep the loop closed through a 0 V probe and open it by superposition of runs with VIN, the probe and a gate current driven in turn. A known-answer test of the VIN-share algebra is in tests/test_vin_share.py.

**The ideal load pulled VOUT negative during stepping.** A 10 mA current sink holds VOUT below ground when the pass device is off, which made the operating point fail at ss_cold. The fixture's load fades below 0.1 V (tanh of VOUT over 50 mV) and is an ideal sink at 1.5 V.

**Stepping still fails with the gate pull-up.** With the pull-up in place, gmin and source stepping fail in some benches and corners. A plain resistor of 10 MOhm or less in its place did the same in the three decks tried, and 30 MOhm did not. Where both were run, a transient from a supply step landed on the same VOUT as stepping (1.4952 V at tt in vin_share), so no second operating point has been seen. The configuration's [spice] init sets ngspice's fallback, for every bench, to a 400 us transient from a supply step. The ramped fallback is not used, because in this ngspice it leaves current sources at zero, which had put the 10 mA benches at no load. The cause in the pull-up is not found yet, and signoff notes each bench that used the fallback.

**Operating points from the fallback are settled.** Eight benches (psr, loop, anloop, dc, a2_gate, a2_loop, vin_share, peer) reach their operating point only through the transient fallback. We ran the models configuration twice on 2026-12-25 at commit 34e509b, once as committed (400 us fallback) and once with the fallback five times longer (2000 us), and compared every `name = value` line that the two runs printed, in every simulation folder at every corner, mismatch samples included. In 137 of 138 folders the 819 figures agreed to 5e-7 of their value (the largest difference was 2e-8 in vin_share's gate error at ss_cold). The one folder left, dc at ss_cold, sample 10, did not finish within signoff's 30 minutes with the longer fallback, so it has no second figure.

**C_FF is worth 4 degrees.** On a copy with XCff removed, loop and psr at tt gave 90.1, 87.3 and 69.9 degrees at 0, 1 and 10 mA (against 90.1, 88.2 and 74.3 with it) and a worst PSR of -63.5 dB (against -64.2 dB). C_FF stays, and no row depends on it.

**Cancellation at light load stays under one.** The rows hold the cancellation at 10 mA. On copies of vin_share with the load at 0 and 1 mA, we ran tt, ss_cold and ff_hot at VIN 1.8 and 1.95 V. At 0 mA the cancellation was 0.855 and 0.877 at tt, 0.959 and 0.973 at ss_cold and 0.791 and 0.813 at ff_hot. At 1 mA it was 0.844 and 0.879, 0.949 and 0.985, and 0.770 and 0.800. The bound of one holds at every point, with 0.985 at ss_cold, 1 mA, 1.95 V the closest. The conductive error through A2 at 5 MHz rises at light load (0.072 at tt and 0.075 at ss_cold with no load, against the 0.05 that the review set at 10 mA), because A2's output conductance grows as the gate nears VIN.

**The fallback took VIN from the PWL.** In the first dropout bench, `alter vsup dc=1.7` left the pin at 1.7995 V whenever the operating point fell back to the transient, because the fallback drives the source from its PWL and not from its DC value. The datasheet benches alter both. A DC sweep of VIN also needed gmin stepping at every point and the fallback near dropout, which took minutes, so the dropout bench bisects VIN with single operating points.

**Printed strings kept six digits.** Line regulation first read a rounded 0.45 mV/V, because `$&` strings carry about six digits. The datasheet benches keep full-precision vectors from each run.

**itl options gave a bogus operating point.** Raising itl1 and itl6 in the open-loop benches let Newton stop on a solution with VOUT far from 1.5 V. They are not used.

**A grid without its 10 MHz point.** A 20-point-a-decade sweep from 100 kHz to 20 MHz has no point at 10 MHz, so a worst taken up to 10 MHz missed its last point. The known-answer test caught it, and the sweeps run over whole decades.

**pi in a .param.** A netlist .param that used pi did not evaluate. The benches use pi only inside .control, where ngspice defines it.

**A vector named ge.** ngspice reads `ge` as the comparison operator, so a vector of that name broke the control block. The gate error is named gate_error.

**Control-block scoping in pass_dev.** Vectors made in one analysis's plot were read after the next analysis had changed the current plot. Each analysis now stores what it needs in variables.

**The Tian deck's variable names.** The loop bench first read the voltage-injection run's vector from the wrong plot. The known-loop test in tests/test_tian.py caught it.

**A test that could not fail.** An early test of the settling tool could not fail. The tests now run each tool on signals with known answers (an ngspice RC step among them), on unequal values in both orders, and on garbled inputs that must fail.

**The gate pull-up at L = 50 um had no model.** The kit's pfet_01v8 bins stop at L = 20 um, so the pull-up is two 20 um devices in series.

**VIN ripple on the bias lines.** The 50 fF across the IBIAS source puts VIN ripple into every mirrored current (finding R5). Each line has two RC sections, a low-impedance first one and a high-impedance second one, which give more loss at 1 MHz than equal sections for the same settling time (17 us at tt). The PMOS lines' resistors and capacitors are referred to VIN, and the sinks take their gate from the input diode so that their drains cannot couple into nb.

**The replay's spikes are A_N clipping after each load step.** VOUT showed spikes of 0.2 to 0.9 mV through the replay at tt. They stayed at the same instants with a maximum step of 1 ns and with reltol 1e-4 (deviation 8.64, 8.642 and 8.644 mV), so they are not the solver's. Probing every inner node put their start on an_out. An upward load step lowers the gate by 125 mV (2 to 10 mA) or 440 mV (0 to 10 mA), and A_N's AC-coupled input follows it. A_N's follower carries only 2 of the 6 input units' current, so about 30 mV of downward input cuts it off, x rises to VIN and an_out falls to ground. Its input then recovers through the 1 MOhm bias with 1.5 us time constant, and while it recovers each crest of the 2 MHz ripple brings A_N back for 100 to 300 ns. an_out then swings 1.4 V in about 50 ns and C_FB kicks the gate by about 30 mV, which is the spike. In the 20 us replay A_N was out for 32 % of the 10 mA time. With a 500 kOhm or 300 kOhm bias the outage fell to 19 and 13 % and the spikes from 20 to 13 and 9, but the PSR at 1 MHz fell from -64.5 to -61.7 and -59.2 dB (schematic A_N, scratch configuration), and the mend is not there. A follower with a larger standing current, through a sink at its source, would give about three times the range, but it moves an_out's rest level and with it C_FB's MOS part and the cancellation, so it belongs with the sizing of C_FB after assembly. The item stays open in the pending list.

**The operating-point fallback ran 400 us where 120 us suffices.** Every AC analysis solves its operating point again, and vin_share at ss_cold ran eleven 400 us fallback transients, about 2 minutes a run. With 120 us, vin_share and dc printed every digit the same at ss_cold and ff_hot (scratch configuration), so the fallback is 120 us and the run takes 2.6 times less.

**One time written twice.** At ff_hot the short bench's step collapsed near 129 us below the printed time resolution, so wrdata wrote one time twice with two values and settle.py refused the record. The short and start-up benches put their record on the 20 ns grid with linearize before writing it.

**make deps failed on a distribution's Python.** pip refuses to install into an externally managed interpreter. make deps now creates a virtual environment under build/venv and every project script runs from it.

**VOUT shorted to ground.** The short bench holds VOUT through 50 mOhm for 60 us from 10 mA. The loop drives the gate to its floor, the pass array gives 94 to 108 mA on the first release's circuit, and after the release the 1 uF charges at that current with no overshoot. No current limit is added, because charging the 1 uF within the start-up row needs about 50 mA.

## Drawing and assembly

**A wider pass array does not bring the cancellation into its window.** At ff, 85 C and 1.75 V the pass device's gm/gds is 14.5 with 3000/0.25 (pass_dev at the crossing ff_hot_low). 6000/0.25 gives 19.0, 4500/0.25 gives 17.7 and 4500/0.35 gives 22.4 (scratch configurations, schematic pass device). We tried the doubled array because its C_GD moves least with VIN: -9.0 % from 1.8 to 1.95 V at ff_hot, against -14.6 % today. The longer 4000/0.35 array moves -20 %. On a scratch copy the path was doubled with the drawn blocks: two extracted pass arrays, C_FB at 1.8 times (the drawn C_FB and a 0.8 copy), and A2's output stage doubled (eight XMp units, XMsink twice as wide, XRs halved, schematic). The figures from vin_share and peer (VIN 1.8 V) were:

| corner | cancellation 1.8 / 1.95 V, doubled | gain over the peer, doubled | cancellation, today's array | gain over the peer, today's array |
|---|---|---|---|---|
| tt | 1.017 / 0.961 | 10.4 dB | 1.046 / 1.014 | 9.56 dB |
| ss_cold | 1.41 / 1.18 | 4.77 dB | 1.54 / 1.26 | 8.67 dB |
| ff_hot | 0.815 / 0.833 | 6.60 dB | 0.856 / 0.851 | 5.93 dB |

With two whole A2s instead, ff_hot reached 0.921 and 0.960 and 8.2 dB, but tt read 1.21 to 1.33 with an A2 share of 0.09, ss_cold fell to -1.6 dB and Iq rose to 139 uA at tt. The cancellation misses its window between corners, not between 1.8 and 1.95 V at ff_hot (0.856 against 0.851 today), so a flatter C_GD does not close it. The doubled array also carries 239 mA with its gate at 0.1 V at ff_hot_low, which would need the current limit of finding R31, and needs its gate 32 mV nearer VIN at no load (no-load VOUT 1.512 V at ff_hot). It meets gm/gds at the crossing and the peer row at ff_hot, loses the peer row at ss_cold, and leaves every cancellation row missed, so today's array is kept. This is the fourth recorded attempt on the cancellation.

**The kit's MIM generator stops at 30 um.** It silently draws a 70 um request as 30 by 30. C_FF is six 28.47 um units in parallel in both the layout and the schematic, which equals the single plate at tt and is within 1 % at the cap corners. Magic adds 0.45 pF of coupling between the plates' metal4 and metal3, so the drawn C_FF reads 10.28 pF at tt and its zero moves from 540 to 503 kHz; the 10 mA margin moved by less than 0.1 degree.

**The generator draws only res_high_po_0p35.** LVS compares a resistor's total length after series merging, and each drawn segment adds about 0.96 kOhm of end contact in the sign-off models. Ten segments of 23 um raised the error amplifier's gain by 0.3 dB, and filter segments of 88 um (matched against another copy of the kit's models) sat 12 % low and moved pc by 36 mV. XRgain and XRshift are now ten segments of 22.13 and 9.13 um, and every filter segment is 100 um, each sized against the models that the decks include.

**A schematic fault stops reaching the whole-circuit benches once its block is drawn.** The divider's top-resistor fault changed only the schematic, and the models configuration simulates the extracted divider. It now sits in the divider's own configuration, where LVS catches it, and a layout splice of a dummy into the bottom string takes its place under regulate (1.4331 V at tt on the patched copy).

**Long rows without taps.** The first error amplifier had taps only at the row ends, and Magic reported 71 latch-up errors (diffusion more than 15 um from a tap). Tap strips now run under the bus bands.

**The extracted error amplifier puts more VIN on eo.** With the fold buses next to the VIN bus the gain over the peer at tt fell to 8.5 dB. With VIN moved next to the PMOS row it read 10.5 dB, but eo's VIN share at 10 MHz stays 0.034 against 0.009 on the schematic, and the cancellation figure reads 1.46 at tt. Removing every wiring capacitance on foldn and foldp restores 0.008. Two more layouts made it worse and were reverted; the cause is not found.

**The error amplifier's output pole fell with its wiring.** With the mirror far from XRgain and the PMOS cascodes, the extracted error amplifier's output pole fell from about 68 MHz to 19 MHz at tt. The mirror now sits beside them and the pole reads 20 MHz against 53.5 MHz on the schematic, still more than six times the 10 mA crossing at every corner (a2_gate at the three corners, the error amplifier and A1 extracted).

**A1 hands a current to A2.** At 5 uA in its input device A1's voltage gain is -9.2 dB, so its own row is the current it sets in a copy of A2's input device (6 to 13 uA), not the 6 to 12 dB gain of the architecture's budget, which no longer describes it.

**Two bias floorplans dropped.** Moving xcap_p2 nearer the pb chain shortened pb but lengthened pc, with no net gain (-58.86 dB at 1 MHz, 8.55 dB over the peer at tt). Moving both end capacitors beside the chains' free ends raised pc's ground coupling to 1.6 fF and broke a latch-up rule, so it was reverted. The well tap of the resistors first sat 0.5 um from a poly resistor and now sits under the drop chain.

**nb picked up VIN in the channel.** The first assembly ran nb, pb and pc side by side in the channel between the rows. The extraction gave nb 18 fF to VIN-referred lines (4.6 fF to VIN, 9.9 fF to pb, 3.4 fF to pc), and with those loads vin_share at tt read an A2 share of 0.41 and a cancellation of 3.1 (scratch copies with one group of loads each). nb now lies between two ground tracks, no VIN-referred wire crosses it, and the bottom row takes it along the bottom edge: 1.65 fF to VIN.

**pb's capacitance to the substrate reached the gate.** pb runs over the whole regulator, and even over metal3 plates on VIN its tracks held 55 fF to ground. With that load alone the A2 share at tt read 0.23 and the gain over the peer 2.0 dB. Giving one block at a time a clean copy of the bias showed where it enters: the error amplifier's folding sources (0.18), A1's source (0.11) and A2's XMx (0.10), while A_N and the pull-up do not care (0.03, the level with no pb load at all). The three take pb through 100 kOhm each at the top level, and A1 and A2 get a 0.6 pF MIM to VIN behind it; the folding sources' own gate capacitance does that for the error amplifier. The A2 share at tt is 0.055 and the gain over the peer 7.6 dB. The bias's drawing had met the same coupling inside the bias (each fF of pb to ground let about 7e-4 of the ripple past the filter), and its lines run over a well and a VIN plate there.

**C_FB sized with the assembled gate net.** The assembled gate net holds 24 fF to ground and 1.3 fF to VIN beyond the leaves, against the 15 fF estimate, and 0.03 fF to an_out with the grounded shield between them. C_FB was scaled with its MIM side and its MOS width together, on scratch copies with the drawn C_FB redrawn:

| C_FB | gain over the peer tt / ss_cold / ff_hot |
|---|---|
| 0.70 | 4.52 / 5.72 / 3.20 dB |
| 0.85 | 6.02 / 6.80 / 4.22 dB |
| 1.00 | 7.61 / 6.81 / 5.37 dB |
| 1.06 | 8.23 / 6.46 / 5.87 dB |
| 1.09 | 8.52 / 6.23 / 6.13 dB |
| 1.15 | 9.04 / 5.66 / 6.66 dB |

The gain over the peer rises with C_FB at tt even where the cancellation figure reads 1.38, because that figure counts eo's and A2's quadrature share as negative capacitance. C_FB is 1.09 times the first release's: a 25.06 um MIM and an 8.72 um MOS capacitor.

**LVS refuses the wire loads.** The generated loads in gilrest_core are ideal capacitors, which LVS refuses. The top's configuration reads the core from a copy that make layouts writes without the lines starting with cw_.

**Magic refuses a via4 over a MIM's plate.** The plate's own contacts sit under it. The gate bus leaves A_N's input plate through a metal4 tongue off its top edge, and C_FB's through its top tab.

**The top was built from a stale leaf.** make rebuilt the top only when a leaf in DRAWN changed, and the error amplifier was not yet in DRAWN, so the top carried an older copy with other resistor segments and LVS read 82.9 against 91.3 um. Every leaf is in DRAWN now, and the top depends on all of them.

**The wire-load script read a comment as a cell.** Once the core held the pb filters' resistors and MIMs, whose lines end in `$` comments, the script took the comment's last word as the instance's cell and looked for spice/MHz.spice. It now drops `$` comments and parameters before it reads an instance, and skips the kit's own devices.

**The datasheet and crossings configurations still listed four drawn blocks.** Each configuration names its drawn blocks itself, and both still named only A_N, C_FB, A2 and the pass array, so their runs would have taken the rest from schematics. The first datasheet run was stopped for that; both configurations now list all nine, and the figures in the docs come from the runs after the change.

**The wire-load script first counted nothing.** It named the leaves' ports by the core's nets (an_in) where the top's extraction names them by the top's (gate), so every leaf capacitance was lumped into ground and gate to ground read 145 fF. The ports are mapped through the core to the top's names, which gives 24 fF, and a test now holds a known answer.

## Model

The model (model/gilrest.va) writes each block as the admittances that its bench measures with every port held at the regulated operating point. The model bench (tools/model_bench.py) finds that operating point in the whole circuit at 10 mA, holds each block alone at it, drives each port and VIN in turn from 10 kHz to 100 MHz, and fits each admittance as g/(1 + s/2 pi fp) + s c. The pass device is a square law with channel-length modulation, matched to its gm, gds and current there. The first run at tt gave -69.42 dB of PSR at 10 MHz from the model against -69.67 dB from the transistors, and a replay deviation of 8.37 mV against the transistors' 8.71 mV from regulate (`signoff sim signoff/gilrest.toml model --corner tt`, 2026-12-25).

**Verilog-A keywords as names.** The first model named its local variables input and output, which are keywords, and OpenVAF stopped on them. They are drive, swing and ripple.

**A repeat on a current source's PWL.** The model's replay first wrote the readout load as a PWL with `r=0`, which ngspice's current source does not take, so the deck stopped. The long replay repeats the 20 us pattern in the PWL itself.

**Supply admittances fit worst.** The fitted VIN admittances of the error amplifier and A_N keep 70 to 90 % rms relative error over 10 kHz to 100 MHz, because their shape has more than one pole and zero. The model's PSR at 10 MHz still lands within 0.3 dB of the transistors' at tt, so we left these fits as they are.

**The divider fault moves the model.** With the top resistor at 36 um (tests/faults/divider_top_resistor.patch), regulate's mean VOUT was 1.550 V at tt, and the model, fitted from the same netlist, gave 1.549 V against 1.492 V without the fault. Its PSR at 10 MHz moved from -69.42 to -67.12 dB, still 0.13 dB from the transistors' (`signoff sim signoff/gilrest.toml regulate model --corner tt` on a patched copy).

**The model misses a null near 10 MHz.** With the drawn error amplifier the transistors' PSR has a null near 8.5 MHz at tt, and at 10 MHz reads -80.7 dB where the model holds -67.8 dB (row model_psr, pending). The null moves with small changes: -78.0 dB on a copy without the wire loads and -90.5 dB without the loads and the local pb filters. The model's block benches now hold the error amplifier, A1 and A2 behind the same pb filters as the core, which moved the error from 13.09 to 12.90 dB. Fitting the supply admittances over 1 to 30 MHz alone (13.26 dB) and adding the core's VIN loads on the nets that the blocks drive (12.96 dB) did not help, and neither is kept. At 1 MHz the model agrees within 0.4 dB.
