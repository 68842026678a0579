* Coedra step bench: the filter's capacitances and switch resistances, {tag}
{header}
{cells}

Vdd vdd 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Vpre vpre 0 {vhold}

* capacitance at each node with every switch open: 1 V of AC on that node, the others held
xs vs_s vc_s lo lo lo lo vpre vdd 0 dlf
Vs_s vs_s 0 DC {vhold} AC 1
Vc_s vc_s 0 {vhold}
Vf_s xs.cf 0 {vhold}
Vk_s xs.cc 0 {vhold}
xh vs_h vc_h lo lo lo lo vpre vdd 0 dlf
Vs_h vs_h 0 {vhold}
Vc_h vc_h 0 DC {vhold} AC 1
Vf_h xh.cf 0 {vhold}
Vk_h xh.cc 0 {vhold}
xf vs_f vc_f lo lo lo lo vpre vdd 0 dlf
Vs_f vs_f 0 {vhold}
Vc_f vc_f 0 {vhold}
Vf_f xf.cf 0 DC {vhold} AC 1
Vk_f xf.cc 0 {vhold}
xc vs_c vc_c lo lo lo lo vpre vdd 0 dlf
Vs_c vs_c 0 {vhold}
Vc_c vc_c 0 {vhold}
Vf_c xc.cf 0 {vhold}
Vk_c xc.cc 0 DC {vhold} AC 1

* resistance of each closed switch: pt (vs to vctrl), p1 (vctrl to Cf), p2 (Cf to Cc)
xt vs_t vc_t hi lo lo lo vpre vdd 0 dlf
Vs_t vs_t 0 DC {vhold} AC 1
Vc_t vc_t 0 {vhold}
x1 vs_1 vc_1 lo hi lo lo vpre vdd 0 dlf
Vs_1 vs_1 0 {vhold}
Vc_1 vc_1 0 DC {vhold} AC 1
Vf_1 x1.cf 0 {vhold}
x2 vs_2 vc_2 lo lo hi lo vpre vdd 0 dlf
Vs_2 vs_2 0 {vhold}
Vc_2 vc_2 0 {vhold}
Vf_2 x2.cf 0 DC {vhold} AC 1
Vk_2 x2.cc 0 {vhold}

.control
ac lin 1 {freq} {freq}
let w = 2 * pi * {freq}
let c_vs = -imag(i(vs_s)) / w
let c_vctrl = -imag(i(vc_h)) / w
let c_cf = -imag(i(vf_f)) / w
let c_cc = -imag(i(vk_c)) / w
let g_pt = real(i(vc_t))
let g_p1 = real(i(vf_1))
let g_p2 = real(i(vk_2))
print c_vs
print c_vctrl
print c_cf
print c_cc
print g_pt
print g_p1
print g_p2
.endc
.end
