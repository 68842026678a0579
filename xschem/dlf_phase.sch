v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlf_phase: after the detector's reset (up and dn both low, ref high) a flip-flop starts a chain of RC delays; pt, p1, p2 are decoded between its taps; the chain's end resets the flip-flop and clears every tap at once. div is not needed: the reset marks both edges.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=dn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=pt}
C {opin.sym} -400 -100 0 0 {name=p6 lab=p1}
C {opin.sym} -400 -60 0 0 {name=p7 lab=p2}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NOR(up, dn): pmos 2u in series, nmos 0.5u; rises when the detector's reset ends} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=nn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=nud}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nud}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=nud}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mf1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=f1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {start flip-flop: TSPC clocked by nud, d = ref, so a reset that ends after ref falls starts nothing and the phases stay inside the cycle} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=f1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nud}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=fx}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mf3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=fx}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mf4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {rst (end of p2) blocks the precharge and pulls fy low: a pulse is enough, fy stays low until nud falls} 2060 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mf5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=f2}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=nud}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=fy}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mf6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=fy}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=fx}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=f3}
C {lab_pin.sym} 320 250 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mf7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=f3}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=nud}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Mf8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l45 lab=fy}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 920 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l48 lab=vss}
T {reset pull-down 1u} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mf9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=fy}
C {lab_pin.sym} 1220 280 0 0 {name=l51 lab=fqb}
C {lab_pin.sym} 1220 250 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mf10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=fqb}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=nud}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=f4}
C {lab_pin.sym} 1520 250 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Mf11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l57 lab=f4}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=fy}
C {lab_pin.sym} 1820 280 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=Mf12p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 250 0 0 {name=l62 lab=fqb}
C {lab_pin.sym} 2120 280 0 0 {name=l63 lab=q}
C {lab_pin.sym} 2120 250 0 0 {name=l64 lab=vdd}
T {q drives the first delay and gates the three outputs} 2060 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mf12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=q}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=fqb}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mf13p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l70 lab=q}
C {lab_pin.sym} 320 530 0 0 {name=l71 lab=clr}
C {lab_pin.sym} 320 500 0 0 {name=l72 lab=vdd}
T {clr = not q: holds every tap's RC node low while idle and clears them all at once after p2} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mf13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l73 lab=clr}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=q}
C {lab_pin.sym} 620 530 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Me1ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l78 lab=q}
C {lab_pin.sym} 920 530 0 0 {name=l79 lab=e1ab}
C {lab_pin.sym} 920 500 0 0 {name=l80 lab=vdd}
T {delay 1 (pt length): input inverter} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Me1an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=e1ab}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1220 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Me1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l86 lab=e1ab}
C {lab_pin.sym} 1520 530 0 0 {name=l87 lab=e1m}
C {lab_pin.sym} 1520 500 0 0 {name=l88 lab=vdd}
T {charges the node through R: 2u, small beside R} 1460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=Re1 w=0.5e-6 l=13e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1800 470 0 0 {name=l89 lab=e1m}
C {lab_pin.sym} 1800 530 0 0 {name=l90 lab=e1n}
T {R = rppd 0.5u x 13u, about 6.9 kohm: RC sets the delay (passives spread +/-10%)} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=Ce1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l91 lab=e1n}
C {lab_pin.sym} 2100 530 0 0 {name=l92 lab=vss}
T {C = cmim 8.2u x 8.2u, about 101 fF} 2060 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Me1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l93 lab=e1n}
C {lab_pin.sym} -20 750 0 0 {name=l94 lab=e1ab}
C {lab_pin.sym} 20 780 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l96 lab=vss}
T {discharges the node when the input falls: 2u} -40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Me1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l97 lab=e1n}
C {lab_pin.sym} 280 750 0 0 {name=l98 lab=clr}
C {lab_pin.sym} 320 780 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=l100 lab=vss}
T {clear: 2u, all nodes at once after p2} 260 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Me1bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l102 lab=e1n}
C {lab_pin.sym} 620 780 0 0 {name=l103 lab=e1yb}
C {lab_pin.sym} 620 750 0 0 {name=l104 lab=vdd}
T {threshold near vdd/2 (wp 2.4 wn): delay about RC ln 2 plus four gate delays} 560 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Me1bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l105 lab=e1yb}
C {lab_pin.sym} 880 750 0 0 {name=l106 lab=e1n}
C {lab_pin.sym} 920 780 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Me1cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l110 lab=e1yb}
C {lab_pin.sym} 1220 780 0 0 {name=l111 lab=e1y}
C {lab_pin.sym} 1220 750 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=Me1cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l113 lab=e1y}
C {lab_pin.sym} 1480 750 0 0 {name=l114 lab=e1yb}
C {lab_pin.sym} 1520 780 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 750 0 0 {name=l116 lab=vss}
C {capa.sym} 1800 750 0 0 {name=Cwe1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 720 0 0 {name=l117 lab=e1y}
C {lab_pin.sym} 1800 780 0 0 {name=l118 lab=vss}
T {wire load estimate, until drawn} 1760 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=Me2ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2080 750 0 0 {name=l120 lab=e1y}
C {lab_pin.sym} 2120 780 0 0 {name=l121 lab=e2ab}
C {lab_pin.sym} 2120 750 0 0 {name=l122 lab=vdd}
T {delay 2 (gap pt to p1): input inverter} 2060 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Me2an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=e2ab}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=e1y}
C {lab_pin.sym} 20 1030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Me2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=e2ab}
C {lab_pin.sym} 320 1030 0 0 {name=l129 lab=e2m}
C {lab_pin.sym} 320 1000 0 0 {name=l130 lab=vdd}
T {charges the node through R: 2u, small beside R} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=Re2 w=0.5e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 970 0 0 {name=l131 lab=e2m}
C {lab_pin.sym} 600 1030 0 0 {name=l132 lab=e2n}
T {R = rppd 0.5u x 5u, about 2.7 kohm: RC sets the delay (passives spread +/-10%)} 560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=Ce2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l133 lab=e2n}
C {lab_pin.sym} 900 1030 0 0 {name=l134 lab=vss}
T {C = cmim 4.0u x 4.0u, about 24 fF} 860 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Me2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l135 lab=e2n}
C {lab_pin.sym} 1180 1000 0 0 {name=l136 lab=e2ab}
C {lab_pin.sym} 1220 1030 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l138 lab=vss}
T {discharges the node when the input falls: 2u} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Me2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l139 lab=e2n}
C {lab_pin.sym} 1480 1000 0 0 {name=l140 lab=clr}
C {lab_pin.sym} 1520 1030 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l142 lab=vss}
T {clear: 2u, all nodes at once after p2} 1460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=Me2bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l144 lab=e2n}
C {lab_pin.sym} 1820 1030 0 0 {name=l145 lab=e2yb}
C {lab_pin.sym} 1820 1000 0 0 {name=l146 lab=vdd}
T {threshold near vdd/2 (wp 2.4 wn): delay about RC ln 2 plus four gate delays} 1760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=Me2bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l147 lab=e2yb}
C {lab_pin.sym} 2080 1000 0 0 {name=l148 lab=e2n}
C {lab_pin.sym} 2120 1030 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=Me2cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l152 lab=e2yb}
C {lab_pin.sym} 20 1280 0 0 {name=l153 lab=e2y}
C {lab_pin.sym} 20 1250 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Me2cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l155 lab=e2y}
C {lab_pin.sym} 280 1250 0 0 {name=l156 lab=e2yb}
C {lab_pin.sym} 320 1280 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 320 1250 0 0 {name=l158 lab=vss}
C {capa.sym} 600 1250 0 0 {name=Cwe2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1220 0 0 {name=l159 lab=e2y}
C {lab_pin.sym} 600 1280 0 0 {name=l160 lab=vss}
T {wire load estimate, until drawn} 560 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=Me3ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 880 1250 0 0 {name=l162 lab=e2y}
C {lab_pin.sym} 920 1280 0 0 {name=l163 lab=e3ab}
C {lab_pin.sym} 920 1250 0 0 {name=l164 lab=vdd}
T {delay 3 (p1 length): input inverter} 860 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=Me3an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l165 lab=e3ab}
C {lab_pin.sym} 1180 1250 0 0 {name=l166 lab=e2y}
C {lab_pin.sym} 1220 1280 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 1250 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Me3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1480 1250 0 0 {name=l170 lab=e3ab}
C {lab_pin.sym} 1520 1280 0 0 {name=l171 lab=e3m}
C {lab_pin.sym} 1520 1250 0 0 {name=l172 lab=vdd}
T {charges the node through R: 2u, small beside R} 1460 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1250 0 0 {name=Re3 w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1800 1220 0 0 {name=l173 lab=e3m}
C {lab_pin.sym} 1800 1280 0 0 {name=l174 lab=e3n}
T {R = rppd 0.5u x 20u, about 10.5 kohm: RC sets the delay (passives spread +/-10%)} 1760 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1250 0 0 {name=Ce3 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l175 lab=e3n}
C {lab_pin.sym} 2100 1280 0 0 {name=l176 lab=vss}
T {C = cmim 8.2u x 8.2u, about 101 fF} 2060 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Me3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l177 lab=e3n}
C {lab_pin.sym} -20 1500 0 0 {name=l178 lab=e3ab}
C {lab_pin.sym} 20 1530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l180 lab=vss}
T {discharges the node when the input falls: 2u} -40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=Me3c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l181 lab=e3n}
C {lab_pin.sym} 280 1500 0 0 {name=l182 lab=clr}
C {lab_pin.sym} 320 1530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l184 lab=vss}
T {clear: 2u, all nodes at once after p2} 260 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Me3bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l186 lab=e3n}
C {lab_pin.sym} 620 1530 0 0 {name=l187 lab=e3yb}
C {lab_pin.sym} 620 1500 0 0 {name=l188 lab=vdd}
T {threshold near vdd/2 (wp 2.4 wn): delay about RC ln 2 plus four gate delays} 560 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=Me3bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l189 lab=e3yb}
C {lab_pin.sym} 880 1500 0 0 {name=l190 lab=e3n}
C {lab_pin.sym} 920 1530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Me3cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l194 lab=e3yb}
C {lab_pin.sym} 1220 1530 0 0 {name=l195 lab=e3y}
C {lab_pin.sym} 1220 1500 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Me3cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l197 lab=e3y}
C {lab_pin.sym} 1480 1500 0 0 {name=l198 lab=e3yb}
C {lab_pin.sym} 1520 1530 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l200 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=Cwe3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1470 0 0 {name=l201 lab=e3y}
C {lab_pin.sym} 1800 1530 0 0 {name=l202 lab=vss}
T {wire load estimate, until drawn} 1760 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=Me4ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2080 1500 0 0 {name=l204 lab=e3y}
C {lab_pin.sym} 2120 1530 0 0 {name=l205 lab=e4ab}
C {lab_pin.sym} 2120 1500 0 0 {name=l206 lab=vdd}
T {delay 4 (gap p1 to p2): input inverter} 2060 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=Me4an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l207 lab=e4ab}
C {lab_pin.sym} -20 1750 0 0 {name=l208 lab=e3y}
C {lab_pin.sym} 20 1780 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=Me4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 280 1750 0 0 {name=l212 lab=e4ab}
C {lab_pin.sym} 320 1780 0 0 {name=l213 lab=e4m}
C {lab_pin.sym} 320 1750 0 0 {name=l214 lab=vdd}
T {charges the node through R: 2u, small beside R} 260 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1750 0 0 {name=Re4 w=0.5e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 1720 0 0 {name=l215 lab=e4m}
C {lab_pin.sym} 600 1780 0 0 {name=l216 lab=e4n}
T {R = rppd 0.5u x 5u, about 2.7 kohm: RC sets the delay (passives spread +/-10%)} 560 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1750 0 0 {name=Ce4 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=l217 lab=e4n}
C {lab_pin.sym} 900 1780 0 0 {name=l218 lab=vss}
T {C = cmim 4.0u x 4.0u, about 24 fF} 860 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=Me4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l219 lab=e4n}
C {lab_pin.sym} 1180 1750 0 0 {name=l220 lab=e4ab}
C {lab_pin.sym} 1220 1780 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l222 lab=vss}
T {discharges the node when the input falls: 2u} 1160 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=Me4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l223 lab=e4n}
C {lab_pin.sym} 1480 1750 0 0 {name=l224 lab=clr}
C {lab_pin.sym} 1520 1780 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l226 lab=vss}
T {clear: 2u, all nodes at once after p2} 1460 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=Me4bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1780 1750 0 0 {name=l228 lab=e4n}
C {lab_pin.sym} 1820 1780 0 0 {name=l229 lab=e4yb}
C {lab_pin.sym} 1820 1750 0 0 {name=l230 lab=vdd}
T {threshold near vdd/2 (wp 2.4 wn): delay about RC ln 2 plus four gate delays} 1760 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1750 0 0 {name=Me4bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 0 {name=l231 lab=e4yb}
C {lab_pin.sym} 2080 1750 0 0 {name=l232 lab=e4n}
C {lab_pin.sym} 2120 1780 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2120 1750 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Me4cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l236 lab=e4yb}
C {lab_pin.sym} 20 2030 0 0 {name=l237 lab=e4y}
C {lab_pin.sym} 20 2000 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=Me4cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l239 lab=e4y}
C {lab_pin.sym} 280 2000 0 0 {name=l240 lab=e4yb}
C {lab_pin.sym} 320 2030 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l242 lab=vss}
C {capa.sym} 600 2000 0 0 {name=Cwe4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1970 0 0 {name=l243 lab=e4y}
C {lab_pin.sym} 600 2030 0 0 {name=l244 lab=vss}
T {wire load estimate, until drawn} 560 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=Me5ap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 880 2000 0 0 {name=l246 lab=e4y}
C {lab_pin.sym} 920 2030 0 0 {name=l247 lab=e5ab}
C {lab_pin.sym} 920 2000 0 0 {name=l248 lab=vdd}
T {delay 5 (p2 length): input inverter} 860 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=Me5an l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l249 lab=e5ab}
C {lab_pin.sym} 1180 2000 0 0 {name=l250 lab=e4y}
C {lab_pin.sym} 1220 2030 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=Me5p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1480 2000 0 0 {name=l254 lab=e5ab}
C {lab_pin.sym} 1520 2030 0 0 {name=l255 lab=e5m}
C {lab_pin.sym} 1520 2000 0 0 {name=l256 lab=vdd}
T {charges the node through R: 2u, small beside R} 1460 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 2000 0 0 {name=Re5 w=0.5e-6 l=19e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1800 1970 0 0 {name=l257 lab=e5m}
C {lab_pin.sym} 1800 2030 0 0 {name=l258 lab=e5n}
T {R = rppd 0.5u x 19u, about 10.0 kohm: RC sets the delay (passives spread +/-10%)} 1760 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=Ce5 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l259 lab=e5n}
C {lab_pin.sym} 2100 2030 0 0 {name=l260 lab=vss}
T {C = cmim 8.2u x 8.2u, about 101 fF} 2060 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=Me5n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l261 lab=e5n}
C {lab_pin.sym} -20 2250 0 0 {name=l262 lab=e5ab}
C {lab_pin.sym} 20 2280 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 20 2250 0 0 {name=l264 lab=vss}
T {discharges the node when the input falls: 2u} -40 2295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2250 0 0 {name=Me5c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 0 {name=l265 lab=e5n}
C {lab_pin.sym} 280 2250 0 0 {name=l266 lab=clr}
C {lab_pin.sym} 320 2280 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 320 2250 0 0 {name=l268 lab=vss}
T {clear: 2u, all nodes at once after p2} 260 2295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=Me5bp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 580 2250 0 0 {name=l270 lab=e5n}
C {lab_pin.sym} 620 2280 0 0 {name=l271 lab=e5yb}
C {lab_pin.sym} 620 2250 0 0 {name=l272 lab=vdd}
T {threshold near vdd/2 (wp 2.4 wn): delay about RC ln 2 plus four gate delays} 560 2295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2250 0 0 {name=Me5bn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l273 lab=e5yb}
C {lab_pin.sym} 880 2250 0 0 {name=l274 lab=e5n}
C {lab_pin.sym} 920 2280 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 920 2250 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=Me5cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1180 2250 0 0 {name=l278 lab=e5yb}
C {lab_pin.sym} 1220 2280 0 0 {name=l279 lab=e5y}
C {lab_pin.sym} 1220 2250 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2250 0 0 {name=Me5cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 0 {name=l281 lab=e5y}
C {lab_pin.sym} 1480 2250 0 0 {name=l282 lab=e5yb}
C {lab_pin.sym} 1520 2280 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1520 2250 0 0 {name=l284 lab=vss}
C {capa.sym} 1800 2250 0 0 {name=Cwe5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2220 0 0 {name=l285 lab=e5y}
C {lab_pin.sym} 1800 2280 0 0 {name=l286 lab=vss}
T {wire load estimate, until drawn} 1760 2295 0 0 0.2 0.2 {}
C {capa.sym} 2100 2250 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2220 0 0 {name=l287 lab=rst}
C {lab_pin.sym} 2100 2280 0 0 {name=l288 lab=vss}
T {wire load estimate, until drawn} 2060 2295 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2470 0 0 {name=l289 lab=nud}
C {lab_pin.sym} 0 2530 0 0 {name=l290 lab=vss}
T {wire load estimate, until drawn} -40 2545 0 0 0.2 0.2 {}
C {capa.sym} 300 2500 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2470 0 0 {name=l291 lab=q}
C {lab_pin.sym} 300 2530 0 0 {name=l292 lab=vss}
T {wire load estimate, until drawn} 260 2545 0 0 0.2 0.2 {}
C {capa.sym} 600 2500 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2470 0 0 {name=l293 lab=clr}
C {lab_pin.sym} 600 2530 0 0 {name=l294 lab=vss}
T {wire load estimate, until drawn} 560 2545 0 0 0.2 0.2 {}
C {capa.sym} 900 2500 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2470 0 0 {name=l295 lab=fy}
C {lab_pin.sym} 900 2530 0 0 {name=l296 lab=vss}
T {wire load estimate, until drawn} 860 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=Mr1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1180 2500 0 0 {name=l298 lab=e5yb}
C {lab_pin.sym} 1220 2530 0 0 {name=l299 lab=rst}
C {lab_pin.sym} 1220 2500 0 0 {name=l300 lab=vdd}
T {rst = end of p2 (tap 5 up)} 1160 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=Mr1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 0 {name=l301 lab=rst}
C {lab_pin.sym} 1480 2500 0 0 {name=l302 lab=e5yb}
C {lab_pin.sym} 1520 2530 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1520 2500 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2500 0 0 {name=Mptp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1780 2500 0 0 {name=l306 lab=nud}
C {lab_pin.sym} 1820 2530 0 0 {name=l307 lab=pt_n}
C {lab_pin.sym} 1820 2500 0 0 {name=l308 lab=vdd}
T {pt = q and not tap1 and nud: starts a flip-flop and a gate delay after up and dn fall (the guard), never while up or dn is high} 1760 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2500 0 0 {name=Mptp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 2080 2500 0 0 {name=l310 lab=q}
C {lab_pin.sym} 2120 2530 0 0 {name=l311 lab=pt_n}
C {lab_pin.sym} 2120 2500 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=Mptp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2720 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} -20 2750 0 0 {name=l314 lab=e1yb}
C {lab_pin.sym} 20 2780 0 0 {name=l315 lab=pt_n}
C {lab_pin.sym} 20 2750 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2750 0 0 {name=Mptn0 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2720 0 0 {name=l317 lab=pt_n}
C {lab_pin.sym} 280 2750 0 0 {name=l318 lab=nud}
C {lab_pin.sym} 320 2780 0 0 {name=l319 lab=pt_s0}
C {lab_pin.sym} 320 2750 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2750 0 0 {name=Mptn1 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=l321 lab=pt_s0}
C {lab_pin.sym} 580 2750 0 0 {name=l322 lab=q}
C {lab_pin.sym} 620 2780 0 0 {name=l323 lab=pt_s1}
C {lab_pin.sym} 620 2750 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2750 0 0 {name=Mptn2 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2720 0 0 {name=l325 lab=pt_s1}
C {lab_pin.sym} 880 2750 0 0 {name=l326 lab=e1yb}
C {lab_pin.sym} 920 2780 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 920 2750 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2750 0 0 {name=Mptop l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1180 2750 0 0 {name=l330 lab=pt_n}
C {lab_pin.sym} 1220 2780 0 0 {name=l331 lab=pt}
C {lab_pin.sym} 1220 2750 0 0 {name=l332 lab=vdd}
T {output inverter 1.5u/3u: 50 fF of switch gates in about 40 ps} 1160 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2750 0 0 {name=Mpton l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 0 0 {name=l333 lab=pt}
C {lab_pin.sym} 1480 2750 0 0 {name=l334 lab=pt_n}
C {lab_pin.sym} 1520 2780 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1520 2750 0 0 {name=l336 lab=vss}
C {capa.sym} 1800 2750 0 0 {name=Cwpt m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2720 0 0 {name=l337 lab=pt}
C {lab_pin.sym} 1800 2780 0 0 {name=l338 lab=vss}
T {wire load estimate, until drawn} 1760 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2750 0 0 {name=Mp1p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2720 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2080 2750 0 0 {name=l340 lab=e2y}
C {lab_pin.sym} 2120 2780 0 0 {name=l341 lab=p1_n}
C {lab_pin.sym} 2120 2750 0 0 {name=l342 lab=vdd}
T {p1 = tap2 and not tap3 and q} 2060 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Mp1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l344 lab=e3yb}
C {lab_pin.sym} 20 3030 0 0 {name=l345 lab=p1_n}
C {lab_pin.sym} 20 3000 0 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=Mp1p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 280 3000 0 0 {name=l348 lab=q}
C {lab_pin.sym} 320 3030 0 0 {name=l349 lab=p1_n}
C {lab_pin.sym} 320 3000 0 0 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=Mp1n0 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l351 lab=p1_n}
C {lab_pin.sym} 580 3000 0 0 {name=l352 lab=e2y}
C {lab_pin.sym} 620 3030 0 0 {name=l353 lab=p1_s0}
C {lab_pin.sym} 620 3000 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=Mp1n1 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l355 lab=p1_s0}
C {lab_pin.sym} 880 3000 0 0 {name=l356 lab=e3yb}
C {lab_pin.sym} 920 3030 0 0 {name=l357 lab=p1_s1}
C {lab_pin.sym} 920 3000 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Mp1n2 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l359 lab=p1_s1}
C {lab_pin.sym} 1180 3000 0 0 {name=l360 lab=q}
C {lab_pin.sym} 1220 3030 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=Mp1op l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1480 3000 0 0 {name=l364 lab=p1_n}
C {lab_pin.sym} 1520 3030 0 0 {name=l365 lab=p1}
C {lab_pin.sym} 1520 3000 0 0 {name=l366 lab=vdd}
T {output inverter 1.5u/3u: 50 fF of switch gates in about 40 ps} 1460 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3000 0 0 {name=Mp1on l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 0 {name=l367 lab=p1}
C {lab_pin.sym} 1780 3000 0 0 {name=l368 lab=p1_n}
C {lab_pin.sym} 1820 3030 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1820 3000 0 0 {name=l370 lab=vss}
C {capa.sym} 2100 3000 0 0 {name=Cwp1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2970 0 0 {name=l371 lab=p1}
C {lab_pin.sym} 2100 3030 0 0 {name=l372 lab=vss}
T {wire load estimate, until drawn} 2060 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3250 0 0 {name=Mp2p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3220 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} -20 3250 0 0 {name=l374 lab=e4y}
C {lab_pin.sym} 20 3280 0 0 {name=l375 lab=p2_n}
C {lab_pin.sym} 20 3250 0 0 {name=l376 lab=vdd}
T {p2 = tap4 and not tap5 and q (q gating keeps the outputs low while the taps clear)} -40 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3250 0 0 {name=Mp2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3220 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 280 3250 0 0 {name=l378 lab=e5yb}
C {lab_pin.sym} 320 3280 0 0 {name=l379 lab=p2_n}
C {lab_pin.sym} 320 3250 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3250 0 0 {name=Mp2p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3220 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 580 3250 0 0 {name=l382 lab=q}
C {lab_pin.sym} 620 3280 0 0 {name=l383 lab=p2_n}
C {lab_pin.sym} 620 3250 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3250 0 0 {name=Mp2n0 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3220 0 0 {name=l385 lab=p2_n}
C {lab_pin.sym} 880 3250 0 0 {name=l386 lab=e4y}
C {lab_pin.sym} 920 3280 0 0 {name=l387 lab=p2_s0}
C {lab_pin.sym} 920 3250 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3250 0 0 {name=Mp2n1 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3220 0 0 {name=l389 lab=p2_s0}
C {lab_pin.sym} 1180 3250 0 0 {name=l390 lab=e5yb}
C {lab_pin.sym} 1220 3280 0 0 {name=l391 lab=p2_s1}
C {lab_pin.sym} 1220 3250 0 0 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3250 0 0 {name=Mp2n2 l=0.13u w=1.7999999999999998u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3220 0 0 {name=l393 lab=p2_s1}
C {lab_pin.sym} 1480 3250 0 0 {name=l394 lab=q}
C {lab_pin.sym} 1520 3280 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1520 3250 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3250 0 0 {name=Mp2op l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3220 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 1780 3250 0 0 {name=l398 lab=p2_n}
C {lab_pin.sym} 1820 3280 0 0 {name=l399 lab=p2}
C {lab_pin.sym} 1820 3250 0 0 {name=l400 lab=vdd}
T {output inverter 1.5u/3u: 50 fF of switch gates in about 40 ps} 1760 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3250 0 0 {name=Mp2on l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3220 0 0 {name=l401 lab=p2}
C {lab_pin.sym} 2080 3250 0 0 {name=l402 lab=p2_n}
C {lab_pin.sym} 2120 3280 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 2120 3250 0 0 {name=l404 lab=vss}
C {capa.sym} 0 3500 0 0 {name=Cwp2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3470 0 0 {name=l405 lab=p2}
C {lab_pin.sym} 0 3530 0 0 {name=l406 lab=vss}
T {wire load estimate, until drawn} -40 3545 0 0 0.2 0.2 {}
