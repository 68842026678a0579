v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_drv: complementary pump drive, y = a through two inverters, yb = not a through a pass gate and one inverter, crossing together} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {opin.sym} -400 -220 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first inverter 1u/2u: its delay is matched by the pass gate} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {output 2u/4u: drives the pump switch gates, about 20 fF, in about 30 ps} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=at}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {pass gate, always on: nmos 0.8u, pmos 1.6u, sized so yb crosses within 4 ps of y (1u/2u led by 11 ps, 0.5u/1u lagged by 25 ps)} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=at}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=at}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {output 2u/4u, equal to y's} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=yb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=at}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {capa.sym} 0 250 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 220 0 0 {name=l33 lab=ab}
C {lab_pin.sym} 0 280 0 0 {name=l34 lab=vss}
T {wire load estimate, until drawn} -40 295 0 0 0.2 0.2 {}
C {capa.sym} 300 250 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 220 0 0 {name=l35 lab=at}
C {lab_pin.sym} 300 280 0 0 {name=l36 lab=vss}
T {wire load estimate, until drawn} 260 295 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 220 0 0 {name=l37 lab=y}
C {lab_pin.sym} 600 280 0 0 {name=l38 lab=vss}
T {wire load estimate, until drawn} 560 295 0 0 0.2 0.2 {}
C {capa.sym} 900 250 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 220 0 0 {name=l39 lab=yb}
C {lab_pin.sym} 900 280 0 0 {name=l40 lab=vss}
T {wire load estimate, until drawn} 860 295 0 0 0.2 0.2 {}
