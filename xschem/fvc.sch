v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvc: frequency-to-voltage converter, ifvc source into vs, div one-shot sink, ref-fired replica servo (DR-3, DR-4)} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=div}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ifvc}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=run}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vs}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ifvc}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ifvc}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {MNF: ifvc diode (1.5 uA at code 16), long for matching} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ifvc}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {MNM: 1:1 to the pmos diode} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 lab=pbs}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {MPE0: always-on switch: the diode sees the en switches' drop} 980 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPD l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1480 -30 0 0 {name=l15 lab=pbs}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vdd}
T {MPD: pmos diode, gate pb for the sources and the tail; 6u/6u as the sources it sets} 1400 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MENP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1900 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vdd}
T {MENP: enb for the replica's source switch} 1820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=MRNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -270 0 0 {name=l401 lab=runb}
C {lab_pin.sym} 1860 -300 0 0 {name=l402 lab=run}
C {lab_pin.sym} 1900 -330 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1900 -300 0 0 {name=l404 lab=vdd}
T {MRNP: runb for the main source switch} 1820 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MRNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 0 {name=l405 lab=runb}
C {lab_pin.sym} 2280 -300 0 0 {name=l406 lab=run}
C {lab_pin.sym} 2320 -270 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2320 -300 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=runb}
C {lab_pin.sym} 2740 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=vdd}
T {MPE1: run switch of the main source} 2660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 0 0 0 {name=MPS1 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 30 0 0 {name=l29 lab=vs}
C {lab_pin.sym} 3120 0 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 3160 -30 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 3160 0 0 0 {name=l32 lab=vdd}
T {MPS1: main source ifvc into vs, on while run; 6u/6u (36 um2) for about 0.35 % of ifvc (1 sigma) against MPS2} 3080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vdd}
T {MPE2: en switch of the replica source (en low holds the servo)} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=MPS2 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l37 lab=vr}
C {lab_pin.sym} 600 300 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 640 270 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 640 300 0 0 {name=l40 lab=vdd}
T {MPS2: replica source ifvc into vr (held at vs); same as MPS1} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MNK1 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l41 lab=k1}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=vsrv}
C {lab_pin.sym} 1060 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l44 lab=vss}
T {MNK1: main sink Isink, gate from the servo; 6u/8u (48 um2) at W/L 0.75 for about 0.45 % of Isink against MNK2, saturated down to vs 0.4 V} 980 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=MNW1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l45 lab=vs}
C {lab_pin.sym} 1440 300 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1480 330 0 0 {name=l47 lab=k1}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=vss}
T {MNW1: main sink switch, div one-shot; 2u/0.5u: its threshold sets the sink's drain during the pulse, and at 1 um2 its spread (3.9 mV) moves the charge of that node by under 0.5 % of Isink tpi} 1400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 300 0 0 {name=MNK2 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l49 lab=k2}
C {lab_pin.sym} 1860 300 0 0 {name=l50 lab=vsrv}
C {lab_pin.sym} 1900 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l52 lab=vss}
T {MNK2: replica sink, same as MNK1} 1820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MNW2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l53 lab=vr}
C {lab_pin.sym} 2280 300 0 0 {name=l54 lab=pr}
C {lab_pin.sym} 2320 330 0 0 {name=l55 lab=k2}
C {lab_pin.sym} 2320 300 0 0 {name=l56 lab=vss}
T {MNW2: replica sink switch, ref one-shot; as MNW1} 2240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 300 0 0 {name=MDA1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 330 0 0 {name=l57 lab=Dc1}
C {lab_pin.sym} 2700 300 0 0 {name=l58 lab=div}
C {lab_pin.sym} 2740 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2740 300 0 0 {name=l60 lab=vdd}
T {MDA1P: div one-shot: edge-pulse delay, L = 0.5u for about 70 ps a stage} 2660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 300 0 0 {name=MDA1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 270 0 0 {name=l61 lab=Dc1}
C {lab_pin.sym} 3120 300 0 0 {name=l62 lab=div}
C {lab_pin.sym} 3160 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3160 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MDA2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=Dc2}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=Dc1}
C {lab_pin.sym} 220 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vdd}
T {MDA2P: inverter} 140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MDA2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l69 lab=Dc2}
C {lab_pin.sym} 600 600 0 0 {name=l70 lab=Dc1}
C {lab_pin.sym} 640 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MDA3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l73 lab=Dckdn}
C {lab_pin.sym} 1020 600 0 0 {name=l74 lab=Dc2}
C {lab_pin.sym} 1060 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l76 lab=vdd}
T {MDA3P: inverter} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MDA3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l77 lab=Dckdn}
C {lab_pin.sym} 1440 600 0 0 {name=l78 lab=Dc2}
C {lab_pin.sym} 1480 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MDSP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l81 lab=Dsetb}
C {lab_pin.sym} 1860 600 0 0 {name=l82 lab=div}
C {lab_pin.sym} 1900 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l84 lab=vdd}
T {MDSP0: set pulse: clk high and its delayed inverse still high; run gates it} 1820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MDSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l85 lab=Dsetb}
C {lab_pin.sym} 2280 600 0 0 {name=l86 lab=Dckdn}
C {lab_pin.sym} 2320 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 600 0 0 {name=MDSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 630 0 0 {name=l89 lab=Dsetb}
C {lab_pin.sym} 2700 600 0 0 {name=l90 lab=run}
C {lab_pin.sym} 2740 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2740 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 600 0 0 {name=MDSN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 570 0 0 {name=l93 lab=Dsetb}
C {lab_pin.sym} 3120 600 0 0 {name=l94 lab=div}
C {lab_pin.sym} 3160 630 0 0 {name=l95 lab=DS_s0}
C {lab_pin.sym} 3160 600 0 0 {name=l96 lab=vss}
T {MDSN0: series nmos, widened by the stack} 3080 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MDSN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l97 lab=DS_s0}
C {lab_pin.sym} 180 900 0 0 {name=l98 lab=Dckdn}
C {lab_pin.sym} 220 930 0 0 {name=l99 lab=DS_s1}
C {lab_pin.sym} 220 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=MDSN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l101 lab=DS_s1}
C {lab_pin.sym} 600 900 0 0 {name=l102 lab=run}
C {lab_pin.sym} 640 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 640 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MDL1P0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l105 lab=Dq}
C {lab_pin.sym} 1020 900 0 0 {name=l106 lab=Dsetb}
C {lab_pin.sym} 1060 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 900 0 0 {name=l108 lab=vdd}
T {MDL1P0: latch, set side} 980 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 900 0 0 {name=MDL1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l109 lab=Dq}
C {lab_pin.sym} 1440 900 0 0 {name=l110 lab=Dqb}
C {lab_pin.sym} 1480 870 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 900 0 0 {name=MDL1N0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l113 lab=Dq}
C {lab_pin.sym} 1860 900 0 0 {name=l114 lab=Dsetb}
C {lab_pin.sym} 1900 930 0 0 {name=l115 lab=DL1_s0}
C {lab_pin.sym} 1900 900 0 0 {name=l116 lab=vss}
T {MDL1N0: series nmos, widened by the stack} 1820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MDL1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l117 lab=DL1_s0}
C {lab_pin.sym} 2280 900 0 0 {name=l118 lab=Dqb}
C {lab_pin.sym} 2320 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2320 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 900 0 0 {name=MDL2P0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 930 0 0 {name=l121 lab=Dqb}
C {lab_pin.sym} 2700 900 0 0 {name=l122 lab=Drstb}
C {lab_pin.sym} 2740 870 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2740 900 0 0 {name=l124 lab=vdd}
T {MDL2P0: latch, reset side} 2660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 900 0 0 {name=MDL2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 930 0 0 {name=l125 lab=Dqb}
C {lab_pin.sym} 3120 900 0 0 {name=l126 lab=Dq}
C {lab_pin.sym} 3160 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3160 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MDL2N0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l129 lab=Dqb}
C {lab_pin.sym} 180 1200 0 0 {name=l130 lab=Drstb}
C {lab_pin.sym} 220 1230 0 0 {name=l131 lab=DL2_s0}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=vss}
T {MDL2N0: series nmos, widened by the stack} 140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MDL2N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l133 lab=DL2_s0}
C {lab_pin.sym} 600 1200 0 0 {name=l134 lab=Dq}
C {lab_pin.sym} 640 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 640 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MDD1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l137 lab=Ddn1}
C {lab_pin.sym} 1020 1200 0 0 {name=l138 lab=Dq}
C {lab_pin.sym} 1060 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l140 lab=vdd}
T {MDD1P: drives the RC, twice minimum so its on-resistance is under a tenth of ROSD} 980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MDD1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l141 lab=Ddn1}
C {lab_pin.sym} 1440 1200 0 0 {name=l142 lab=Dq}
C {lab_pin.sym} 1480 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 1880 1200 0 0 {name=ROSD w=1e-6 l=60e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1880 1170 0 0 {name=l145 lab=Ddn1}
C {lab_pin.sym} 1880 1230 0 0 {name=l146 lab=Drc}
T {ROSD: rppd about 15.6 kohm, 1 um wide for matching: RC about 2.2 ns with COSD and the threshold gates} 1820 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1200 0 0 {name=COSD model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 0 {name=l147 lab=Drc}
C {lab_pin.sym} 2300 1230 0 0 {name=l148 lab=vss}
T {COSD: cmim 52 fF, with about 50 fF of the threshold gates: tpi about 2 ns} 2240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=MDD2P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1230 0 0 {name=l149 lab=Dqd}
C {lab_pin.sym} 2700 1200 0 0 {name=l150 lab=Drc}
C {lab_pin.sym} 2740 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2740 1200 0 0 {name=l152 lab=vdd}
T {MDD2P: threshold of the RC ramp, with MDD2N 2u/1u: long for about 1.5 mV of threshold spread (0.4 % of tpi)} 2660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1200 0 0 {name=MDD2N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1170 0 0 {name=l153 lab=Dqd}
C {lab_pin.sym} 3120 1200 0 0 {name=l154 lab=Drc}
C {lab_pin.sym} 3160 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3160 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MDD3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l157 lab=Drstb}
C {lab_pin.sym} 180 1500 0 0 {name=l158 lab=Dqd}
C {lab_pin.sym} 220 1470 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l160 lab=vdd}
T {MDD3P: reset, active low} 140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1500 0 0 {name=MDD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1470 0 0 {name=l161 lab=Drstb}
C {lab_pin.sym} 600 1500 0 0 {name=l162 lab=Dqd}
C {lab_pin.sym} 640 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 640 1500 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MDB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l165 lab=Dqn}
C {lab_pin.sym} 1020 1500 0 0 {name=l166 lab=Dq}
C {lab_pin.sym} 1060 1470 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1060 1500 0 0 {name=l168 lab=vdd}
T {MDB1P: output buffer, twice minimum: it also drives the keep-alive switch} 980 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1500 0 0 {name=MDB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 0 {name=l169 lab=Dqn}
C {lab_pin.sym} 1440 1500 0 0 {name=l170 lab=Dq}
C {lab_pin.sym} 1480 1530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1500 0 0 {name=MDB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 0 {name=l173 lab=pd}
C {lab_pin.sym} 1860 1500 0 0 {name=l174 lab=Dqn}
C {lab_pin.sym} 1900 1470 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1900 1500 0 0 {name=l176 lab=vdd}
T {MDB2P: drives the sink switch} 1820 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1500 0 0 {name=MDB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 0 {name=l177 lab=pd}
C {lab_pin.sym} 2280 1500 0 0 {name=l178 lab=Dqn}
C {lab_pin.sym} 2320 1530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2320 1500 0 0 {name=l180 lab=vss}
C {capa.sym} 2720 1500 0 0 {name=CwD m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2720 1470 0 0 {name=l181 lab=pd}
C {lab_pin.sym} 2720 1530 0 0 {name=l182 lab=vss}
T {CwD: wire load estimate, until drawn} 2660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1500 0 0 {name=MRA1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1530 0 0 {name=l183 lab=Rc1}
C {lab_pin.sym} 3120 1500 0 0 {name=l184 lab=ref}
C {lab_pin.sym} 3160 1470 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 3160 1500 0 0 {name=l186 lab=vdd}
T {MRA1P: ref one-shot (replica), drawn as the div one: edge-pulse delay, L = 0.5u for about 70 ps a stage} 3080 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MRA1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l187 lab=Rc1}
C {lab_pin.sym} 180 1800 0 0 {name=l188 lab=ref}
C {lab_pin.sym} 220 1830 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1800 0 0 {name=MRA2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l191 lab=Rc2}
C {lab_pin.sym} 600 1800 0 0 {name=l192 lab=Rc1}
C {lab_pin.sym} 640 1770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 640 1800 0 0 {name=l194 lab=vdd}
T {MRA2P: inverter} 560 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MRA2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l195 lab=Rc2}
C {lab_pin.sym} 1020 1800 0 0 {name=l196 lab=Rc1}
C {lab_pin.sym} 1060 1830 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1800 0 0 {name=MRA3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 0 {name=l199 lab=Rckdn}
C {lab_pin.sym} 1440 1800 0 0 {name=l200 lab=Rc2}
C {lab_pin.sym} 1480 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l202 lab=vdd}
T {MRA3P: inverter} 1400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1800 0 0 {name=MRA3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 0 {name=l203 lab=Rckdn}
C {lab_pin.sym} 1860 1800 0 0 {name=l204 lab=Rc2}
C {lab_pin.sym} 1900 1830 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1900 1800 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MRSP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 0 {name=l207 lab=Rsetb}
C {lab_pin.sym} 2280 1800 0 0 {name=l208 lab=ref}
C {lab_pin.sym} 2320 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2320 1800 0 0 {name=l210 lab=vdd}
T {MRSP0: set pulse: clk high and its delayed inverse still high; en gates it} 2240 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1800 0 0 {name=MRSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1830 0 0 {name=l211 lab=Rsetb}
C {lab_pin.sym} 2700 1800 0 0 {name=l212 lab=Rckdn}
C {lab_pin.sym} 2740 1770 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2740 1800 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1800 0 0 {name=MRSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1830 0 0 {name=l215 lab=Rsetb}
C {lab_pin.sym} 3120 1800 0 0 {name=l216 lab=en}
C {lab_pin.sym} 3160 1770 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3160 1800 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MRSN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l219 lab=Rsetb}
C {lab_pin.sym} 180 2100 0 0 {name=l220 lab=ref}
C {lab_pin.sym} 220 2130 0 0 {name=l221 lab=RS_s0}
C {lab_pin.sym} 220 2100 0 0 {name=l222 lab=vss}
T {MRSN0: series nmos, widened by the stack} 140 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2100 0 0 {name=MRSN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2070 0 0 {name=l223 lab=RS_s0}
C {lab_pin.sym} 600 2100 0 0 {name=l224 lab=Rckdn}
C {lab_pin.sym} 640 2130 0 0 {name=l225 lab=RS_s1}
C {lab_pin.sym} 640 2100 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=MRSN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=l227 lab=RS_s1}
C {lab_pin.sym} 1020 2100 0 0 {name=l228 lab=en}
C {lab_pin.sym} 1060 2130 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1060 2100 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2100 0 0 {name=MRL1P0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2130 0 0 {name=l231 lab=Rq}
C {lab_pin.sym} 1440 2100 0 0 {name=l232 lab=Rsetb}
C {lab_pin.sym} 1480 2070 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l234 lab=vdd}
T {MRL1P0: latch, set side} 1400 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2100 0 0 {name=MRL1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2130 0 0 {name=l235 lab=Rq}
C {lab_pin.sym} 1860 2100 0 0 {name=l236 lab=Rqb}
C {lab_pin.sym} 1900 2070 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1900 2100 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2100 0 0 {name=MRL1N0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 0 {name=l239 lab=Rq}
C {lab_pin.sym} 2280 2100 0 0 {name=l240 lab=Rsetb}
C {lab_pin.sym} 2320 2130 0 0 {name=l241 lab=RL1_s0}
C {lab_pin.sym} 2320 2100 0 0 {name=l242 lab=vss}
T {MRL1N0: series nmos, widened by the stack} 2240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2100 0 0 {name=MRL1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2070 0 0 {name=l243 lab=RL1_s0}
C {lab_pin.sym} 2700 2100 0 0 {name=l244 lab=Rqb}
C {lab_pin.sym} 2740 2130 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2740 2100 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 2100 0 0 {name=MRL2P0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 2130 0 0 {name=l247 lab=Rqb}
C {lab_pin.sym} 3120 2100 0 0 {name=l248 lab=Rrstb}
C {lab_pin.sym} 3160 2070 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 3160 2100 0 0 {name=l250 lab=vdd}
T {MRL2P0: latch, reset side} 3080 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MRL2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l251 lab=Rqb}
C {lab_pin.sym} 180 2400 0 0 {name=l252 lab=Rq}
C {lab_pin.sym} 220 2370 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=MRL2N0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l255 lab=Rqb}
C {lab_pin.sym} 600 2400 0 0 {name=l256 lab=Rrstb}
C {lab_pin.sym} 640 2430 0 0 {name=l257 lab=RL2_s0}
C {lab_pin.sym} 640 2400 0 0 {name=l258 lab=vss}
T {MRL2N0: series nmos, widened by the stack} 560 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MRL2N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l259 lab=RL2_s0}
C {lab_pin.sym} 1020 2400 0 0 {name=l260 lab=Rq}
C {lab_pin.sym} 1060 2430 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1060 2400 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2400 0 0 {name=MRD1P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 0 {name=l263 lab=Rdn1}
C {lab_pin.sym} 1440 2400 0 0 {name=l264 lab=Rq}
C {lab_pin.sym} 1480 2370 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l266 lab=vdd}
T {MRD1P: as MDD1P} 1400 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=MRD1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 0 {name=l267 lab=Rdn1}
C {lab_pin.sym} 1860 2400 0 0 {name=l268 lab=Rq}
C {lab_pin.sym} 1900 2430 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1900 2400 0 0 {name=l270 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 2400 0 0 {name=ROSR w=1e-6 l=60e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2300 2370 0 0 {name=l271 lab=Rdn1}
C {lab_pin.sym} 2300 2430 0 0 {name=l272 lab=Rrc}
T {ROSR: as ROSD} 2240 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 2400 0 0 {name=COSR model=cap_cmim w=5.9e-6 l=5.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 0 {name=l273 lab=Rrc}
C {lab_pin.sym} 2720 2430 0 0 {name=l274 lab=vss}
T {COSR: as COSD} 2660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 2400 0 0 {name=MRD2P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 2430 0 0 {name=l275 lab=Rqd}
C {lab_pin.sym} 3120 2400 0 0 {name=l276 lab=Rrc}
C {lab_pin.sym} 3160 2370 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 3160 2400 0 0 {name=l278 lab=vdd}
T {MRD2P: as MDD2P} 3080 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MRD2N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 0 {name=l279 lab=Rqd}
C {lab_pin.sym} 180 2700 0 0 {name=l280 lab=Rrc}
C {lab_pin.sym} 220 2730 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 220 2700 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2700 0 0 {name=MRD3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2730 0 0 {name=l283 lab=Rrstb}
C {lab_pin.sym} 600 2700 0 0 {name=l284 lab=Rqd}
C {lab_pin.sym} 640 2670 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 640 2700 0 0 {name=l286 lab=vdd}
T {MRD3P: reset, active low} 560 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MRD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 0 {name=l287 lab=Rrstb}
C {lab_pin.sym} 1020 2700 0 0 {name=l288 lab=Rqd}
C {lab_pin.sym} 1060 2730 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1060 2700 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2700 0 0 {name=MRB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2730 0 0 {name=l291 lab=Rqn}
C {lab_pin.sym} 1440 2700 0 0 {name=l292 lab=Rq}
C {lab_pin.sym} 1480 2670 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1480 2700 0 0 {name=l294 lab=vdd}
T {MRB1P: as MDB1P} 1400 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2700 0 0 {name=MRB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2670 0 0 {name=l295 lab=Rqn}
C {lab_pin.sym} 1860 2700 0 0 {name=l296 lab=Rq}
C {lab_pin.sym} 1900 2730 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1900 2700 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2700 0 0 {name=MRB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2730 0 0 {name=l299 lab=pr}
C {lab_pin.sym} 2280 2700 0 0 {name=l300 lab=Rqn}
C {lab_pin.sym} 2320 2670 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 2320 2700 0 0 {name=l302 lab=vdd}
T {MRB2P: drives the sink switch} 2240 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2700 0 0 {name=MRB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2670 0 0 {name=l303 lab=pr}
C {lab_pin.sym} 2700 2700 0 0 {name=l304 lab=Rqn}
C {lab_pin.sym} 2740 2730 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 2740 2700 0 0 {name=l306 lab=vss}
C {capa.sym} 3140 2700 0 0 {name=CwR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3140 2670 0 0 {name=l307 lab=pr}
C {lab_pin.sym} 3140 2730 0 0 {name=l308 lab=vss}
T {CwR: wire load estimate, until drawn} 3080 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MIN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l309 lab=Id1}
C {lab_pin.sym} 180 3000 0 0 {name=l310 lab=vs}
C {lab_pin.sym} 220 3030 0 0 {name=l311 lab=Itn}
C {lab_pin.sym} 220 3000 0 0 {name=l312 lab=vss}
T {MIN1: servo integrator amp: in+ vs, in- vr: nmos pair in+} 140 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3000 0 0 {name=MIN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l313 lab=Id2}
C {lab_pin.sym} 600 3000 0 0 {name=l314 lab=vr}
C {lab_pin.sym} 640 3030 0 0 {name=l315 lab=Itn}
C {lab_pin.sym} 640 3000 0 0 {name=l316 lab=vss}
T {MIN2: nmos pair in-} 560 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MIN3 l=1u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l317 lab=Itn}
C {lab_pin.sym} 1020 3000 0 0 {name=l318 lab=ifvc}
C {lab_pin.sym} 1060 3030 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l320 lab=vss}
T {MIN3: nmos tail 24 uA (16 units of the ifvc diode): amp lag CVR over the pairs' gm under 10 ns, well under the servo's} 980 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3000 0 0 {name=MIP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3030 0 0 {name=l321 lab=Id1}
C {lab_pin.sym} 1440 3000 0 0 {name=l322 lab=Id1}
C {lab_pin.sym} 1480 2970 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 1480 3000 0 0 {name=l324 lab=vdd}
T {MIP1: pmos diode of in+ current} 1400 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3000 0 0 {name=MIP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3030 0 0 {name=l325 lab=Id2}
C {lab_pin.sym} 1860 3000 0 0 {name=l326 lab=Id2}
C {lab_pin.sym} 1900 2970 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1900 3000 0 0 {name=l328 lab=vdd}
T {MIP2: pmos diode of in- current} 1820 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3000 0 0 {name=MIP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 3030 0 0 {name=l329 lab=vo}
C {lab_pin.sym} 2280 3000 0 0 {name=l330 lab=Id1}
C {lab_pin.sym} 2320 2970 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 2320 3000 0 0 {name=l332 lab=vdd}
T {MIP3: in+ current sourced into the output} 2240 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 3000 0 0 {name=MIP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 3030 0 0 {name=l333 lab=If1}
C {lab_pin.sym} 2700 3000 0 0 {name=l334 lab=Id2}
C {lab_pin.sym} 2740 2970 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 2740 3000 0 0 {name=l336 lab=vdd}
T {MIP4: in- current, to be flipped} 2660 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 3000 0 0 {name=MIN4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2970 0 0 {name=l337 lab=If1}
C {lab_pin.sym} 3120 3000 0 0 {name=l338 lab=If1}
C {lab_pin.sym} 3160 3030 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 3160 3000 0 0 {name=l340 lab=vss}
T {MIN4: flip diode} 3080 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MIN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l341 lab=vo}
C {lab_pin.sym} 180 3300 0 0 {name=l342 lab=If1}
C {lab_pin.sym} 220 3330 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 220 3300 0 0 {name=l344 lab=vss}
T {MIN5: in- current sunk from the output} 140 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3300 0 0 {name=MIP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3330 0 0 {name=l345 lab=Ie1}
C {lab_pin.sym} 600 3300 0 0 {name=l346 lab=vs}
C {lab_pin.sym} 640 3270 0 0 {name=l347 lab=Itp}
C {lab_pin.sym} 640 3300 0 0 {name=l348 lab=vdd}
T {MIP5: pmos pair in+} 560 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3300 0 0 {name=MIP6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3330 0 0 {name=l349 lab=Ie2}
C {lab_pin.sym} 1020 3300 0 0 {name=l350 lab=vr}
C {lab_pin.sym} 1060 3270 0 0 {name=l351 lab=Itp}
C {lab_pin.sym} 1060 3300 0 0 {name=l352 lab=vdd}
T {MIP6: pmos pair in-} 980 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3300 0 0 {name=MIP7 l=1u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3330 0 0 {name=l353 lab=Itp}
C {lab_pin.sym} 1440 3300 0 0 {name=l354 lab=pb}
C {lab_pin.sym} 1480 3270 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1480 3300 0 0 {name=l356 lab=vdd}
T {MIP7: pmos tail about 24 uA (16 units of the pb diode)} 1400 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3300 0 0 {name=MIN6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3270 0 0 {name=l357 lab=Ie1}
C {lab_pin.sym} 1860 3300 0 0 {name=l358 lab=Ie1}
C {lab_pin.sym} 1900 3330 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1900 3300 0 0 {name=l360 lab=vss}
T {MIN6: nmos diode of in+ current} 1820 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3300 0 0 {name=MIN7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3270 0 0 {name=l361 lab=Ie2}
C {lab_pin.sym} 2280 3300 0 0 {name=l362 lab=Ie2}
C {lab_pin.sym} 2320 3330 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 2320 3300 0 0 {name=l364 lab=vss}
T {MIN7: nmos diode of in- current} 2240 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 3300 0 0 {name=MIN8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 3270 0 0 {name=l365 lab=vo}
C {lab_pin.sym} 2700 3300 0 0 {name=l366 lab=Ie1}
C {lab_pin.sym} 2740 3330 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2740 3300 0 0 {name=l368 lab=vss}
T {MIN8: in+ current sunk from the output} 2660 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 3300 0 0 {name=MIN9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 3270 0 0 {name=l369 lab=If2}
C {lab_pin.sym} 3120 3300 0 0 {name=l370 lab=Ie2}
C {lab_pin.sym} 3160 3330 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 3160 3300 0 0 {name=l372 lab=vss}
T {MIN9: in- current, to be flipped} 3080 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MIP8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l373 lab=If2}
C {lab_pin.sym} 180 3600 0 0 {name=l374 lab=If2}
C {lab_pin.sym} 220 3570 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l376 lab=vdd}
T {MIP8: flip diode} 140 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3600 0 0 {name=MIP9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3630 0 0 {name=l377 lab=vo}
C {lab_pin.sym} 600 3600 0 0 {name=l378 lab=If2}
C {lab_pin.sym} 640 3570 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 640 3600 0 0 {name=l380 lab=vdd}
T {MIP9: in- current sourced into the output} 560 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3600 0 0 {name=CINT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3570 0 0 {name=l381 lab=vr}
C {lab_pin.sym} 1040 3630 0 0 {name=l382 lab=vo}
T {CINT: Cint 0.15 pF: servo time constant about 60 ns with MPC's gain and tpi, and its only lags (vsrv on the sinks' gates, the amp) at a third of that or less} 980 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 3600 0 0 {name=CVR model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 3570 0 0 {name=l383 lab=vr}
C {lab_pin.sym} 1460 3630 0 0 {name=l384 lab=vss}
T {CVR: 1 pF at vr: a replica pulse moves vr by about 10 mV, and a move of vs moves vo by (1 + CVR/Cint), under 8 times, against 13 before} 1400 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3600 0 0 {name=MPX l=6u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3630 0 0 {name=l385 lab=vsrv}
C {lab_pin.sym} 1860 3600 0 0 {name=l386 lab=pb}
C {lab_pin.sym} 1900 3570 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1900 3600 0 0 {name=l388 lab=vdd}
T {MPX: fixed part of Isink, 2 ifvc units (3 uA), 6u/6u as MPD so the ratio holds: Isink tracks ifvc; the servo adds the rest} 1820 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 3600 0 0 {name=RDEG w=0.5e-6 l=77e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2300 3570 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 2300 3630 0 0 {name=l390 lab=sc}
T {RDEG: 40 kohm degeneration: servo gain about 22 uS, so vo's ripple from the replica pulses barely moves Isink} 2240 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 3600 0 0 {name=MPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 3630 0 0 {name=l391 lab=vsrv}
C {lab_pin.sym} 2700 3600 0 0 {name=l392 lab=vo}
C {lab_pin.sym} 2740 3570 0 0 {name=l393 lab=sc}
C {lab_pin.sym} 2740 3600 0 0 {name=l394 lab=vdd}
T {MPC: servo part of Isink: vo low raises it (net charge into vr positive pulls vo down)} 2660 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 3600 0 0 {name=MNC l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 3570 0 0 {name=l395 lab=vsrv}
C {lab_pin.sym} 3120 3600 0 0 {name=l396 lab=vsrv}
C {lab_pin.sym} 3160 3630 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 3160 3600 0 0 {name=l398 lab=vss}
T {MNC: diode: vsrv, the sinks' gate (Isink = I(MPX) + I(MPC)); same as the sinks so the 1:1 holds. The three gates, about 0.9 pF, are vsrv's only capacitor: more adds a lag that rings the servo at ss_hot} 3080 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MND1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4170 0 0 {name=l901 lab=vdd}
C {lab_pin.sym} 180 4200 0 0 {name=l902 lab=Dqn}
C {lab_pin.sym} 220 4230 0 0 {name=l903 lab=k1}
C {lab_pin.sym} 220 4200 0 0 {name=l904 lab=vss}
T {MND1: keeps MNK1 on between pulses: its drain sits near vs (vdd less a Vgs) instead of falling to vss, so no channel charge is pulled from vs at each pulse; 2u/0.5u as MNW1, for the same reason} 140 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4200 0 0 {name=MND2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4170 0 0 {name=l905 lab=vdd}
C {lab_pin.sym} 600 4200 0 0 {name=l906 lab=Rqn}
C {lab_pin.sym} 640 4230 0 0 {name=l907 lab=k2}
C {lab_pin.sym} 640 4200 0 0 {name=l908 lab=vss}
T {MND2: as MND1, for the replica sink MNK2} 560 4090 0 0 0.2 0.2 {}
