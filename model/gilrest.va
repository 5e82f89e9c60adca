// Gilrest behavioural model: small-signal blocks about the regulated operating point, with a large-signal pass device
`include "disciplines.vams"
`include "constants.vams"

// Each block is written as the admittances that its bench measures with every port held at its
// operating point. A lagged term g/(1 + s/(2 pi f)) is an internal node that follows its drive
// through a unit resistor and a capacitor of 1/(2 pi f).

// ERROR AMPLIFIER
module error_amplifier(vin, gnd, inp, inn, out);
    inout vin, gnd, inp, inn, out;
    electrical vin, gnd, inp, inn, out;
    electrical lag_forward, lag_output, lag_supply;

    parameter real vin0 = 1.8;
    parameter real offset0 = 0;           // inp - inn at the operating point
    parameter real out0 = 1.0;
    parameter real gm = 0;                // out current per volt of inp - inn
    parameter real fm = 1e9 from (0:inf);
    parameter real cm = 0;
    parameter real go = 0;                // out current per volt of out
    parameter real fo = 1e9 from (0:inf);
    parameter real co = 0;
    parameter real gv = 0;                // out current per volt of vin
    parameter real fv = 1e9 from (0:inf);
    parameter real cv = 0;

    real drive, swing, ripple;

    analog begin
        drive = V(inp, inn) - offset0;
        swing = V(out, gnd) - out0;
        ripple = V(vin, gnd) - vin0;

        I(lag_forward) <+ V(lag_forward) - drive;
        I(lag_forward) <+ ddt(V(lag_forward)) / (`M_TWO_PI * fm);
        I(lag_output) <+ V(lag_output) - swing;
        I(lag_output) <+ ddt(V(lag_output)) / (`M_TWO_PI * fo);
        I(lag_supply) <+ V(lag_supply) - ripple;
        I(lag_supply) <+ ddt(V(lag_supply)) / (`M_TWO_PI * fv);

        I(gnd, out) <+ gm * V(lag_forward) + cm * ddt(drive);
        I(gnd, out) <+ go * V(lag_output) + co * ddt(swing);
        I(gnd, out) <+ gv * V(lag_supply) + cv * ddt(ripple);
    end
endmodule

// GAIN STAGE
// A1, A2 and A_N: forward, swing and ripple admittances into out, drive and reverse ones into inp.
module gain_stage(vin, gnd, inp, out);
    inout vin, gnd, inp, out;
    electrical vin, gnd, inp, out;
    electrical lag_forward, lag_output, lag_supply;

    parameter real vin0 = 1.8;
    parameter real in0 = 1.0;
    parameter real out0 = 1.0;
    parameter real gm = 0;
    parameter real fm = 1e9 from (0:inf);
    parameter real cm = 0;
    parameter real go = 0;
    parameter real fo = 1e9 from (0:inf);
    parameter real co = 0;
    parameter real gv = 0;
    parameter real fv = 1e9 from (0:inf);
    parameter real cv = 0;
    parameter real gi = 0;                // inp current per volt of inp
    parameter real ci = 0;
    parameter real gr = 0;                // inp current per volt of out
    parameter real cr = 0;

    real drive, swing, ripple;

    analog begin
        drive = V(inp, gnd) - in0;
        swing = V(out, gnd) - out0;
        ripple = V(vin, gnd) - vin0;

        I(lag_forward) <+ V(lag_forward) - drive;
        I(lag_forward) <+ ddt(V(lag_forward)) / (`M_TWO_PI * fm);
        I(lag_output) <+ V(lag_output) - swing;
        I(lag_output) <+ ddt(V(lag_output)) / (`M_TWO_PI * fo);
        I(lag_supply) <+ V(lag_supply) - ripple;
        I(lag_supply) <+ ddt(V(lag_supply)) / (`M_TWO_PI * fv);

        I(gnd, out) <+ gm * V(lag_forward) + cm * ddt(drive);
        I(gnd, out) <+ go * V(lag_output) + co * ddt(swing);
        I(gnd, out) <+ gv * V(lag_supply) + cv * ddt(ripple);

        I(gnd, inp) <+ gi * drive + ci * ddt(drive);
        I(gnd, inp) <+ gr * swing + cr * ddt(swing);
    end
endmodule

// PASS DEVICE
// Square law with channel-length modulation, matched to gm and gds at the operating point. The
// overdrive is smoothed so that the device turns off without a kink.
module pass_device(vin, gate, vout, gnd);
    inout vin, gate, vout, gnd;
    electrical vin, gate, vout, gnd;

    parameter real k = 1 from (0:inf);    // A/V^2
    parameter real vt = 0.5;
    parameter real lambda = 0 from [0:inf);
    parameter real smooth = 0.02 from (0:inf);
    parameter real cgs = 0;               // gate to vin, with the well
    parameter real cgd = 0;
    parameter real cds = 0;
    parameter real cp = 0;                // gate to ground: parasitics, pull-up and wiring

    real vsg, vsd, overdrive;

    analog begin
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        overdrive = smooth * ln(1 + exp((vsg - vt) / smooth));

        I(vin, vout) <+ k * overdrive * overdrive * (1 + lambda * vsd);
        I(vin, gate) <+ cgs * ddt(vsg);
        I(vout, gate) <+ cgd * ddt(V(vout, gate));
        I(vin, vout) <+ cds * ddt(vsd);
        I(gate, gnd) <+ cp * ddt(V(gate, gnd));
    end
endmodule

// FEEDBACK CAPACITOR
module feedback_capacitor(top, bot, gnd);
    inout top, bot, gnd;
    electrical top, bot, gnd;

    parameter real c = 0;
    parameter real ctop = 0;
    parameter real cbot = 0;

    analog begin
        I(bot, top) <+ c * ddt(V(bot, top));
        I(top, gnd) <+ ctop * ddt(V(top, gnd));
        I(bot, gnd) <+ cbot * ddt(V(bot, gnd));
    end
endmodule

// FEEDBACK DIVIDER
module feedback_divider(vout, fb, gnd);
    inout vout, fb, gnd;
    electrical vout, fb, gnd;

    parameter real rtop = 30e3 from (0:inf);
    parameter real rbot = 120e3 from (0:inf);
    parameter real cff = 0;
    parameter real cfb = 0;               // fb to ground
    parameter real cout = 0;              // vout to ground

    analog begin
        I(vout, fb) <+ V(vout, fb) / rtop + cff * ddt(V(vout, fb));
        I(fb, gnd) <+ V(fb, gnd) / rbot + cfb * ddt(V(fb, gnd));
        I(vout, gnd) <+ cout * ddt(V(vout, gnd));
    end
endmodule

// OUTPUT NETWORK
// Bond inductance, then the off-chip capacitor's ESR and capacitance.
module output_network(vout, gnd);
    inout vout, gnd;
    electrical vout, gnd, bond, plate;

    parameter real lbond = 1e-9;
    parameter real esr = 20e-3;
    parameter real cout = 1e-6;

    analog begin
        V(vout, bond) <+ lbond * ddt(I(vout, bond));
        V(bond, plate) <+ esr * I(bond, plate);
        I(plate, gnd) <+ cout * ddt(V(plate, gnd));
    end
endmodule
