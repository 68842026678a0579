// Coedra behavioural model: the charge pump with its trim code on five pins.
//
//   icp       = icp0 + sum w_k sw(t_k)                  the code's current
//   i_into_vs = icp sw(up) tanh(V(vdd, vs) / vsat) - icp (1 + mis) sw(dn) tanh(V(vs) / vsat) - ileak
//   sw(p)     = (1 + tanh((V(p) - vdd/2) / vw)) / 2
// The same switched currents as cp, whose current is a parameter.
`include "disciplines.vams"
`include "constants.vams"

module cp_trim(up, dn, t4, t3, t2, t1, t0, vs, vdd, vss);
    inout up, dn, t4, t3, t2, t1, t0, vs, vdd, vss;
    electrical up, dn, t4, t3, t2, t1, t0, vs, vdd, vss;

    parameter real icp0   = 10e-6  from [0:inf);   // A, code 0
    parameter real icp_w0 = 4e-6;                  // A, weight of trim bit 0
    parameter real icp_w1 = 8e-6;
    parameter real icp_w2 = 16e-6;
    parameter real icp_w3 = 32e-6;
    parameter real icp_w4 = 64e-6;
    parameter real mis    = 0.0;                   // dn current is icp (1 + mis)
    parameter real ileak  = 0.0;                   // A, out of vs
    parameter real vsat   = 0.1    from (0:inf);   // V, compliance
    parameter real vw     = 0.03   from (0:inf);   // V, width of a switch's turn-on

    real vth, icp, su, sd;

    analog function real sw;
        input vp, vt, w;
        real vp, vt, w;
        sw = 0.5 * (1.0 + tanh((vp - vt) / w));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);
        icp = icp0 + icp_w0 * sw(V(t0, vss), vth, vw) + icp_w1 * sw(V(t1, vss), vth, vw)
            + icp_w2 * sw(V(t2, vss), vth, vw) + icp_w3 * sw(V(t3, vss), vth, vw)
            + icp_w4 * sw(V(t4, vss), vth, vw);
        su = sw(V(up, vss), vth, vw);
        sd = sw(V(dn, vss), vth, vw);
        I(vs, vss) <+ - icp * su * tanh(V(vdd, vs) / vsat)
                      + icp * (1.0 + mis) * sd * tanh(V(vs, vss) / vsat)
                      + ileak;
    end
endmodule
