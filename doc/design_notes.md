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

**Over-cancellation at ss_cold.** The MIM capacitance is high at ss_cold while the gate capacitance barely moves, so cancellation spreads from 0.85 (ff_hot) to 1.09 (ss_cold). No single C_FB meets at least 0.9 at tt and at most 1 everywhere. This stays pending until C_FB tracks C_GD, for example by a MOS capacitor share, or A_N's gain tracks the MIM corner.

**A_N's bias resistors used res_xhigh_po.** ngspice drops that resistor's temperature coefficient and can find false operating points with it. The 1 MOhm of input bias is now ten res_high_po segments, and the coupling capacitor grew to 1.5 pF to keep the high-pass corner near 110 kHz.

**The pull-up does not hold the pass device off without IBIAS.** With the IBIAS source at 0, the fixture's 20 MOhm still feeds about 90 nA into the bias diode, and at tt A2's sink (0.20 uA) with the feedback resistor's current (0.14 uA) outpulls the pull-up's 0.27 uA. The gate settles at 1.27 V and VOUT at 1.95 V at ff_hot (operating point in bench ibias_absent); the 200 us transient shows VOUT only at 0.13 V, because the bias lines charge through the 20 MOhm. A stronger pull-up would break the "under 1 uA" budget at 10 mA, so the fix (a bias-good detector that releases A2's sink, or a pull-up that fades as the bias comes up) is left for the next issue and the case is pending.

**Quiescent current is 113 uA against the 80 uA stretch row.** A_N takes 38 uA and A1 26 uA. The stretch row stays listed with its figure.

## Benches and operating points

**Open-loop benches landed off the regulated solution.** With the loop opened by a 1 MH inductor and 1 F capacitor, ngspice's gmin and source stepping failed, and its fallback transient (10 us by default) cannot move a 1 F node, so VOUT sat at 0.7 to 1.6 V. The open-loop benches (vin_share, a2_gate) now keep the loop closed through a 0 V probe and open it by superposition of runs with VIN, the probe and a gate current driven in turn. A known-answer test of the VIN-share algebra is in tests/test_vin_share.py.

**The ideal load pulled VOUT negative during stepping.** A 10 mA current sink holds VOUT below ground when the pass device is off, which made the operating point fail at ss_cold. The fixture's load fades below 0.1 V (tanh of VOUT over 50 mV) and is an ideal sink at 1.5 V.

**Stepping still fails with the gate pull-up.** With the pull-up in place, gmin and source stepping fail in some benches and corners. A plain resistor of 10 MOhm or less in its place did the same in the three decks tried, and 30 MOhm did not. Where both were run, a transient from a supply step landed on the same VOUT as stepping (1.4952 V at tt in vin_share), so no second operating point has been seen. The configuration's [spice] init sets ngspice's fallback, for every bench, to a 400 us transient from a supply step. The ramped fallback is not used, because in this ngspice it leaves current sources at zero, which had put the 10 mA benches at no load. The cause in the pull-up is not found yet, and signoff notes each bench that used the fallback.

**itl options gave a bogus operating point.** Raising itl1 and itl6 in the open-loop benches let Newton stop on a solution with VOUT far from 1.5 V. They are not used.

**A grid without its 10 MHz point.** A 20-point-a-decade sweep from 100 kHz to 20 MHz has no point at 10 MHz, so a worst taken up to 10 MHz missed its last point. The known-answer test caught it, and the sweeps run over whole decades.

**pi in a .param.** A netlist .param that used pi did not evaluate. The benches use pi only inside .control, where ngspice defines it.

**A vector named ge.** ngspice reads `ge` as the comparison operator, so a vector of that name broke the control block. The gate error is named gate_error.

**Control-block scoping in pass_dev.** Vectors made in one analysis's plot were read after the next analysis had changed the current plot. Each analysis now stores what it needs in variables.

**The Tian deck's variable names.** The loop bench first read the voltage-injection run's vector from the wrong plot. The known-loop test in tests/test_tian.py caught it.

**A test that could not fail.** An early test of the settling tool could not fail. The tests now run each tool on signals with known answers (an ngspice RC step among them), on unequal values in both orders, and on garbled inputs that must fail.

**The gate pull-up at L = 50 um had no model.** The kit's pfet_01v8 bins stop at L = 20 um, so the pull-up is two 20 um devices in series.

**VIN ripple on the bias lines.** The 50 fF across the IBIAS source puts VIN ripple into every mirrored current (finding R5). Each line has two RC sections, a low-impedance first one and a high-impedance second one, which give more loss at 1 MHz than equal sections for the same settling time (17 us at tt). The PMOS lines' resistors and capacitors are referred to VIN, and the sinks take their gate from the input diode so that their drains cannot couple into nb.
