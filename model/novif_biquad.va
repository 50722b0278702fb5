// NOVIF biquad

`include "constants.vams"
`include "disciplines.vams"

// Op-amp as a Miller two-stage with nulling resistor, about ground:
//   A(s) = A0 (1 + s/wz) (1 + s/wdz) / ((1 + s A0/wu) (1 + s/wdp) (1 + s/(q2 w2) + s^2/w2^2)),  behind rout
// The pair at w2 is the second pole and the Rz pole, complex when q2 > 0.5. The doublet at wdp, wdz is
// the output's feedthrough to the bias node. Each stage is a unit conductance with ddt terms, so the
// internal node carries the stage's voltage.
`define OPAMP(inp, inn, o, first, doublet, pair, slope) \
    I(first) <+ V(first) - a0 * V(inp, inn) + ddt(V(first)) * tau1; \
    I(doublet) <+ V(doublet) - V(first) - ddt(V(first)) * taudz + ddt(V(doublet)) * taudp; \
    I(pair) <+ V(pair) - V(doublet) - ddt(V(doublet)) * tauz + ddt(V(pair)) * tau2 / qp2 + ddt(V(slope)) * tau2; \
    I(slope) <+ V(slope) - ddt(V(pair)) * tau2; \
    I(o) <+ (V(o) - V(pair)) / rout;

`define RES(a, b, r) I(a, b) <+ V(a, b) / (r);
`define CAP(a, b, c) I(a, b) <+ (c) * ddt(V(a, b));

module novif_biquad(in, out, lp, x3);
    inout in, out, lp, x3;
    electrical in, out, lp, x3;
    electrical s1, s2, s3, x3f, r3n, rtn;
    electrical a1p, a1d, a1r, a1s, a2p, a2d, a2r, a2s, a3p, a3d, a3r, a3s;

    // op-amps, all three from one fit
    parameter real a0 = 3500 from (1:inf);
    parameter real fu = 200e6 from (0:inf);
    parameter real fz = 0 from [0:inf);        // 0: no zero
    parameter real fp2 = 500e6 from (0:inf);
    parameter real qp2 = 0.5 from (0:inf);
    parameter real fdp = 0 from [0:inf);       // 0: no doublet
    parameter real fdz = 0 from [0:inf);
    parameter real rout = 100 from (0:inf);

    // resonator passives
    parameter real rk = 9e3 from (0:inf);
    parameter real rq = 140e3 from (0:inf);
    parameter real ro1 = 10e3 from (0:inf);
    parameter real ro2 = 10e3 from (0:inf);
    parameter real ra = 10e3 from (0:inf);
    parameter real rf = 10e3 from (0:inf);
    parameter real c1 = 3.2e-12 from (0:inf);
    parameter real c2 = 3.2e-12 from (0:inf);
    parameter real ca = 0.5e-12 from [0:inf);
    parameter real cf = 0.5e-12 from [0:inf);
    parameter real r3 = 20e3 from (0:inf);
    parameter real c3 = 10e-12 from (0:inf);
    parameter real cdummy = 3.2e-12 from [0:inf);

    // capacitance of the summing nodes to AC ground (switches, op-amp inputs, wiring)
    parameter real cs1 = 0 from [0:inf);
    parameter real cs2 = 0 from [0:inf);
    parameter real cs3 = 0 from [0:inf);

    // extracted wiring between a summing node and another node of the loop
    parameter real cw_s1_s2 = 0 from [0:inf);
    parameter real cw_s1_lp = 0 from [0:inf);
    parameter real cw_s1_x3 = 0 from [0:inf);
    parameter real cw_s1_in = 0 from [0:inf);
    parameter real cw_s2_out = 0 from [0:inf);
    parameter real cw_s2_lp = 0 from [0:inf);
    parameter real cw_s2_s3 = 0 from [0:inf);

    // 0: NOVIF, 1: conventional Tow-Thomas
    parameter integer conventional = 0 from [0:1];

    real tau1, tauz, tau2, taudp, taudz;

    analog begin
        tau1 = a0 / (`M_TWO_PI * fu);
        tauz = fz > 0 ? 1 / (`M_TWO_PI * fz) : 0;
        tau2 = 1 / (`M_TWO_PI * fp2);
        taudp = fdp > 0 ? 1 / (`M_TWO_PI * fdp) : 0;
        taudz = fdz > 0 ? 1 / (`M_TWO_PI * fdz) : 0;

        // A1, lossy inverting integrator
        `OPAMP(rtn, s1, out, a1p, a1d, a1r, a1s)
        `RES(in, s1, rk)
        `RES(out, s1, rq)
        `CAP(out, s1, c1)
        `CAP(s1, rtn, cs1)
        `CAP(out, rtn, cdummy)

        // A3, unity inverter of lp
        `OPAMP(rtn, s3, x3, a3p, a3d, a3r, a3s)
        `RES(lp, s3, ra)
        `CAP(lp, s3, ca)
        `RES(x3f, s3, rf)
        `CAP(x3f, s3, cf)
        V(x3f, x3) <+ 0;
        `CAP(s3, rtn, cs3)

        if (conventional == 0) begin
            // A2 sums at its + input, and C2 returns from A3
            `OPAMP(s2, rtn, lp, a2p, a2d, a2r, a2s)
            `RES(out, s2, ro2)
            `CAP(x3, s2, c2)
            `RES(lp, s1, ro1)

            // R_3 balances A3's noise gain against the capacitance of s1 and s2
            `RES(s3, r3n, r3)
            `CAP(r3n, rtn, c3)
        end else begin
            // A2 an inverting integrator, and R_O1 returns from A3
            `OPAMP(rtn, s2, lp, a2p, a2d, a2r, a2s)
            `RES(out, s2, ro2)
            `CAP(lp, s2, c2)
            `RES(x3, s1, ro1)
            V(r3n, rtn) <+ 0;
        end
        `CAP(s2, rtn, cs2)
        `CAP(lp, rtn, cdummy)

        // wiring across the loop
        `CAP(s1, s2, cw_s1_s2)
        `CAP(s1, lp, cw_s1_lp)
        `CAP(s1, x3, cw_s1_x3)
        `CAP(s1, in, cw_s1_in)
        `CAP(s2, out, cw_s2_out)
        `CAP(s2, lp, cw_s2_lp)
        `CAP(s2, s3, cw_s2_s3)
        V(rtn) <+ 0;
    end
endmodule
