v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff: true single-phase clock D flip-flop, rising edge; rb low forces q=0, qb=1 (qb pulled up directly, y pulled low, precharge blocked)} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=rb}
C {opin.sym} -400 -180 0 0 {name=p4 lab=q}
C {opin.sym} -400 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 pmos stack 2u: two in series, about 2x nmos for equal edges} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {stage 1 pull-down 1u} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=pr}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {reset blocks the precharge: 2u, in series with the clk pmos} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=pr}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {precharge 2u: y back high within a 200 ps clk-low half at ss_hot} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {evaluate stack 1.5u each: y falls in the first 50 ps of clk high} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {reset pull-down 1u: y low before rb rises again, then held low until clk falls} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {qb pull-up 2u} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 320 250 0 0 {name=l40 lab=vss}
T {qb pull-down stack 1u each, three high} 260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=y}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=n4}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M12p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 920 280 0 0 {name=l47 lab=q}
C {lab_pin.sym} 920 250 0 0 {name=l48 lab=vdd}
T {output inverter 2u/4u: q falls fast once qb rises} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M12n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 280 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M13p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1520 250 0 0 {name=l56 lab=vdd}
T {reset inverter 0.5u/1u: only sets the reset delay, not on the clock path} 1460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=M13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 1820 280 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l60 lab=vss}
C {capa.sym} 2100 250 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 220 0 0 {name=l61 lab=x}
C {lab_pin.sym} 2100 280 0 0 {name=l62 lab=vss}
T {wire load estimate, until drawn} 2060 295 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 470 0 0 {name=l63 lab=y}
C {lab_pin.sym} 0 530 0 0 {name=l64 lab=vss}
T {wire load estimate, until drawn} -40 545 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 300 530 0 0 {name=l66 lab=vss}
T {wire load estimate, until drawn} 260 545 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 470 0 0 {name=l67 lab=q}
C {lab_pin.sym} 600 530 0 0 {name=l68 lab=vss}
T {wire load estimate, until drawn} 560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l69 lab=n4}
C {lab_pin.sym} 880 500 0 0 {name=l70 lab=rb}
C {lab_pin.sym} 920 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l72 lab=vss}
T {reset cuts the qb pull-down 1u} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=rb}
C {lab_pin.sym} 1220 530 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 1220 500 0 0 {name=l76 lab=vdd}
T {reset pulls qb up 3u: q falls two stages after rb, not four} 1160 545 0 0 0.2 0.2 {}
