// Coedra behavioural model: the frequency-to-voltage converter as switched currents.
//
//   i_into_vs = sw(en) [ ifvc tanh(V(vdd, vs) / vsat) - isink (1 + serr) sw(fs) tanh(V(vs) / vsat) ]
//   isink     = ifvc tref / tpi            the replica servo's balance: Isink tpi = ifvc Tref
//   sw(p)     = (1 + tanh((V(p) - vdd/2) / vw)) / 2
// fs is the one-shot (tpi after each divided edge), made in the XSPICE logic.
// serr is what is left of the balance after the servo (mirror and replica mismatch).
`include "disciplines.vams"
`include "constants.vams"

module fvc(fs, en, vs, vdd, vss);
    inout fs, en, vs, vdd, vss;
    electrical fs, en, vs, vdd, vss;

    parameter real ifvc = 1.5e-6  from [0:inf);   // A, icp / 50
    parameter real tref = 8e-9    from (0:inf);   // s, reference period
    parameter real tpi  = 2e-9    from (0:inf);   // s, one-shot width
    parameter real serr = 0.0;                     // relative error of isink tpi against ifvc tref
    parameter real vsat = 0.1     from (0:inf);   // V, compliance
    parameter real vw   = 0.03    from (0:inf);   // V, width of a switch's turn-on

    real vth, se, ss, isink;

    analog begin
        vth = 0.5 * V(vdd, vss);
        isink = ifvc * tref / tpi;
        se = 0.5 * (1.0 + tanh((V(en, vss) - vth) / vw));
        ss = 0.5 * (1.0 + tanh((V(fs, vss) - vth) / vw));
        I(vs, vss) <+ se * (- ifvc * tanh(V(vdd, vs) / vsat)
                            + isink * (1.0 + serr) * ss * tanh(V(vs, vss) / vsat));
    end
endmodule
