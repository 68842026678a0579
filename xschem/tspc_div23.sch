v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div23: one divide-by-2/3 cell of the /M divider (Vaucher's modular form, two cells give M = 4..7). Two rising-edge TSPC flip-flops: A <= NOR(A, p.mi.B), B <= A. It swallows one ck period in each cycle in which mi (the next cell's output) is high and p = 1. o = A, buffered.} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MA1: stage 1 pull-up: A in series with (p | mi | B); 2 um for three pmos in series} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MA2 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {MA2: p} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MA3 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mi}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {MA3: mi} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MA4 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {MA4: B} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MA5 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {MA5: clocked pmos next to X (TSPC stage 1)} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MA6 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {MA6: pull-down A} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MA7 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {MA7: pull-down p.mi.B: three in series, 1 um each} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MA8 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=mi}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=n4}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {MA8: mi} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA9 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=n4}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {MA9: B} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MA10 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=ya}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 280 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
T {MA10: stage 2 precharge} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MA11 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=ya}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=n5}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {MA11: stage 2 evaluate} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MA12 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=n5}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
T {MA12: stage 2 clocked nmos} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MA13 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l49 lab=za}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 1060 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
T {MA13: stage 3 pull-up} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MA14 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=za}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=n6}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {MA14: stage 3 clocked nmos} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MA15 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=n6}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=ya}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vss}
T {MA15: stage 3 pull-down} 1500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MA16 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=ab}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=za}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=vss}
T {MA16: static buffer off the dynamic node} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MA17 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=ab}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=za}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {MA17: pmos} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MA18 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=a}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=ab}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
T {MA18: A, fans out to both flip-flops} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MA19 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l73 lab=a}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 540 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=vdd}
T {MA19: pmos} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MA20 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=o}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=ab}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
T {MA20: output driver: clocks the next cell or drives div} 720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MA21 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l81 lab=o}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=ab}
C {lab_pin.sym} 1060 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=vdd}
T {MA21: pmos} 980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MB1 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l85 lab=m1}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=a}
C {lab_pin.sym} 1320 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=vdd}
T {MB1: stage 1 of B: clocked inverter of A} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MB2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l89 lab=xb}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1580 370 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=vdd}
T {MB2: clocked pmos} 1500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MB3 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=xb}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=a}
C {lab_pin.sym} 1840 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=vss}
T {MB3: pull-down} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB4 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=yb}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {MB4: stage 2 precharge} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MB5 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=yb}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
T {MB5: stage 2 evaluate} 200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MB6 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=m2}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=vss}
T {MB6: clocked nmos} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MB7 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l109 lab=zb}
C {lab_pin.sym} 760 600 0 0 {name=l110 lab=yb}
C {lab_pin.sym} 800 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=vdd}
T {MB7: stage 3 pull-up} 720 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MB8 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l113 lab=zb}
C {lab_pin.sym} 1020 600 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1060 630 0 0 {name=l115 lab=m3}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=vss}
T {MB8: clocked nmos} 980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MB9 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=m3}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=yb}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=vss}
T {MB9: pull-down} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MB10 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l121 lab=b}
C {lab_pin.sym} 1540 600 0 0 {name=l122 lab=zb}
C {lab_pin.sym} 1580 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l124 lab=vss}
T {MB10: B = NOT ZB, static} 1500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=MB11 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l125 lab=b}
C {lab_pin.sym} 1800 600 0 0 {name=l126 lab=zb}
C {lab_pin.sym} 1840 570 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l128 lab=vdd}
T {MB11: pmos} 1760 650 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw_za m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l129 lab=za}
C {lab_pin.sym} 0 830 0 0 {name=l130 lab=vss}
T {Cw_za: wire load estimate, until drawn} -60 850 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cw_zb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 770 0 0 {name=l131 lab=zb}
C {lab_pin.sym} 260 830 0 0 {name=l132 lab=vss}
T {Cw_zb: wire load estimate, until drawn} 200 850 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=Cw_a m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l133 lab=a}
C {lab_pin.sym} 520 830 0 0 {name=l134 lab=vss}
T {Cw_a: wire load estimate, until drawn} 460 850 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=Cw_o m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 770 0 0 {name=l135 lab=o}
C {lab_pin.sym} 780 830 0 0 {name=l136 lab=vss}
T {Cw_o: wire load estimate, until drawn} 720 850 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=mi}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=p}
C {opin.sym} -400 -240 0 0 {name=p4 lab=o}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
