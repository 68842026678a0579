// Coedra behavioural model: the oscillator and its dividers as one block that emits divided edges.
//
// The divided phase is k times the angle of a quadrature pair (x, y) of state variables, which
// rotates at f/k, where f is the divided frequency that the oscillator and dividers give at the
// control voltage (fitted on transistors):
//   vc     = vctrl inside vmin + vsoft .. vmax - vsoft, a parabola to the limit within vsoft
//   f      = f0 + kv (vc - v0) + kv2 (vc - v0)^2           divided frequency, Hz
//   w      = 2 pi f / k,  w0 = 2 pi f0 / k
//   dx/dt  = -w y + a w0 (1 - x^2 - y^2) x
//   dy/dt  =  w x + a w0 (1 - x^2 - y^2) y
//   phase  = k atan2(y, x)
//   div    = vdd (1 + tanh(sharp (sin(phase) - yth))) / 2 through rout, cout at div
//   yth    = cos(pi duty),  sharp = 2 atanh(0.8) / (tr sin(pi duty) 2 pi f0)
// div rises where the phase passes pi/2 - pi duty, with a 10-90 % edge of tr.
// The trapezoidal rule runs a rotating pair slow by (w h)^2 / 12 for a step h. The pair turns k
// times slower than the divided clock, so that error is k^2 smaller: with k = 8 and 50 ps steps
// about 2e-6, under 1 ps of phase a microsecond.
// No idtmod, timer, cross, transition or absdelay: OpenVAF gets them wrong.
// x and y are ports so that a deck places the phase with .ic v(x)=cos(p/k) v(y)=sin(p/k).
`include "disciplines.vams"
`include "constants.vams"

module divosc(vctrl, div, x, y, vdd, vss);
    inout vctrl, div, x, y, vdd, vss;
    electrical vctrl, div, x, y, vdd, vss;

    parameter real f0    = 125e6  from (0:inf);     // Hz, divided frequency at vctrl = v0
    parameter real kv    = 46e6;                    // Hz/V at v0
    parameter real kv2   = 0.0;                     // Hz/V^2
    parameter real v0    = 0.5;                     // V
    parameter real vmin  = 0.0;                     // V, control range
    parameter real vmax  = 1.2;                     // V
    parameter real vsoft = 0.02   from (0:inf);     // V, rounding of the limits
    parameter integer k  = 8      from [1:inf);     // divided phase over the pair's angle
    parameter real a     = 0.05   from (0:inf);     // amplitude restoring rate, per radian
    parameter real duty  = 0.43   from (0:1);       // high time over period
    parameter real tr    = 40e-12 from (0:inf);     // s, 10-90 % edge
    parameter real rout  = 500.0  from (0:inf);     // ohm, output resistance
    parameter real cout  = 10e-15 from [0:inf);     // F, output node
    parameter real gst   = 1e-3   from (0:inf);     // S, scale of the state equations

    real v, vc, f, w, w0, r2, yth, sharp, ph;

    analog begin
        // exactly vctrl in the middle, so that the fitted curve holds there to the last digit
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
        f  = f0 + kv * (vc - v0) + kv2 * (vc - v0) ** 2;
        w  = 2.0 * `M_PI * f / k;
        w0 = 2.0 * `M_PI * f0 / k;
        r2 = V(x, vss) ** 2 + V(y, vss) ** 2;

        // gst (dx/dt / w0 + (w/w0) y - a (1 - r2) x) = 0, and likewise for y
        I(x, vss) <+ gst * (ddt(V(x, vss)) / w0 + (w / w0) * V(y, vss)
                            - a * (1.0 - r2) * V(x, vss));
        I(y, vss) <+ gst * (ddt(V(y, vss)) / w0 - (w / w0) * V(x, vss)
                            - a * (1.0 - r2) * V(y, vss));

        ph = k * atan2(V(y, vss), V(x, vss));
        yth = cos(`M_PI * duty);
        sharp = 2.0 * 1.0986123 / (tr * sin(`M_PI * duty) * 2.0 * `M_PI * f0);
        I(div, vss) <+ (V(div, vss) - 0.5 * V(vdd, vss) * (1.0 + tanh(sharp * (sin(ph) - yth))))
                       / rout + cout * ddt(V(div, vss));
    end
endmodule
