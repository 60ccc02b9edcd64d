`include "disciplines.vams"
`include "constants.vams"

module aaf(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical x, y, c1s, c2s, a1, a2, src, ao;

    // range: 1 selects the fast range (fast high), 0 the slow range
    parameter integer fast = 1 from [0:1];

    // resistors
    parameter real r1 = 28.08e3 from (0:inf);  // rppd chain in to x of cells/aaf.spice, each geometry at the corner
    parameter real r2 = 28.08e3 from (0:inf);  // rppd chain x to y, the same way
    parameter real cr1 = 0 from [0:inf);  // substrate capacitance of the r1 segments, half at each end
    parameter real cr2 = 0 from [0:inf);  // substrate capacitance of the r2 segments, half at each end

    // capacitors
    parameter real c1 = 7.78e-12 from (0:inf);  // cap_cmim x to out (base and trim), each geometry at the corner
    parameter real c2 = 3.69e-12 from (0:inf);  // cap_cmim y to vss (base and trim)
    parameter real c1b = 72e-12 from [0:inf);  // cap_cmim x to c1s, the c1 bank
    parameter real c2b = 36e-12 from [0:inf);  // cap_cmim y to c2s, the c2 bank

    // node capacitance of the selected range
    // The core's share comes from ac runs of aaf_core that drive x and inp in turn, so it may come out
    // slightly negative where an active path subtracts, and no lower bound is set.
    parameter real cx_vss = 0;  // aaf_core at x with x driven alone, and the capacitors x to vss of cells/aaf.spice
    parameter real cx_out = 0;  // aaf_core from x to out, and the capacitors x to out of cells/aaf.spice
    parameter real cxy = 0;  // aaf_core from x to inp, and the capacitors x to y of cells/aaf.spice
    parameter real cy_vss = 0;  // aaf_core at inp with out following, and the capacitors y to vss of cells/aaf.spice
    parameter real cy_out = 0 from [0:inf);  // capacitors y to out of cells/aaf.spice

    // plate and shield capacitance
    parameter real cs1_vss = 0 from [0:inf);  // capacitors c1s to vss of cells/aaf.spice
    parameter real cs1_out = 0 from [0:inf);  // capacitors c1s to out of cells/aaf.spice, bank plates over the shield
    parameter real cs2_vss = 0 from [0:inf);  // capacitors c2s to vss of cells/aaf.spice
    parameter real cs2_out = 0 from [0:inf);  // capacitors c2s to out of cells/aaf.spice
    parameter real cout = 0 from [0:inf);  // capacitors out to vss of cells/aaf.spice, the shield

    // switches, closed in the slow range, and keepers, closed in the fast range
    parameter real rsw1 = 0 from [0:inf);  // aaf_core slow, test current into c1s against out at 10 Hz
    parameter real rsw2 = 0 from [0:inf);  // aaf_core slow, test current into c2s at 10 Hz
    parameter real rk1 = 15e3 from (0:inf);  // aaf_core fast, c1s driven against x at 10 Hz
    parameter real rk2 = 4e3 from (0:inf);  // aaf_core fast, c2s driven against inp at 10 Hz

    // amplifier, from aaf_core in the stability configuration with the load taken out
    parameter real a0 = 1e4 from (0:inf);  // loop gain and output impedance at 1 Hz
    parameter real fp1 = 2e3 from (0:inf);  // fitted to unity-gain frequency, phase margin and output impedance
    parameter real fz = 30e6 from (0:inf);  // the same fit, zero of the nulling resistors
    parameter real fp2 = 60e6 from (0:inf);  // the same fit
    parameter real rout_dc = 8e3 from (0:inf);  // loop gain and output impedance at 1 Hz
    parameter real rout_hf = 120 from (0:inf);  // the same fit, output resistance above the dominant pole

    real wp1, wz, wp2;

    analog begin
        wp1 = `M_TWO_PI * fp1;
        wz = `M_TWO_PI * fz;
        wp2 = `M_TWO_PI * fp2;

        // resistors
        I(in, x) <+ V(in, x) / r1;
        I(x, y) <+ V(x, y) / r2;
        I(in, vss) <+ 0.5 * cr1 * ddt(V(in, vss));
        I(x, vss) <+ 0.5 * (cr1 + cr2) * ddt(V(x, vss));
        I(y, vss) <+ 0.5 * cr2 * ddt(V(y, vss));

        // capacitors and banks
        I(x, out) <+ c1 * ddt(V(x, out));
        I(y, vss) <+ c2 * ddt(V(y, vss));
        I(x, c1s) <+ c1b * ddt(V(x, c1s));
        I(y, c2s) <+ c2b * ddt(V(y, c2s));

        // node and plate capacitance
        I(x, vss) <+ cx_vss * ddt(V(x, vss));
        I(x, out) <+ cx_out * ddt(V(x, out));
        I(x, y) <+ cxy * ddt(V(x, y));
        I(y, vss) <+ cy_vss * ddt(V(y, vss));
        I(y, out) <+ cy_out * ddt(V(y, out));
        I(c1s, vss) <+ cs1_vss * ddt(V(c1s, vss));
        I(c1s, out) <+ cs1_out * ddt(V(c1s, out));
        I(c2s, vss) <+ cs2_vss * ddt(V(c2s, vss));
        I(c2s, out) <+ cs2_out * ddt(V(c2s, out));
        I(out, vss) <+ cout * ddt(V(out, vss));

        // switches and keepers
        if (fast) begin
            I(x, c1s) <+ V(x, c1s) / rk1;
            I(y, c2s) <+ V(y, c2s) / rk2;
        end else begin
            if (rsw1 > 0)
                I(c1s, out) <+ V(c1s, out) / rsw1;
            else
                V(c1s, out) <+ 0;
            if (rsw2 > 0)
                I(c2s, vss) <+ V(c2s, vss) / rsw2;
            else
                V(c2s, vss) <+ 0;
        end

        // amplifier gain on unit conductances, inn tied to out
        I(a1, vss) <+ V(a1, vss) - a0 * V(y, out) + ddt(V(a1, vss)) / wp1;
        I(a2, vss) <+ V(a2, vss) + ddt(V(a2, vss)) / wp2 - V(a1, vss) - ddt(V(a1, vss)) / wz;
        V(src, vss) <+ V(a2, vss);

        // output resistance, rout_dc falling to rout_hf at the dominant pole
        I(src, ao) <+ V(src, ao) / (rout_dc - rout_hf) + ddt(V(src, ao)) / (wp1 * (rout_dc - rout_hf));
        I(ao, out) <+ V(ao, out) / rout_hf;
    end
endmodule
