// Coedra behavioural model: the ring oscillator of one band.
//
// The phase is a quadrature pair (x, y) of state variables, rotating at the
// tuning curve's angular frequency, its radius held at 1:
//   vc      = softclamp(vctrl, vmin, vmax)                 control inside the band's range
//   f       = f0 + kv (vc - v0) + kv2 (vc - v0)^2          the band's tuning curve
//   w       = 2 pi f,  w0 = 2 pi f0,  r2 = x^2 + y^2
//   dx/dt   = -w y + a w0 (1 - r2) x
//   dy/dt   =  w x + a w0 (1 - r2) y
//   outp    = vhigh - swing/2 (1 - tanh(sharp x)),  outn = vhigh - swing/2 (1 + tanh(sharp x))
// No idtmod, timer, cross, transition or absdelay: OpenVAF gets them wrong.
// x and y are ports so that a deck starts the oscillator with .ic v(x)=1 v(y)=0.
`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, outp, outn, x, y, vss);
    inout vctrl, outp, outn, x, y, vss;
    electrical vctrl, outp, outn, x, y, vss;

    parameter real f0    = 3.5e9   from (0:inf);    // Hz at vctrl = v0 (band centre)
    parameter real kv    = 1.155e9;                 // Hz/V at v0: 0.33 f0 per volt
    parameter real kv2   = 0.0;                     // Hz/V^2, curvature of the band
    parameter real v0    = 0.6;                     // V, band centre
    parameter real vmin  = 0.0;                     // V, control range of the band
    parameter real vmax  = 1.2;                     // V
    parameter real vsoft = 0.02   from (0:inf);     // V, rounding of the clamp
    parameter real a     = 0.05   from (0:inf);     // amplitude restoring rate, per radian
    parameter real vhigh = 2.5;                     // V, CML high level
    parameter real swing = 0.35;                    // V, CML swing a side
    parameter real sharp = 4.0    from (0:inf);     // edge sharpness of the output
    parameter real rout  = 50.0   from (0:inf);     // ohm, output resistance
    parameter real gst   = 1e-3   from (0:inf);     // S, scale of the state equations

    real vc, f, w, w0, r2, lo, s;

    analog begin
        // smooth clamp: smooth max with vmin, then smooth min with vmax
        lo = 0.5 * (V(vctrl, vss) + vmin + sqrt((V(vctrl, vss) - vmin) ** 2 + vsoft ** 2));
        vc = 0.5 * (lo + vmax - sqrt((lo - vmax) ** 2 + vsoft ** 2));
        f  = f0 + kv * (vc - v0) + kv2 * (vc - v0) ** 2;
        w  = 2.0 * `M_PI * f;
        w0 = 2.0 * `M_PI * f0;
        r2 = V(x, vss) ** 2 + V(y, vss) ** 2;

        // gst (dx/dt / w0 + (w/w0) y - a (1 - r2) x) = 0, and likewise for y
        I(x, vss) <+ gst * (ddt(V(x, vss)) / w0 + (w / w0) * V(y, vss)
                            - a * (1.0 - r2) * V(x, vss));
        I(y, vss) <+ gst * (ddt(V(y, vss)) / w0 - (w / w0) * V(x, vss)
                            - a * (1.0 - r2) * V(y, vss));

        s = tanh(sharp * V(x, vss));
        I(outp, vss) <+ (V(outp, vss) - (vhigh - 0.5 * swing * (1.0 - s))) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vhigh - 0.5 * swing * (1.0 + s))) / rout;
    end
endmodule
