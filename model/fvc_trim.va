// Coedra behavioural model: the frequency-to-voltage converter, its source a ratio of the pump's
// trimmed current.
//
//   ifvc      = (icp0 + sum w_k sw(t_k)) / ratio          the pump's code mirrored
//   i_into_vs = sw(en) [ ifvc tanh(V(vdd, vs) / vsat) - isink (1 + serr) sw(fs) tanh(V(vs) / vsat) ]
//   isink     = ifvc tref / tpi                           the replica servo's balance
// The same switched currents as fvc, whose source is a parameter. en is the main path's enable
// (run).
`include "disciplines.vams"
`include "constants.vams"

module fvc_trim(fs, en, t4, t3, t2, t1, t0, vs, vdd, vss);
    inout fs, en, t4, t3, t2, t1, t0, vs, vdd, vss;
    electrical fs, en, t4, t3, t2, t1, t0, vs, vdd, vss;

    parameter real icp0   = 10e-6  from [0:inf);   // A, pump at code 0
    parameter real icp_w0 = 4e-6;                  // A, weight of trim bit 0
    parameter real icp_w1 = 8e-6;
    parameter real icp_w2 = 16e-6;
    parameter real icp_w3 = 32e-6;
    parameter real icp_w4 = 64e-6;
    parameter real ratio  = 50.0   from (0:inf);   // pump over FVC source
    parameter real tref   = 8e-9   from (0:inf);   // s, reference period
    parameter real tpi    = 2e-9   from (0:inf);   // s, one-shot width
    parameter real serr   = 0.0;                   // relative error of isink tpi against ifvc tref
    parameter real vsat   = 0.1    from (0:inf);   // V, compliance
    parameter real vw     = 0.03   from (0:inf);   // V, width of a switch's turn-on

    real vth, ifvc, isink, se, ss;

    analog function real sw;
        input vp, vt, w;
        real vp, vt, w;
        sw = 0.5 * (1.0 + tanh((vp - vt) / w));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);
        ifvc = (icp0 + icp_w0 * sw(V(t0, vss), vth, vw) + icp_w1 * sw(V(t1, vss), vth, vw)
                + icp_w2 * sw(V(t2, vss), vth, vw) + icp_w3 * sw(V(t3, vss), vth, vw)
                + icp_w4 * sw(V(t4, vss), vth, vw)) / ratio;
        isink = ifvc * tref / tpi;
        se = sw(V(en, vss), vth, vw);
        ss = sw(V(fs, vss), vth, vw);
        I(vs, vss) <+ se * (- ifvc * tanh(V(vdd, vs) / vsat)
                            + isink * (1.0 + serr) * ss * tanh(V(vs, vss) / vsat));
    end
endmodule
