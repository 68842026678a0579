// Coedra behavioural model: the banked oscillator and its dividers as one block (divided edges).
//
// The logic's pins set the band and M; the bank law, the relative tuning curve and the start-up
// of the tuning current set the divided frequency, which turns a quadrature pair as in divosc:
//   band   = sum 2^k sw(b_k),  mdiv = 4 + 2 sw(m1) + sw(m0),  n = 4 mdiv
//   sw(p)  = (1 + tanh((V(p) - vdd/2) / vw)) / 2
//   fmid   = 1 / (bank_a + bank_b (31 - band) + bank_c (31 - band)^2)      oscillator at vmid
//   fosc   = fmid (1 + kr1 dv + kr2 dv^2) (1 + V(shift)) u,   dv = vc - vdd/2
//   u      = 1 - start_d0 exp(-(t - t_en) / start_tau)        the tuning current's start-up
//   f      = fosc / n                                         divided frequency
//   w      = 2 pi f sw(en) / k,  w0 = 2 pi fnom / k
//   dx/dt  = -w y + a w0 (1 - x^2 - y^2) x,  dy/dt = w x + a w0 (1 - x^2 - y^2) y
//   div    = sw(en) vdd (1 + tanh(sharp (sin(k atan2(y, x)) - cos(pi duty)))) / 2
//   duty   = (2 + sw(m1)) / mdiv                              divm's high cycles over M
// vc is vctrl clamped to vmin..vmax (rounded within vsoft). u is a state that en low holds at
// 1 - start_d0 (within treset) and en high lets relax to 1 with start_tau. With en low the pair
// stands still and div is held low. shift is a relative frequency step set by a bench.
// No idtmod, timer, cross, transition or absdelay: OpenVAF gets them wrong.
`include "disciplines.vams"
`include "constants.vams"

module divosc_bank(vctrl, en, b4, b3, b2, b1, b0, m1, m0, shift, div, x, y, vdd, vss);
    inout vctrl, en, b4, b3, b2, b1, b0, m1, m0, shift, div, x, y, vdd, vss;
    electrical vctrl, en, b4, b3, b2, b1, b0, m1, m0, shift, div, x, y, vdd, vss;
    electrical u;

    parameter real bank_a    = 202.5e-12;                  // s, period of band 31 at vmid
    parameter real bank_b    = 7.67e-12;                   // s a band
    parameter real bank_c    = 0.342e-12;                  // s a band squared
    parameter real kr1       = 0.27;                       // 1/V
    parameter real kr2       = 0.0;                        // 1/V^2
    parameter real vmin      = 0.0;                        // V, control range
    parameter real vmax      = 1.2;                        // V
    parameter real vsoft     = 0.02    from (0:inf);       // V, rounding of the limits
    parameter real start_d0  = 0.0     from [0:1);         // start-up deficit at en rising
    parameter real start_tau = 100e-9  from (0:inf);       // s
    parameter real treset    = 1e-9    from (0:inf);       // s, u back to its start with en low
    parameter real fnom      = 125e6   from (0:inf);       // Hz, divided frequency for w0
    parameter integer k      = 8       from [1:inf);       // divided phase over the pair's angle
    parameter real a         = 0.05    from (0:inf);       // amplitude restoring rate, per radian
    parameter real tr        = 40e-12  from (0:inf);       // s, 10-90 % edge of div
    parameter real rout      = 500.0   from (0:inf);       // ohm
    parameter real cout      = 10e-15  from [0:inf);       // F
    parameter real vw        = 0.03    from (0:inf);       // V, width of a pin's threshold
    parameter real gst       = 1e-3    from (0:inf);       // S, scale of the state equations

    real vth, v, vc, dv, band, nb, mdiv, duty, fmid, f, se, w, w0, r2, ph, sharp;

    analog function real sw;
        input vp, vt, w;
        real vp, vt, w;
        sw = 0.5 * (1.0 + tanh((vp - vt) / w));
    endfunction

    analog begin
        vth = 0.5 * V(vdd, vss);
        band = 16.0 * sw(V(b4, vss), vth, vw) + 8.0 * sw(V(b3, vss), vth, vw)
             + 4.0 * sw(V(b2, vss), vth, vw) + 2.0 * sw(V(b1, vss), vth, vw)
             + sw(V(b0, vss), vth, vw);
        mdiv = 4.0 + 2.0 * sw(V(m1, vss), vth, vw) + sw(V(m0, vss), vth, vw);
        duty = (2.0 + sw(V(m1, vss), vth, vw)) / mdiv;
        se = sw(V(en, vss), vth, vw);

        // control range, exactly vctrl in the middle
        v = V(vctrl, vss);
        if (v <= vmin - vsoft)
            vc = vmin;
        else if (v < vmin + vsoft)
            vc = vmin + (v - vmin + vsoft) ** 2 / (4.0 * vsoft);
        else if (v <= vmax - vsoft)
            vc = v;
        else if (v < vmax + vsoft)
            vc = vmax - (vmax + vsoft - v) ** 2 / (4.0 * vsoft);
        else
            vc = vmax;
        dv = vc - vth;

        // bank law, tuning curve, start-up
        nb = 31.0 - band;
        fmid = 1.0 / (bank_a + bank_b * nb + bank_c * nb * nb);
        f = fmid * (1.0 + kr1 * dv + kr2 * dv * dv) * (1.0 + V(shift, vss)) * V(u, vss)
            / (4.0 * mdiv);

        // start-up state: start_tau du/dt = se (1 - u) - (1 - se) (u - 1 + start_d0) start_tau / treset
        I(u, vss) <+ gst * (start_tau * ddt(V(u, vss)) - se * (1.0 - V(u, vss))
                            + (1.0 - se) * (V(u, vss) - 1.0 + start_d0) * start_tau / treset);

        // quadrature pair
        w  = 2.0 * `M_PI * f * se / k;
        w0 = 2.0 * `M_PI * fnom / k;
        r2 = V(x, vss) ** 2 + V(y, vss) ** 2;
        I(x, vss) <+ gst * (ddt(V(x, vss)) / w0 + (w / w0) * V(y, vss)
                            - a * (1.0 - r2) * V(x, vss));
        I(y, vss) <+ gst * (ddt(V(y, vss)) / w0 - (w / w0) * V(x, vss)
                            - a * (1.0 - r2) * V(y, vss));

        // divided edge
        ph = k * atan2(V(y, vss), V(x, vss));
        sharp = 2.0 * 1.0986123 / (tr * sin(`M_PI * duty) * 2.0 * `M_PI * fnom);
        I(div, vss) <+ (V(div, vss) - se * vth * (1.0 + tanh(sharp * (sin(ph) - cos(`M_PI * duty)))))
                       / rout + cout * ddt(V(div, vss));
    end
endmodule
