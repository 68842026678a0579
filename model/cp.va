// Coedra behavioural model: the charge pump as switched currents.
//
//   i_into_vs = icp sw(up) tanh(V(vdd, vs) / vsat) - icp (1 + mis) sw(dn) tanh(V(vs) / vsat) - ileak
//   sw(p)     = (1 + tanh((V(p) - vdd/2) / vw)) / 2
// tanh gives the compliance near the rails: full current vsat away from a rail, none at it.
// mis is the dn-over-up mismatch, ileak a steady leakage out of vs.
`include "disciplines.vams"
`include "constants.vams"

module cp(up, dn, vs, vdd, vss);
    inout up, dn, vs, vdd, vss;
    electrical up, dn, vs, vdd, vss;

    parameter real icp   = 75e-6  from [0:inf);   // A, 10 uA + 4 uA x trim, code 16
    parameter real mis   = 0.0;                    // dn current is icp (1 + mis)
    parameter real ileak = 0.0;                    // A, out of vs
    parameter real vsat  = 0.1    from (0:inf);   // V, compliance: headroom of the sources
    parameter real vw    = 0.03   from (0:inf);   // V, width of a switch's turn-on

    real vth, su, sd;

    analog begin
        vth = 0.5 * V(vdd, vss);
        su = 0.5 * (1.0 + tanh((V(up, vss) - vth) / vw));
        sd = 0.5 * (1.0 + tanh((V(dn, vss) - vth) / vw));
        I(vs, vss) <+ - icp * su * tanh(V(vdd, vs) / vsat)
                      + icp * (1.0 + mis) * sd * tanh(V(vs, vss) / vsat)
                      + ileak;
    end
endmodule
