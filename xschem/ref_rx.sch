v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_rx: two CMOS inverters, threshold near vdd/2 for a 50 % duty, a weak keeper to vss so an open input reads low} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=ref}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter 3u/7.5u: threshold near vdd/2, about 15 fF on the 50 ohm line (under 1 ps)} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2p l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {output inverter 8u/20u: drives the detector, dlf_phase, fvc and logic, about 60 fF, within the 150 ps at ss_hot} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {keeper 0.15u x 10u, gate at vdd: a few uA, defines an open input as low, negligible for a 50 ohm source} 1160 45 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=inb}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=vss}
T {wire load estimate, until drawn} 1460 45 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=vss}
T {wire load estimate, until drawn} 1760 45 0 0 0.2 0.2 {}
