// lipsa_lna: behavioural model of the Lipsa LNA core (Verilog-A, compiled by OpenVAF)
//
// Small-signal about the core's operating point (its DC is the fixture's: the ports sit at 0 V).
// With v = V(in) and w = V(out), all to gnd:
//
//   RF:       I(in -> out)      = (v - w) / rf                  the feedback resistor, explicit
//   input:    I(in -> gnd)      = gin v + cin dv/dt              the port admittance less RF
//   output:   I(out -> gnd)     = gout w + cout dw/dt            the port admittance less RF
//   CG path:  I(out -> gnd)    += y_cg,   y_cg + dy_cg/dt / (2 pi fp_cg) = g1_cg v + g2_cg v^2 + g3_cg v^3
//   CS path:  I(out -> gnd)    += y_cs,   y_cs + dy_cs/dt / (2 pi fp_cs) = g1_cs v + g2_cs v^2 + g3_cs v^3
//   loop:     I(out -> gnd)    += y_lp,   y_lp + dy_lp/dt / (2 pi fp_lp) = g_lp w
//
// Each path is the short-circuit transconductance of its blocks (the CG pair with its mirrors,
// the CS inverter), output at AC ground and RF removed, through one pole. A positive g1 sinks
// current from the output node as v rises (the signal-current convention of Y21), so both paths
// invert. The v^2 terms of the two paths cancel in the circuit; what is left (the residue that
// sets IMD2 and CSO) is set by the bench from the core's own two-tone run.
// The loop is the inverter's self-bias: its gate node x follows the output through RF and the
// input through C1, so the output also drives the inverter, g_lp = its gm and fp_lp the corner
// of RF with x's capacitance (~3 MHz): an output conductance that falls, inductively, across the
// band (Y22's susceptance is negative at 50 MHz), which a capacitance alone cannot give.
//
// Noise. RF makes its thermal noise 4kT/rf. The CG devices' channel noise leaves the input node
// and reaches the output through the same mirrors as the signal current: one source of density
// sin_cg (white) + kf_cg / f (flicker) is drawn out of the input and a_cg times it out of the
// output, a_cg = Y21 / Y11 of the CG path (its current gain, as for a signal current), so the CS
// path's cancellation of that noise is modelled. The rest of each path's short-circuit output noise (mirrors, inverter, bias)
// is an uncorrelated current at the output: sout_cg, sout_cs (white), kfout (flicker).
//
// Continuous-time constructs only (no cross, timer, transition, idtmod, absdelay).

`include "constants.vams"
`include "disciplines.vams"

module lipsa_lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical ycg, ycs, ylp, ncg;        // the paths' and the loop's pole states, CG noise current

    // ports (from the extracted core's Y parameters at the bench's frequency)
    parameter real rf    = 1.1e3  from (0:inf);   // ohm, RF alone (the kit resistor at the corner)
    parameter real gin   = 10e-3  from [0:inf);   // S, Re(Y11 + Y12)
    parameter real cin   = 2e-12  from [0:inf);   // F, Im(Y11 + Y12) / omega
    parameter real gout  = 1e-3   from [0:inf);   // S, Re(Y22 + Y12)
    parameter real cout  = 1e-12  from [0:inf);   // F, Im(Y22 + Y12) / omega
    // CG path (CG pair, both mirrors): short-circuit transconductance and its pole
    parameter real g1_cg = 30e-3;                 // A/V
    parameter real g2_cg = 0;                     // A/V^2
    parameter real g3_cg = 0;                     // A/V^3
    parameter real fp_cg = 2e9    from (0:inf);   // Hz
    // CS path (the inverter)
    parameter real g1_cs = 90e-3;
    parameter real g2_cs = 0;
    parameter real g3_cs = 0;
    parameter real fp_cs = 5e9    from (0:inf);
    // the inverter's self-bias loop from the output
    parameter real g_lp  = 0;                     // A/V
    parameter real fp_lp = 3e6    from (0:inf);   // Hz
    // noise: current densities in A^2/Hz (white) and A^2 (flicker coefficient of 1/f)
    parameter real sin_cg  = 0    from [0:inf);   // CG devices, drawn out of the input
    parameter real kf_cg   = 0    from [0:inf);
    parameter real a_cg    = 2;                   // its current gain to the output
    parameter real sout_cg = 0    from [0:inf);   // the CG path's other output noise
    parameter real sout_cs = 0    from [0:inf);   // the CS path's output noise
    parameter real kfout   = 0    from [0:inf);   // both paths' output flicker

    real v, icg, ics;

    analog begin
        v = V(in, gnd);
        icg = g1_cg * v + g2_cg * v * v + g3_cg * v * v * v;
        ics = g1_cs * v + g2_cs * v * v + g3_cs * v * v * v;

        // RF and its noise
        I(in, out) <+ V(in, out) / rf;
        I(in, out) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

        // port admittances
        I(in, gnd)  <+ gin * V(in, gnd) + cin * ddt(V(in, gnd));
        I(out, gnd) <+ gout * V(out, gnd) + cout * ddt(V(out, gnd));

        // each path through its pole: V(y) is the path's current, in amperes (1 ohm states)
        I(ycg, gnd) <+ V(ycg, gnd) + ddt(V(ycg, gnd)) / (2 * `M_PI * fp_cg) - icg;
        I(ycs, gnd) <+ V(ycs, gnd) + ddt(V(ycs, gnd)) / (2 * `M_PI * fp_cs) - ics;
        I(ylp, gnd) <+ V(ylp, gnd) + ddt(V(ylp, gnd)) / (2 * `M_PI * fp_lp) - g_lp * V(out, gnd);
        I(out, gnd) <+ V(ycg, gnd) + V(ycs, gnd) + V(ylp, gnd);

        // CG device noise: V(ncg) is its current (1 ohm state), drawn out of the input and, a_cg times, out of the output
        I(ncg, gnd) <+ V(ncg, gnd);
        I(ncg, gnd) <+ white_noise(sin_cg, "cg_white");
        I(ncg, gnd) <+ flicker_noise(kf_cg, 1, "cg_flicker");
        I(in, gnd)  <+ V(ncg, gnd);
        I(out, gnd) <+ a_cg * V(ncg, gnd);

        // the paths' other output noise
        I(out, gnd) <+ white_noise(sout_cg + sout_cs, "paths_white");
        I(out, gnd) <+ flicker_noise(kfout, 1, "paths_flicker");
    end
endmodule
