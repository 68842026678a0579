// Coedra behavioural model: the preset level, selected by vsel, through the buffer's output
// resistance.
//
//   level = sw(en) (vmid + (vlo - vmid) sw(s0) (1 - sw(s1)) + (vhi - vmid) sw(s1) (1 - sw(s0)))
//   I(vpre) = (V(vpre) - level) / rvpre
// vsel 0 vmid, 1 vlo, 2 vhi (3 gives vmid). en low: bias_gen is off and the level is 0 V.
`include "disciplines.vams"
`include "constants.vams"

module vpre_sel(s1, s0, en, vpre, vdd, vss);
    inout s1, s0, en, vpre, vdd, vss;
    electrical s1, s0, en, vpre, vdd, vss;

    parameter real vmid  = 0.6     from [0:inf);   // V
    parameter real vlo   = 0.4     from [0:inf);   // V
    parameter real vhi   = 0.8     from [0:inf);   // V
    parameter real rvpre = 1e3     from (0:inf);   // ohm, the buffer's output resistance
    parameter real vw    = 0.03    from (0:inf);   // V, width of a pin's threshold

    real vth, a1, a0, level;

    analog function real sw;
        input vp, vt, w;
        real vp, vt, w;
        sw = 0.5 * (1.0 + tanh((vp - vt) / w));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);
        a1 = sw(V(s1, vss), vth, vw);
        a0 = sw(V(s0, vss), vth, vw);
        level = sw(V(en, vss), vth, vw)
                * (vmid + (vlo - vmid) * a0 * (1.0 - a1) + (vhi - vmid) * a1 * (1.0 - a0));
        I(vpre, vss) <+ (V(vpre, vss) - level) / rvpre;
    end
endmodule
