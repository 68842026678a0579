v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlf: discrete-time loop filter} -400 -600 0 0 0.4 0.4 {}
T {pt shares Cs with Ch (proportional step Q/(Cs+Ch)); p1 then p2 carry Cf from vctrl to Cc each cycle} -400 -560 0 0 0.25 0.25 {}
T {(Req = 1/(fref Cf) = 3.8 kohm). Cf has one plate on vss: two switches instead of four, the bottom-plate} -400 -535 0 0 0.25 0.25 {}
T {parasitic is shorted, and Req is exactly 1/(fref Cf). Thin transmission gates with half-size dummies;} -400 -510 0 0 0.25 0.25 {}
T {each switch conserves charge over a full cycle, so its injection shows as ripple and not as offset.} -400 -485 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vs}
C {opin.sym} -400 -170 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=pt}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=p1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=p2}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=preset}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=vpre}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vss}
T {Cs 2.0 pF sampling} 140 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CS w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=vs}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=vss}
T {Ch 2.0 pF holding} 560 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 -200 0 0 {name=CH w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 620 -170 0 0 {name=l4 lab=vss}
T {Cf 2.1 pF: one plate on vss, Req = 1/(fref Cf)} 980 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -200 0 0 {name=CF w=37.4u l=37.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 -230 0 0 {name=l5 lab=cf}
C {lab_pin.sym} 1040 -170 0 0 {name=l6 lab=vss}
T {Cc 150 pF (25 x 6 pF): integral path, zero at 280 kHz} 1400 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -200 0 0 {name=CC w=63.2u l=63.2u m=25 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l7 lab=cc}
C {lab_pin.sym} 1460 -170 0 0 {name=l8 lab=vss}
T {drivers: xb = inv(x), xn = inv(small inv(x)): equal loads, 20 ps skew} 1820 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -200 0 0 {name=MPDpt0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l9 lab=pti}
C {lab_pin.sym} 1860 -200 0 0 {name=l10 lab=pt}
C {lab_pin.sym} 1900 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1900 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=MNDpt0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l13 lab=pti}
C {lab_pin.sym} 2280 -200 0 0 {name=l14 lab=pt}
C {lab_pin.sym} 2320 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2320 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPDpt1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l17 lab=ptb}
C {lab_pin.sym} 180 60 0 0 {name=l18 lab=pt}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 60 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MNDpt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l21 lab=ptb}
C {lab_pin.sym} 600 60 0 0 {name=l22 lab=pt}
C {lab_pin.sym} 640 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 640 60 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MPDpt2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l25 lab=ptn}
C {lab_pin.sym} 1020 60 0 0 {name=l26 lab=pti}
C {lab_pin.sym} 1060 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 60 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MNDpt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l29 lab=ptn}
C {lab_pin.sym} 1440 60 0 0 {name=l30 lab=pti}
C {lab_pin.sym} 1480 90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1480 60 0 0 {name=l32 lab=vss}
T {wire load estimate, until drawn} 1820 -15 0 0 0.18 0.18 {}
C {capa.sym} 1880 60 0 0 {name=Cwptn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 30 0 0 {name=l33 lab=ptn}
C {lab_pin.sym} 1880 90 0 0 {name=l34 lab=vss}
T {wire load estimate, until drawn} 2240 -15 0 0 0.18 0.18 {}
C {capa.sym} 2300 60 0 0 {name=Cwptb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 30 0 0 {name=l35 lab=ptb}
C {lab_pin.sym} 2300 90 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPDp10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l37 lab=p1i}
C {lab_pin.sym} 180 320 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 220 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MNDp10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l41 lab=p1i}
C {lab_pin.sym} 600 320 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 640 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=MPDp11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 0 {name=l45 lab=p1b}
C {lab_pin.sym} 1020 320 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 1060 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 320 0 0 {name=MNDp11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l49 lab=p1b}
C {lab_pin.sym} 1440 320 0 0 {name=l50 lab=p1}
C {lab_pin.sym} 1480 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1480 320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 320 0 0 {name=MPDp12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 350 0 0 {name=l53 lab=p1n}
C {lab_pin.sym} 1860 320 0 0 {name=l54 lab=p1i}
C {lab_pin.sym} 1900 290 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1900 320 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=MNDp12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l57 lab=p1n}
C {lab_pin.sym} 2280 320 0 0 {name=l58 lab=p1i}
C {lab_pin.sym} 2320 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2320 320 0 0 {name=l60 lab=vss}
T {wire load estimate, until drawn} 140 505 0 0 0.18 0.18 {}
C {capa.sym} 200 580 0 0 {name=Cwp1n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 550 0 0 {name=l61 lab=p1n}
C {lab_pin.sym} 200 610 0 0 {name=l62 lab=vss}
T {wire load estimate, until drawn} 560 505 0 0 0.18 0.18 {}
C {capa.sym} 620 580 0 0 {name=Cwp1b m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 550 0 0 {name=l63 lab=p1b}
C {lab_pin.sym} 620 610 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MPDp20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l65 lab=p2i}
C {lab_pin.sym} 1020 580 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1060 550 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 580 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 580 0 0 {name=MNDp20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l69 lab=p2i}
C {lab_pin.sym} 1440 580 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1480 610 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1480 580 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 580 0 0 {name=MPDp21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 610 0 0 {name=l73 lab=p2b}
C {lab_pin.sym} 1860 580 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 1900 550 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1900 580 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 580 0 0 {name=MNDp21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 0 {name=l77 lab=p2b}
C {lab_pin.sym} 2280 580 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 2320 610 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2320 580 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MPDp22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l81 lab=p2n}
C {lab_pin.sym} 180 840 0 0 {name=l82 lab=p2i}
C {lab_pin.sym} 220 810 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 840 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MNDp22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l85 lab=p2n}
C {lab_pin.sym} 600 840 0 0 {name=l86 lab=p2i}
C {lab_pin.sym} 640 870 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 640 840 0 0 {name=l88 lab=vss}
T {wire load estimate, until drawn} 980 765 0 0 0.18 0.18 {}
C {capa.sym} 1040 840 0 0 {name=Cwp2n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 810 0 0 {name=l89 lab=p2n}
C {lab_pin.sym} 1040 870 0 0 {name=l90 lab=vss}
T {wire load estimate, until drawn} 1400 765 0 0 0.18 0.18 {}
C {capa.sym} 1460 840 0 0 {name=Cwp2b m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 810 0 0 {name=l91 lab=p2b}
C {lab_pin.sym} 1460 870 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 840 0 0 {name=MPDpreset0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l93 lab=preseti}
C {lab_pin.sym} 1860 840 0 0 {name=l94 lab=preset}
C {lab_pin.sym} 1900 810 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1900 840 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=MNDpreset0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 0 {name=l97 lab=preseti}
C {lab_pin.sym} 2280 840 0 0 {name=l98 lab=preset}
C {lab_pin.sym} 2320 870 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2320 840 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPDpreset1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l101 lab=presetb}
C {lab_pin.sym} 180 1100 0 0 {name=l102 lab=preset}
C {lab_pin.sym} 220 1070 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 220 1100 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1100 0 0 {name=MNDpreset1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l105 lab=presetb}
C {lab_pin.sym} 600 1100 0 0 {name=l106 lab=preset}
C {lab_pin.sym} 640 1130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 640 1100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MPDpreset2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l109 lab=presetn}
C {lab_pin.sym} 1020 1100 0 0 {name=l110 lab=preseti}
C {lab_pin.sym} 1060 1070 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1100 0 0 {name=MNDpreset2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l113 lab=presetn}
C {lab_pin.sym} 1440 1100 0 0 {name=l114 lab=preseti}
C {lab_pin.sym} 1480 1130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l116 lab=vss}
T {wire load estimate, until drawn} 1820 1025 0 0 0.18 0.18 {}
C {capa.sym} 1880 1100 0 0 {name=Cwpresetn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 1070 0 0 {name=l117 lab=presetn}
C {lab_pin.sym} 1880 1130 0 0 {name=l118 lab=vss}
T {wire load estimate, until drawn} 2240 1025 0 0 0.18 0.18 {}
C {capa.sym} 2300 1100 0 0 {name=Cwpresetb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 1070 0 0 {name=l119 lab=presetb}
C {lab_pin.sym} 2300 1130 0 0 {name=l120 lab=vss}
T {pt: Cs-Ch share, 250 ohm at ss_hot mid: 4 tau in 1.5 ns} 140 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=MNptvctrl l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l121 lab=vctrl}
C {lab_pin.sym} 180 1360 0 0 {name=l122 lab=ptn}
C {lab_pin.sym} 220 1390 0 0 {name=l123 lab=vs}
C {lab_pin.sym} 220 1360 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1360 0 0 {name=MPptvctrl l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1390 0 0 {name=l125 lab=vctrl}
C {lab_pin.sym} 600 1360 0 0 {name=l126 lab=ptb}
C {lab_pin.sym} 640 1330 0 0 {name=l127 lab=vs}
C {lab_pin.sym} 640 1360 0 0 {name=l128 lab=vdd}
T {half-size dummy} 980 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1360 0 0 {name=MNDptvs l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l129 lab=vs}
C {lab_pin.sym} 1020 1360 0 0 {name=l130 lab=ptb}
C {lab_pin.sym} 1060 1390 0 0 {name=l131 lab=vs}
C {lab_pin.sym} 1060 1360 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1360 0 0 {name=MPDptvs l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 0 {name=l133 lab=vs}
C {lab_pin.sym} 1440 1360 0 0 {name=l134 lab=ptn}
C {lab_pin.sym} 1480 1330 0 0 {name=l135 lab=vs}
C {lab_pin.sym} 1480 1360 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1360 0 0 {name=MNDptvctrl l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1330 0 0 {name=l137 lab=vctrl}
C {lab_pin.sym} 1860 1360 0 0 {name=l138 lab=ptb}
C {lab_pin.sym} 1900 1390 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 1900 1360 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1360 0 0 {name=MPDptvctrl l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 0 {name=l141 lab=vctrl}
C {lab_pin.sym} 2280 1360 0 0 {name=l142 lab=ptn}
C {lab_pin.sym} 2320 1330 0 0 {name=l143 lab=vctrl}
C {lab_pin.sym} 2320 1360 0 0 {name=l144 lab=vdd}
T {p1: Cf to vctrl, 400 ohm: 4 tau in 2 ns} 140 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1620 0 0 {name=MNp1cf l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l145 lab=cf}
C {lab_pin.sym} 180 1620 0 0 {name=l146 lab=p1n}
C {lab_pin.sym} 220 1650 0 0 {name=l147 lab=vctrl}
C {lab_pin.sym} 220 1620 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1620 0 0 {name=MPp1cf l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1650 0 0 {name=l149 lab=cf}
C {lab_pin.sym} 600 1620 0 0 {name=l150 lab=p1b}
C {lab_pin.sym} 640 1590 0 0 {name=l151 lab=vctrl}
C {lab_pin.sym} 640 1620 0 0 {name=l152 lab=vdd}
T {half-size dummy} 980 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1620 0 0 {name=MNDp1vctrl l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 1020 1620 0 0 {name=l154 lab=p1b}
C {lab_pin.sym} 1060 1650 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 1060 1620 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1620 0 0 {name=MPDp1vctrl l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1650 0 0 {name=l157 lab=vctrl}
C {lab_pin.sym} 1440 1620 0 0 {name=l158 lab=p1n}
C {lab_pin.sym} 1480 1590 0 0 {name=l159 lab=vctrl}
C {lab_pin.sym} 1480 1620 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1620 0 0 {name=MNDp1cf l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1590 0 0 {name=l161 lab=cf}
C {lab_pin.sym} 1860 1620 0 0 {name=l162 lab=p1b}
C {lab_pin.sym} 1900 1650 0 0 {name=l163 lab=cf}
C {lab_pin.sym} 1900 1620 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1620 0 0 {name=MPDp1cf l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1650 0 0 {name=l165 lab=cf}
C {lab_pin.sym} 2280 1620 0 0 {name=l166 lab=p1n}
C {lab_pin.sym} 2320 1590 0 0 {name=l167 lab=cf}
C {lab_pin.sym} 2320 1620 0 0 {name=l168 lab=vdd}
T {p2: Cf to Cc, 250 ohm: 4 tau in 2 ns} 140 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1880 0 0 {name=MNp2cc l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l169 lab=cc}
C {lab_pin.sym} 180 1880 0 0 {name=l170 lab=p2n}
C {lab_pin.sym} 220 1910 0 0 {name=l171 lab=cf}
C {lab_pin.sym} 220 1880 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1880 0 0 {name=MPp2cc l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1910 0 0 {name=l173 lab=cc}
C {lab_pin.sym} 600 1880 0 0 {name=l174 lab=p2b}
C {lab_pin.sym} 640 1850 0 0 {name=l175 lab=cf}
C {lab_pin.sym} 640 1880 0 0 {name=l176 lab=vdd}
T {half-size dummy} 980 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1880 0 0 {name=MNDp2cf l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 0 {name=l177 lab=cf}
C {lab_pin.sym} 1020 1880 0 0 {name=l178 lab=p2b}
C {lab_pin.sym} 1060 1910 0 0 {name=l179 lab=cf}
C {lab_pin.sym} 1060 1880 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1880 0 0 {name=MPDp2cf l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1910 0 0 {name=l181 lab=cf}
C {lab_pin.sym} 1440 1880 0 0 {name=l182 lab=p2n}
C {lab_pin.sym} 1480 1850 0 0 {name=l183 lab=cf}
C {lab_pin.sym} 1480 1880 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1880 0 0 {name=MNDp2cc l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1850 0 0 {name=l185 lab=cc}
C {lab_pin.sym} 1860 1880 0 0 {name=l186 lab=p2b}
C {lab_pin.sym} 1900 1910 0 0 {name=l187 lab=cc}
C {lab_pin.sym} 1900 1880 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1880 0 0 {name=MPDp2cc l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1910 0 0 {name=l189 lab=cc}
C {lab_pin.sym} 2280 1880 0 0 {name=l190 lab=p2n}
C {lab_pin.sym} 2320 1850 0 0 {name=l191 lab=cc}
C {lab_pin.sym} 2320 1880 0 0 {name=l192 lab=vdd}
T {preset ties every node to vpre} 140 2065 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2140 0 0 {name=MNpresetvs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l193 lab=vs}
C {lab_pin.sym} 180 2140 0 0 {name=l194 lab=presetn}
C {lab_pin.sym} 220 2170 0 0 {name=l195 lab=vpre}
C {lab_pin.sym} 220 2140 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2140 0 0 {name=MPpresetvs l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=l197 lab=vs}
C {lab_pin.sym} 600 2140 0 0 {name=l198 lab=presetb}
C {lab_pin.sym} 640 2110 0 0 {name=l199 lab=vpre}
C {lab_pin.sym} 640 2140 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2140 0 0 {name=MNpresetvctrl l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 1020 2140 0 0 {name=l202 lab=presetn}
C {lab_pin.sym} 1060 2170 0 0 {name=l203 lab=vpre}
C {lab_pin.sym} 1060 2140 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2140 0 0 {name=MPpresetvctrl l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2170 0 0 {name=l205 lab=vctrl}
C {lab_pin.sym} 1440 2140 0 0 {name=l206 lab=presetb}
C {lab_pin.sym} 1480 2110 0 0 {name=l207 lab=vpre}
C {lab_pin.sym} 1480 2140 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2140 0 0 {name=MNpresetcf l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2110 0 0 {name=l209 lab=cf}
C {lab_pin.sym} 1860 2140 0 0 {name=l210 lab=presetn}
C {lab_pin.sym} 1900 2170 0 0 {name=l211 lab=vpre}
C {lab_pin.sym} 1900 2140 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2140 0 0 {name=MPpresetcf l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 0 {name=l213 lab=cf}
C {lab_pin.sym} 2280 2140 0 0 {name=l214 lab=presetb}
C {lab_pin.sym} 2320 2110 0 0 {name=l215 lab=vpre}
C {lab_pin.sym} 2320 2140 0 0 {name=l216 lab=vdd}
T {Cc preset: 130 ohm, 96 pF settles in 100 ns} 140 2325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MNpresetcc l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l217 lab=cc}
C {lab_pin.sym} 180 2400 0 0 {name=l218 lab=presetn}
C {lab_pin.sym} 220 2430 0 0 {name=l219 lab=vpre}
C {lab_pin.sym} 220 2400 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2400 0 0 {name=MPpresetcc l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2430 0 0 {name=l221 lab=cc}
C {lab_pin.sym} 600 2400 0 0 {name=l222 lab=presetb}
C {lab_pin.sym} 640 2370 0 0 {name=l223 lab=vpre}
C {lab_pin.sym} 640 2400 0 0 {name=l224 lab=vdd}
