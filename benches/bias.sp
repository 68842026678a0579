* bias bench at {tag}
{header}
{cells}
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
* en low 1 us, then high; vsel 00 to 4 us, 01 to 6 us, 10 to 8 us
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vs1 vsel1 0 pwl(0 0 6u 0 6.01u {vdd})
vs0 vsel0 0 pwl(0 0 4u 0 4.01u {vdd} 6u {vdd} 6.01u 0)
xb en vsel1 vsel0 icp_ref i_ring i_ctl i_div i_buf vpre enhb vdd vcc 0 bias_gen
* vco_ctl's tail input: an hv pmos diode from vcc like its own
xmctl i_ctl i_ctl vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=8
* loads like the blocks': an nmos diode (cp), npn13G2 diodes (ring, buffer; two for the
* dividers, which share i_div)
vmicp icp_ref icpd 0
xmd icpd icpd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmring i_ring ringd 0
xq1 ringd ringd 0 0 npn13G2 Nx=1
vmdiv i_div divd 0
xq2 divd divd 0 0 npn13G2 Nx=1
xq2b divd divd 0 0 npn13G2 Nx=1
vmbuf i_buf bufd 0
xq3 bufd bufd 0 0 npn13G2 Nx=1
* the dlf's preset load: 156 pF behind 300 ohm
rpre vpre cpre 300
cpre cpre 0 156p
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 2n 8u 0 10n
meas tran icp_ref_a avg i(vmicp) from=3.4u to=3.9u
meas tran i_ring_a avg i(vmring) from=3.4u to=3.9u
meas tran i_div_a avg i(vmdiv) from=3.4u to=3.9u
meas tran i_buf_a avg i(vmbuf) from=3.4u to=3.9u
meas tran vmid_v avg v(vpre) from=3.4u to=3.9u
meas tran vlo_v avg v(vpre) from=5.4u to=5.9u
meas tran vhi_v avg v(vpre) from=7.4u to=7.9u
meas tran idd_a avg i(vdd) from=3.4u to=3.9u
meas tran icc_a avg i(vcc) from=3.4u to=3.9u
meas tran off_icp_a avg i(vmicp) from=0.8u to=0.95u
meas tran off_ring_a avg i(vmring) from=0.8u to=0.95u
meas tran off_div_a avg i(vmdiv) from=0.8u to=0.95u
meas tran off_buf_a avg i(vmbuf) from=0.8u to=0.95u
meas tran ring_fin avg i(vmring) from=3.8u to=3.9u
let ring_thr = 0.98*ring_fin
meas tran t_up when i(vmring)=ring_thr rise=1
{vce}
let t_end = time[length(time) - 1]
print t_end
.endc
.end
