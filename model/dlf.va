// Coedra behavioural model: the discrete-time loop filter.
//
// Four capacitors and four switches, each switch a conductance set by its phase:
//   Cs at vs (sampling), Ch at vctrl (holding), Cf at node f (flying), Cc at node c (compensation)
//   g(p)   = goff + (gon - goff) (1 + tanh((V(p) - vdd/2) / vw)) / 2      gon = 1/ron
//   pt     : vs    <-> vctrl   transfer: Cs and Ch share charge, step Q/(Cs+Ch) on vctrl
//   p1     : vctrl <-> f       Cf takes vctrl
//   p2     : f     <-> c       Cf gives it to Cc: Req = 1/(fref Cf) between vctrl and Cc
//   preset : vs, vctrl, f, c <-> vpre, each through 1/rpre
//   leakage: ileak_s out of vs and ileak_h out of vctrl (switch junctions, to vss)
// Port order is the transistor dlf's: vs vctrl pt p1 p2 preset vpre vdd vss.
`include "disciplines.vams"
`include "constants.vams"

module dlf(vs, vctrl, pt, p1, p2, preset, vpre, vdd, vss);
    inout vs, vctrl, pt, p1, p2, preset, vpre, vdd, vss;
    electrical vs, vctrl, pt, p1, p2, preset, vpre, vdd, vss;
    electrical f, c;

    parameter real cs      = 2.0e-12  from (0:inf);   // F, sampling, at vs
    parameter real ch      = 2.0e-12  from (0:inf);   // F, holding, at vctrl
    parameter real cf      = 2.1e-12  from (0:inf);   // F, flying
    parameter real cc      = 150e-12  from (0:inf);   // F, compensation
    parameter real ron     = 300.0    from (0:inf);   // ohm, pt, p1, p2 switches on
    parameter real rpre    = 300.0    from (0:inf);   // ohm, preset switches on
    parameter real goff    = 1e-12    from [0:inf);   // S, any switch off
    parameter real vw      = 0.03     from (0:inf);   // V, width of a switch's turn-on
    parameter real ileak_s = 0.0;                      // A, leakage out of vs
    parameter real ileak_h = 0.0;                      // A, leakage out of vctrl

    real vth, gt, g1, g2, gp;

    analog function real sw;                            // conductance of a switch
        input vg, vt, w, gl, gh;
        real vg, vt, w, gl, gh;
        sw = gl + (gh - gl) * 0.5 * (1.0 + tanh((vg - vt) / w));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);
        gt = sw(V(pt, vss),     vth, vw, goff, 1.0 / ron);
        g1 = sw(V(p1, vss),     vth, vw, goff, 1.0 / ron);
        g2 = sw(V(p2, vss),     vth, vw, goff, 1.0 / ron);
        gp = sw(V(preset, vss), vth, vw, goff, 1.0 / rpre);

        I(vs, vss)    <+ cs * ddt(V(vs, vss)) + ileak_s;
        I(vctrl, vss) <+ ch * ddt(V(vctrl, vss)) + ileak_h;
        I(f, vss)     <+ cf * ddt(V(f, vss));
        I(c, vss)     <+ cc * ddt(V(c, vss));

        I(vs, vctrl)  <+ gt * V(vs, vctrl);
        I(vctrl, f)   <+ g1 * V(vctrl, f);
        I(f, c)       <+ g2 * V(f, c);

        I(vs, vpre)    <+ gp * V(vs, vpre);
        I(vctrl, vpre) <+ gp * V(vctrl, vpre);
        I(f, vpre)     <+ gp * V(f, vpre);
        I(c, vpre)     <+ gp * V(c, vpre);
    end
endmodule
