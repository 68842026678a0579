v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump, Icp = 10 uA + 4 uA x trim, complementary current steering, replica-matched up/dn, ifvc = Icp/50 out} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dnb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vs}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=icp_ref}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=trim0}
C {opin.sym} -400 40 0 0 {name=p12 lab=ifvc}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0C l=0.26u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=icp_ref}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=n0c}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {MN0C: cascode of the icp_ref diode: pin sits at Vgs(MN0), about 0.4 V} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=n0c}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=n0}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {MS0: always-on switch, same drop as the trim switches} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN0 l=0.26u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=n0}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=icp_ref}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {MN0: icp_ref diode, 5 units of 2 uA; Vds held near 0.2 V by MN0C like every leg} 980 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MNbase l=0.26u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=nbase}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=icp_ref}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {MNbase: base leg 10 uA (5 units), always on} 1400 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MSbase l=0.13u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=nbases}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=nbase}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vss}
T {MSbase: switch, scaled with its leg} 1820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MCbase l=0.26u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=nbases}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
T {MCbase: cascode: leg Vds equal to MN0's, whatever nb} 2240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=MNtrm0 l=0.26u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l25 lab=ntrm0}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=icp_ref}
C {lab_pin.sym} 2740 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=vss}
T {MNtrm0: trim0 leg 4 uA (2 units): 4 uA x 2^0} 2660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 0 0 0 {name=MStrm0 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 0 {name=l29 lab=ntrm0s}
C {lab_pin.sym} 3120 0 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 3160 30 0 0 {name=l31 lab=ntrm0}
C {lab_pin.sym} 3160 0 0 0 {name=l32 lab=vss}
T {MStrm0: switch, scaled with its leg} 3080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MCtrm0 l=0.26u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=ntrm0s}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vss}
T {MCtrm0: cascode: leg Vds equal to MN0's, whatever nb} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=MNtrm1 l=0.26u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l37 lab=ntrm1}
C {lab_pin.sym} 600 300 0 0 {name=l38 lab=icp_ref}
C {lab_pin.sym} 640 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l40 lab=vss}
T {MNtrm1: trim1 leg 8 uA (4 units): 4 uA x 2^1} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MStrm1 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l41 lab=ntrm1s}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 1060 330 0 0 {name=l43 lab=ntrm1}
C {lab_pin.sym} 1060 300 0 0 {name=l44 lab=vss}
T {MStrm1: switch, scaled with its leg} 980 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 0 {name=MCtrm1 l=0.26u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 1440 300 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1480 330 0 0 {name=l47 lab=ntrm1s}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=vss}
T {MCtrm1: cascode: leg Vds equal to MN0's, whatever nb} 1400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 300 0 0 {name=MNtrm2 l=0.26u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l49 lab=ntrm2}
C {lab_pin.sym} 1860 300 0 0 {name=l50 lab=icp_ref}
C {lab_pin.sym} 1900 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l52 lab=vss}
T {MNtrm2: trim2 leg 16 uA (8 units): 4 uA x 2^2} 1820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MStrm2 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l53 lab=ntrm2s}
C {lab_pin.sym} 2280 300 0 0 {name=l54 lab=trim2}
C {lab_pin.sym} 2320 330 0 0 {name=l55 lab=ntrm2}
C {lab_pin.sym} 2320 300 0 0 {name=l56 lab=vss}
T {MStrm2: switch, scaled with its leg} 2240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MCtrm2 l=0.26u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 270 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 2700 300 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 2740 330 0 0 {name=l59 lab=ntrm2s}
C {lab_pin.sym} 2740 300 0 0 {name=l60 lab=vss}
T {MCtrm2: cascode: leg Vds equal to MN0's, whatever nb} 2660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 300 0 0 {name=MNtrm3 l=0.26u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 270 0 0 {name=l61 lab=ntrm3}
C {lab_pin.sym} 3120 300 0 0 {name=l62 lab=icp_ref}
C {lab_pin.sym} 3160 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3160 300 0 0 {name=l64 lab=vss}
T {MNtrm3: trim3 leg 32 uA (16 units): 4 uA x 2^3} 3080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MStrm3 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=ntrm3s}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=trim3}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=ntrm3}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vss}
T {MStrm3: switch, scaled with its leg} 140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=MCtrm3 l=0.26u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 600 600 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 640 630 0 0 {name=l71 lab=ntrm3s}
C {lab_pin.sym} 640 600 0 0 {name=l72 lab=vss}
T {MCtrm3: cascode: leg Vds equal to MN0's, whatever nb} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNtrm4 l=0.26u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l73 lab=ntrm4}
C {lab_pin.sym} 1020 600 0 0 {name=l74 lab=icp_ref}
C {lab_pin.sym} 1060 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l76 lab=vss}
T {MNtrm4: trim4 leg 64 uA (32 units): 4 uA x 2^4} 980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MStrm4 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l77 lab=ntrm4s}
C {lab_pin.sym} 1440 600 0 0 {name=l78 lab=trim4}
C {lab_pin.sym} 1480 630 0 0 {name=l79 lab=ntrm4}
C {lab_pin.sym} 1480 600 0 0 {name=l80 lab=vss}
T {MStrm4: switch, scaled with its leg} 1400 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MCtrm4 l=0.26u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 1860 600 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1900 630 0 0 {name=l83 lab=ntrm4s}
C {lab_pin.sym} 1900 600 0 0 {name=l84 lab=vss}
T {MCtrm4: cascode: leg Vds equal to MN0's, whatever nb} 1820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MPV l=0.26u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l85 lab=vcn}
C {lab_pin.sym} 2280 600 0 0 {name=l86 lab=vbt}
C {lab_pin.sym} 2320 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 600 0 0 {name=l88 lab=vdd}
T {MPV: 4 uA (2 tail units) into the vcn diode} 2240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 600 0 0 {name=MNV l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 570 0 0 {name=l89 lab=vcn}
C {lab_pin.sym} 2700 600 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 2740 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2740 600 0 0 {name=l92 lab=vss}
T {MNV: vcn diode, long and narrow: about 0.55 V, Vgs of a cascode plus 0.2 V} 2660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 600 0 0 {name=MPB l=0.26u w=1u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 630 0 0 {name=l93 lab=nb}
C {lab_pin.sym} 3120 600 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 3160 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3160 600 0 0 {name=l96 lab=vdd}
T {MPB: pmos diode carries Icp, 50 units (1.5 uA a unit at code 16)} 3080 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPI l=0.26u w=0.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l97 lab=ifvc}
C {lab_pin.sym} 180 900 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 220 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l100 lab=vdd}
T {MPI: ifvc = Icp/50: 0.92 of a unit of MPB (as MPF), sourced out of the pin} 140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MPF l=0.26u w=1u ng=1 m=23 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l101 lab=nbn}
C {lab_pin.sym} 600 900 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 640 870 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 640 900 0 0 {name=l104 lab=vdd}
T {MPF: feeds the sink diode: 23 units, trimmed from 25 for the mirrors' systematic gain (Icp 75 uA at code 16)} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MNDC l=0.26u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l105 lab=nbn}
C {lab_pin.sym} 1020 900 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 1060 930 0 0 {name=l107 lab=ndc}
C {lab_pin.sym} 1060 900 0 0 {name=l108 lab=vss}
T {MNDC: cascode of the sink diode (low-voltage cascode mirror)} 980 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 900 0 0 {name=MND l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 870 0 0 {name=l109 lab=ndc}
C {lab_pin.sym} 1440 900 0 0 {name=l110 lab=nbn}
C {lab_pin.sym} 1480 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l112 lab=vss}
T {MND: sink diode, 2 pump units (Icp/4 a unit), Vds set like MNS's; 16u/2u like MNS} 1400 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 900 0 0 {name=MNS l=2u w=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l113 lab=nsc}
C {lab_pin.sym} 1860 900 0 0 {name=l114 lab=nbn}
C {lab_pin.sym} 1900 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1900 900 0 0 {name=l116 lab=vss}
T {MNS: dn sink Icp: 4 units; W for low Vdsat so it fits under vs = 0.2 vdd. 16u/2u, four times the area of 8u/1u at the same W/L and Vdsat: the sink pair set most of the random up/dn mismatch} 1820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MNC l=0.26u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l117 lab=nn}
C {lab_pin.sym} 2280 900 0 0 {name=l118 lab=vcn}
C {lab_pin.sym} 2320 930 0 0 {name=l119 lab=nsc}
C {lab_pin.sym} 2320 900 0 0 {name=l120 lab=vss}
T {MNC: sink cascode: Icp steady over vs (this kit's DIBL is large)} 2240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 900 0 0 {name=MPS l=0.875u w=10.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 930 0 0 {name=l121 lab=np}
C {lab_pin.sym} 2700 900 0 0 {name=l122 lab=vbpr}
C {lab_pin.sym} 2740 870 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2740 900 0 0 {name=l124 lab=vdd}
T {MPS: up source Icp: 4 units; the replica servo holds Iup = Idn in triode at 0.8 vdd. 10.5u/0.875u, three times the area of 6u/0.5u at the same W/L, for random mismatch with MPR} 2660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 900 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 870 0 0 {name=l125 lab=vs}
C {lab_pin.sym} 3120 900 0 0 {name=l126 lab=up}
C {lab_pin.sym} 3160 930 0 0 {name=l127 lab=np}
C {lab_pin.sym} 3160 900 0 0 {name=l128 lab=vss}
T {MU1: up to vs: TG nmos half (passes low vs); 4 units} 3080 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MU2 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l129 lab=vs}
C {lab_pin.sym} 180 1200 0 0 {name=l130 lab=upb}
C {lab_pin.sym} 220 1170 0 0 {name=l131 lab=np}
C {lab_pin.sym} 220 1200 0 0 {name=l132 lab=vdd}
T {MU2: up to vs: TG pmos half (passes high vs), 3x for mobility} 140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l133 lab=vdum}
C {lab_pin.sym} 600 1200 0 0 {name=l134 lab=upb}
C {lab_pin.sym} 640 1230 0 0 {name=l135 lab=np}
C {lab_pin.sym} 640 1200 0 0 {name=l136 lab=vss}
T {MU3: up idle to the dummy node held at vs} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MU4 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l137 lab=vdum}
C {lab_pin.sym} 1020 1200 0 0 {name=l138 lab=up}
C {lab_pin.sym} 1060 1170 0 0 {name=l139 lab=np}
C {lab_pin.sym} 1060 1200 0 0 {name=l140 lab=vdd}
T {MU4: up idle to the dummy node, pmos half} 980 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l141 lab=vs}
C {lab_pin.sym} 1440 1200 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 1480 1230 0 0 {name=l143 lab=nn}
C {lab_pin.sym} 1480 1200 0 0 {name=l144 lab=vss}
T {MD1: dn from vs: TG nmos half} 1400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=MD2 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1230 0 0 {name=l145 lab=vs}
C {lab_pin.sym} 1860 1200 0 0 {name=l146 lab=dnb}
C {lab_pin.sym} 1900 1170 0 0 {name=l147 lab=nn}
C {lab_pin.sym} 1900 1200 0 0 {name=l148 lab=vdd}
T {MD2: dn from vs: TG pmos half} 1820 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l149 lab=vdum}
C {lab_pin.sym} 2280 1200 0 0 {name=l150 lab=dnb}
C {lab_pin.sym} 2320 1230 0 0 {name=l151 lab=nn}
C {lab_pin.sym} 2320 1200 0 0 {name=l152 lab=vss}
T {MD3: dn idle from the dummy node} 2240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=MD4 l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1230 0 0 {name=l153 lab=vdum}
C {lab_pin.sym} 2700 1200 0 0 {name=l154 lab=dn}
C {lab_pin.sym} 2740 1170 0 0 {name=l155 lab=nn}
C {lab_pin.sym} 2740 1200 0 0 {name=l156 lab=vdd}
T {MD4: dn idle from the dummy node, pmos half} 2660 1090 0 0 0.2 0.2 {}
C {capa.sym} 3140 1200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3140 1170 0 0 {name=l157 lab=np}
C {lab_pin.sym} 3140 1230 0 0 {name=l158 lab=vss}
T {Cw1: wire load estimate, until drawn} 3080 1090 0 0 0.2 0.2 {}
C {capa.sym} 200 1500 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1470 0 0 {name=l159 lab=nn}
C {lab_pin.sym} 200 1530 0 0 {name=l160 lab=vss}
T {Cw2: wire load estimate, until drawn} 140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1500 0 0 {name=MNR l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1470 0 0 {name=l161 lab=nrc}
C {lab_pin.sym} 600 1500 0 0 {name=l162 lab=nbn}
C {lab_pin.sym} 640 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 640 1500 0 0 {name=l164 lab=vss}
T {MNR: replica sink, 1 unit (Icp/4); 16u/2u like MNS, its area sets most of the random mismatch} 560 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MNRC l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l165 lab=nrn}
C {lab_pin.sym} 1020 1500 0 0 {name=l166 lab=vcn}
C {lab_pin.sym} 1060 1530 0 0 {name=l167 lab=nrc}
C {lab_pin.sym} 1060 1500 0 0 {name=l168 lab=vss}
T {MNRC: replica sink cascode, 1 unit} 980 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1500 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 0 {name=l169 lab=vrep}
C {lab_pin.sym} 1440 1500 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1480 1530 0 0 {name=l171 lab=nrn}
C {lab_pin.sym} 1480 1500 0 0 {name=l172 lab=vss}
T {MR1: replica on-switch, TG nmos half, 1 unit} 1400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1500 0 0 {name=MR2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1530 0 0 {name=l173 lab=vrep}
C {lab_pin.sym} 1860 1500 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1900 1470 0 0 {name=l175 lab=nrn}
C {lab_pin.sym} 1900 1500 0 0 {name=l176 lab=vdd}
T {MR2: replica on-switch, TG pmos half} 1820 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1500 0 0 {name=MPR l=0.875u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1530 0 0 {name=l177 lab=nrp}
C {lab_pin.sym} 2280 1500 0 0 {name=l178 lab=vbpr}
C {lab_pin.sym} 2320 1470 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2320 1500 0 0 {name=l180 lab=vdd}
T {MPR: replica source, 1 unit} 2240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1500 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1470 0 0 {name=l181 lab=vrep}
C {lab_pin.sym} 2700 1500 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 2740 1530 0 0 {name=l183 lab=nrp}
C {lab_pin.sym} 2740 1500 0 0 {name=l184 lab=vss}
T {MR3: replica on-switch, TG nmos half} 2660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 1500 0 0 {name=MR4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1530 0 0 {name=l185 lab=vrep}
C {lab_pin.sym} 3120 1500 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 3160 1470 0 0 {name=l187 lab=nrp}
C {lab_pin.sym} 3160 1500 0 0 {name=l188 lab=vdd}
T {MR4: replica on-switch, TG pmos half} 3080 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MAN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l189 lab=Ad1}
C {lab_pin.sym} 180 1800 0 0 {name=l190 lab=vrep}
C {lab_pin.sym} 220 1830 0 0 {name=l191 lab=Atn}
C {lab_pin.sym} 220 1800 0 0 {name=l192 lab=vss}
T {MAN1: replica servo amp (Miller pole on CC): nmos pair in+} 140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1800 0 0 {name=MAN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 0 {name=l193 lab=Ad2}
C {lab_pin.sym} 600 1800 0 0 {name=l194 lab=vs}
C {lab_pin.sym} 640 1830 0 0 {name=l195 lab=Atn}
C {lab_pin.sym} 640 1800 0 0 {name=l196 lab=vss}
T {MAN2: nmos pair in-} 560 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MAN3 l=0.52u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l197 lab=Atn}
C {lab_pin.sym} 1020 1800 0 0 {name=l198 lab=icp_ref}
C {lab_pin.sym} 1060 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l200 lab=vss}
T {MAN3: nmos tail about 1 uA (a unit at twice its length): gm well under MPR's at code 0} 980 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1800 0 0 {name=MAP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 0 {name=l201 lab=Ad1}
C {lab_pin.sym} 1440 1800 0 0 {name=l202 lab=Ad1}
C {lab_pin.sym} 1480 1770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=l204 lab=vdd}
T {MAP1: pmos diode of in+ current} 1400 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1800 0 0 {name=MAP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1830 0 0 {name=l205 lab=Ad2}
C {lab_pin.sym} 1860 1800 0 0 {name=l206 lab=Ad2}
C {lab_pin.sym} 1900 1770 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1900 1800 0 0 {name=l208 lab=vdd}
T {MAP2: pmos diode of in- current} 1820 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=MAP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 0 {name=l209 lab=vbpr}
C {lab_pin.sym} 2280 1800 0 0 {name=l210 lab=Ad1}
C {lab_pin.sym} 2320 1770 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 2320 1800 0 0 {name=l212 lab=vdd}
T {MAP3: in+ current sourced into the output} 2240 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1800 0 0 {name=MAP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1830 0 0 {name=l213 lab=Af1}
C {lab_pin.sym} 2700 1800 0 0 {name=l214 lab=Ad2}
C {lab_pin.sym} 2740 1770 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2740 1800 0 0 {name=l216 lab=vdd}
T {MAP4: in- current, to be flipped} 2660 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1800 0 0 {name=MAN4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1770 0 0 {name=l217 lab=Af1}
C {lab_pin.sym} 3120 1800 0 0 {name=l218 lab=Af1}
C {lab_pin.sym} 3160 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 3160 1800 0 0 {name=l220 lab=vss}
T {MAN4: flip diode} 3080 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MAN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l221 lab=vbpr}
C {lab_pin.sym} 180 2100 0 0 {name=l222 lab=Af1}
C {lab_pin.sym} 220 2130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l224 lab=vss}
T {MAN5: in- current sunk from the output} 140 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2100 0 0 {name=MAP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2130 0 0 {name=l225 lab=Ae1}
C {lab_pin.sym} 600 2100 0 0 {name=l226 lab=vrep}
C {lab_pin.sym} 640 2070 0 0 {name=l227 lab=Atp}
C {lab_pin.sym} 640 2100 0 0 {name=l228 lab=vdd}
T {MAP5: pmos pair in+} 560 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=MAP6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 0 {name=l229 lab=Ae2}
C {lab_pin.sym} 1020 2100 0 0 {name=l230 lab=vs}
C {lab_pin.sym} 1060 2070 0 0 {name=l231 lab=Atp}
C {lab_pin.sym} 1060 2100 0 0 {name=l232 lab=vdd}
T {MAP6: pmos pair in-} 980 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2100 0 0 {name=MAP7 l=0.52u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2130 0 0 {name=l233 lab=Atp}
C {lab_pin.sym} 1440 2100 0 0 {name=l234 lab=vbt}
C {lab_pin.sym} 1480 2070 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1480 2100 0 0 {name=l236 lab=vdd}
T {MAP7: pmos tail about 1 uA, as MAN3} 1400 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2100 0 0 {name=MAN6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2070 0 0 {name=l237 lab=Ae1}
C {lab_pin.sym} 1860 2100 0 0 {name=l238 lab=Ae1}
C {lab_pin.sym} 1900 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1900 2100 0 0 {name=l240 lab=vss}
T {MAN6: nmos diode of in+ current} 1820 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2100 0 0 {name=MAN7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 0 {name=l241 lab=Ae2}
C {lab_pin.sym} 2280 2100 0 0 {name=l242 lab=Ae2}
C {lab_pin.sym} 2320 2130 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2320 2100 0 0 {name=l244 lab=vss}
T {MAN7: nmos diode of in- current} 2240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2100 0 0 {name=MAN8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2070 0 0 {name=l245 lab=vbpr}
C {lab_pin.sym} 2700 2100 0 0 {name=l246 lab=Ae1}
C {lab_pin.sym} 2740 2130 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2740 2100 0 0 {name=l248 lab=vss}
T {MAN8: in+ current sunk from the output (less as a rises)} 2660 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2100 0 0 {name=MAN9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2070 0 0 {name=l249 lab=Af2}
C {lab_pin.sym} 3120 2100 0 0 {name=l250 lab=Ae2}
C {lab_pin.sym} 3160 2130 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 3160 2100 0 0 {name=l252 lab=vss}
T {MAN9: in- current, to be flipped} 3080 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MAP8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l253 lab=Af2}
C {lab_pin.sym} 180 2400 0 0 {name=l254 lab=Af2}
C {lab_pin.sym} 220 2370 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l256 lab=vdd}
T {MAP8: flip diode} 140 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2400 0 0 {name=MAP9 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2430 0 0 {name=l257 lab=vbpr}
C {lab_pin.sym} 600 2400 0 0 {name=l258 lab=Af2}
C {lab_pin.sym} 640 2370 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 640 2400 0 0 {name=l260 lab=vdd}
T {MAP9: in- current sourced into the output (more as a rises)} 560 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2400 0 0 {name=CC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l261 lab=vbpr}
C {lab_pin.sym} 1040 2430 0 0 {name=l262 lab=ncz}
T {CC: Miller cap 3 pF from vbpr across MPR. A shunt cap on vbpr left the replica node a second pole at low current: phase margin below zero at code 0} 980 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2400 0 0 {name=MBN1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 0 {name=l263 lab=Bd1}
C {lab_pin.sym} 1440 2400 0 0 {name=l264 lab=vs}
C {lab_pin.sym} 1480 2430 0 0 {name=l265 lab=Btn}
C {lab_pin.sym} 1480 2400 0 0 {name=l266 lab=vss}
T {MBN1: dummy-node buffer, unity gain (40+40 uA tails, 1:6 outputs: at either end of vs one half alone sinks or sources the largest pump current): nmos pair in+} 1400 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=MBN2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 0 {name=l267 lab=Bd2}
C {lab_pin.sym} 1860 2400 0 0 {name=l268 lab=vdum}
C {lab_pin.sym} 1900 2430 0 0 {name=l269 lab=Btn}
C {lab_pin.sym} 1900 2400 0 0 {name=l270 lab=vss}
T {MBN2: nmos pair in-} 1820 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2400 0 0 {name=MBN3 l=0.26u w=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 0 {name=l271 lab=Btn}
C {lab_pin.sym} 2280 2400 0 0 {name=l272 lab=icp_ref}
C {lab_pin.sym} 2320 2430 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 2320 2400 0 0 {name=l274 lab=vss}
T {MBN3: nmos tail 40 uA (20 units of icp_ref)} 2240 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2400 0 0 {name=MBP1 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2430 0 0 {name=l275 lab=Bd1s}
C {lab_pin.sym} 2700 2400 0 0 {name=l276 lab=Bd1}
C {lab_pin.sym} 2740 2370 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2740 2400 0 0 {name=l278 lab=vdd}
T {MBP1: pmos diode of in+ current, wide for a low drop, so the nmos pair stays saturated with vs at 0.8 vdd} 2660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 2400 0 0 {name=MBP2 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 2430 0 0 {name=l279 lab=Bd2s}
C {lab_pin.sym} 3120 2400 0 0 {name=l280 lab=Bd2}
C {lab_pin.sym} 3160 2370 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 3160 2400 0 0 {name=l282 lab=vdd}
T {MBP2: pmos diode of in- current} 3080 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=MBP3 l=0.5u w=20u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2730 0 0 {name=l283 lab=Bo1s}
C {lab_pin.sym} 180 2700 0 0 {name=l284 lab=Bd1}
C {lab_pin.sym} 220 2670 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 220 2700 0 0 {name=l286 lab=vdd}
T {MBP3: in+ current x6 sourced into the output} 140 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2700 0 0 {name=MBP4 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2730 0 0 {name=l287 lab=Bf1s}
C {lab_pin.sym} 600 2700 0 0 {name=l288 lab=Bd2}
C {lab_pin.sym} 640 2670 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 640 2700 0 0 {name=l290 lab=vdd}
T {MBP4: in- current, to be flipped} 560 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MBN4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 0 {name=l291 lab=Bf1n}
C {lab_pin.sym} 1020 2700 0 0 {name=l292 lab=Bf1}
C {lab_pin.sym} 1060 2730 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1060 2700 0 0 {name=l294 lab=vss}
T {MBN4: flip diode} 980 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2700 0 0 {name=MBN5 l=0.5u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2670 0 0 {name=l295 lab=Bo2s}
C {lab_pin.sym} 1440 2700 0 0 {name=l296 lab=Bf1}
C {lab_pin.sym} 1480 2730 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1480 2700 0 0 {name=l298 lab=vss}
T {MBN5: in- current x6 sunk from the output} 1400 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2700 0 0 {name=MBP5 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2730 0 0 {name=l299 lab=Be1}
C {lab_pin.sym} 1860 2700 0 0 {name=l300 lab=vs}
C {lab_pin.sym} 1900 2670 0 0 {name=l301 lab=Btp}
C {lab_pin.sym} 1900 2700 0 0 {name=l302 lab=vdd}
T {MBP5: pmos pair in+} 1820 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2700 0 0 {name=MBP6 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2730 0 0 {name=l303 lab=Be2}
C {lab_pin.sym} 2280 2700 0 0 {name=l304 lab=vdum}
C {lab_pin.sym} 2320 2670 0 0 {name=l305 lab=Btp}
C {lab_pin.sym} 2320 2700 0 0 {name=l306 lab=vdd}
T {MBP6: pmos pair in-} 2240 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2700 0 0 {name=MBP7 l=0.26u w=1u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2730 0 0 {name=l307 lab=Btp}
C {lab_pin.sym} 2700 2700 0 0 {name=l308 lab=vbt}
C {lab_pin.sym} 2740 2670 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 2740 2700 0 0 {name=l310 lab=vdd}
T {MBP7: pmos tail 40 uA (20 units of vbt)} 2660 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 2700 0 0 {name=MBN6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2670 0 0 {name=l311 lab=Be1s}
C {lab_pin.sym} 3120 2700 0 0 {name=l312 lab=Be1}
C {lab_pin.sym} 3160 2730 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 3160 2700 0 0 {name=l314 lab=vss}
T {MBN6: nmos diode of in+ current} 3080 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MBN7 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l315 lab=Be2s}
C {lab_pin.sym} 180 3000 0 0 {name=l316 lab=Be2}
C {lab_pin.sym} 220 3030 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l318 lab=vss}
T {MBN7: nmos diode of in- current} 140 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3000 0 0 {name=MBN8 l=0.5u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l319 lab=Bo3s}
C {lab_pin.sym} 600 3000 0 0 {name=l320 lab=Be1}
C {lab_pin.sym} 640 3030 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 640 3000 0 0 {name=l322 lab=vss}
T {MBN8: in+ current x6 sunk from the output (less as a rises)} 560 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MBN9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l323 lab=Bf2s}
C {lab_pin.sym} 1020 3000 0 0 {name=l324 lab=Be2}
C {lab_pin.sym} 1060 3030 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l326 lab=vss}
T {MBN9: in- current, to be flipped} 980 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3000 0 0 {name=MBP8 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3030 0 0 {name=l327 lab=Bf2p}
C {lab_pin.sym} 1440 3000 0 0 {name=l328 lab=Bf2}
C {lab_pin.sym} 1480 2970 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1480 3000 0 0 {name=l330 lab=vdd}
T {MBP8: flip diode} 1400 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3000 0 0 {name=MBP9 l=0.5u w=20u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 3030 0 0 {name=l331 lab=Bo4s}
C {lab_pin.sym} 1860 3000 0 0 {name=l332 lab=Bf2}
C {lab_pin.sym} 1900 2970 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1900 3000 0 0 {name=l334 lab=vdd}
T {MBP9: in- current x6 sourced into the output (more as a rises)} 1820 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 3000 0 0 {name=CD model=cap_cmim w=96.6e-6 l=96.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 2970 0 0 {name=l335 lab=vdum}
C {lab_pin.sym} 2300 3030 0 0 {name=l336 lab=vss}
T {CD: 14 pF, the buffer's dominant pole: 57 deg at ff_cold with vs mid-range, where both halves drive} 2240 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 3000 0 0 {name=MNQ l=0.26u w=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2970 0 0 {name=l337 lab=vbt}
C {lab_pin.sym} 2700 3000 0 0 {name=l338 lab=icp_ref}
C {lab_pin.sym} 2740 3030 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2740 3000 0 0 {name=l340 lab=vss}
T {MNQ: 10 uA (5 units) into the pmos tail diode} 2660 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 3000 0 0 {name=MPQ l=0.26u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 3030 0 0 {name=l341 lab=vbt}
C {lab_pin.sym} 3120 3000 0 0 {name=l342 lab=vbt}
C {lab_pin.sym} 3160 2970 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 3160 3000 0 0 {name=l344 lab=vdd}
T {MPQ: pmos tail diode, 5 units of 2 uA} 3080 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3300 0 0 {name=RZ w=0.5e-6 l=30e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 3270 0 0 {name=l345 lab=ncz}
C {lab_pin.sym} 200 3330 0 0 {name=l346 lab=nrp}
T {RZ: rppd about 15 kohm, zero of the Miller loop; above 1/gm of MPR at code 0, so no right-half-plane zero} 140 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MBP1C l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 0 {name=l347 lab=Bd1}
C {lab_pin.sym} 180 3600 0 0 {name=l348 lab=vcp}
C {lab_pin.sym} 220 3570 0 0 {name=l349 lab=Bd1s}
C {lab_pin.sym} 220 3600 0 0 {name=l350 lab=vdd}
T {MBP1C: cascode of the in+ diode; low-voltage cascodes hold every mirror's Vds at its diode's, so the offset stays small with L = 0.5u} 140 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3600 0 0 {name=MBP2C l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3630 0 0 {name=l351 lab=Bd2}
C {lab_pin.sym} 600 3600 0 0 {name=l352 lab=vcp}
C {lab_pin.sym} 640 3570 0 0 {name=l353 lab=Bd2s}
C {lab_pin.sym} 640 3600 0 0 {name=l354 lab=vdd}
T {MBP2C: cascode of the in- diode} 560 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MBP3C l=0.5u w=20u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 0 0 {name=l355 lab=vdum}
C {lab_pin.sym} 1020 3600 0 0 {name=l356 lab=vcp}
C {lab_pin.sym} 1060 3570 0 0 {name=l357 lab=Bo1s}
C {lab_pin.sym} 1060 3600 0 0 {name=l358 lab=vdd}
T {MBP3C: output cascode} 980 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3600 0 0 {name=MBP4C l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3630 0 0 {name=l359 lab=Bf1}
C {lab_pin.sym} 1440 3600 0 0 {name=l360 lab=vcp}
C {lab_pin.sym} 1480 3570 0 0 {name=l361 lab=Bf1s}
C {lab_pin.sym} 1480 3600 0 0 {name=l362 lab=vdd}
T {MBP4C: cascode} 1400 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3600 0 0 {name=MBN4C l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3570 0 0 {name=l363 lab=Bf1}
C {lab_pin.sym} 1860 3600 0 0 {name=l364 lab=vcn}
C {lab_pin.sym} 1900 3630 0 0 {name=l365 lab=Bf1n}
C {lab_pin.sym} 1900 3600 0 0 {name=l366 lab=vss}
T {MBN4C: cascode of the flip diode} 1820 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3600 0 0 {name=MBN5C l=0.5u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3570 0 0 {name=l367 lab=vdum}
C {lab_pin.sym} 2280 3600 0 0 {name=l368 lab=vcn}
C {lab_pin.sym} 2320 3630 0 0 {name=l369 lab=Bo2s}
C {lab_pin.sym} 2320 3600 0 0 {name=l370 lab=vss}
T {MBN5C: output cascode} 2240 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 3600 0 0 {name=MBN6C l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 3570 0 0 {name=l371 lab=Be1}
C {lab_pin.sym} 2700 3600 0 0 {name=l372 lab=vcn}
C {lab_pin.sym} 2740 3630 0 0 {name=l373 lab=Be1s}
C {lab_pin.sym} 2740 3600 0 0 {name=l374 lab=vss}
T {MBN6C: cascode of the in+ diode} 2660 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 3600 0 0 {name=MBN7C l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 3570 0 0 {name=l375 lab=Be2}
C {lab_pin.sym} 3120 3600 0 0 {name=l376 lab=vcn}
C {lab_pin.sym} 3160 3630 0 0 {name=l377 lab=Be2s}
C {lab_pin.sym} 3160 3600 0 0 {name=l378 lab=vss}
T {MBN7C: cascode of the in- diode} 3080 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=MBN8C l=0.5u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l379 lab=vdum}
C {lab_pin.sym} 180 3900 0 0 {name=l380 lab=vcn}
C {lab_pin.sym} 220 3930 0 0 {name=l381 lab=Bo3s}
C {lab_pin.sym} 220 3900 0 0 {name=l382 lab=vss}
T {MBN8C: output cascode} 140 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3900 0 0 {name=MBN9C l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3870 0 0 {name=l383 lab=Bf2}
C {lab_pin.sym} 600 3900 0 0 {name=l384 lab=vcn}
C {lab_pin.sym} 640 3930 0 0 {name=l385 lab=Bf2s}
C {lab_pin.sym} 640 3900 0 0 {name=l386 lab=vss}
T {MBN9C: cascode} 560 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3900 0 0 {name=MBP8C l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3930 0 0 {name=l387 lab=Bf2}
C {lab_pin.sym} 1020 3900 0 0 {name=l388 lab=vcp}
C {lab_pin.sym} 1060 3870 0 0 {name=l389 lab=Bf2p}
C {lab_pin.sym} 1060 3900 0 0 {name=l390 lab=vdd}
T {MBP8C: cascode of the flip diode} 980 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3900 0 0 {name=MBP9C l=0.5u w=20u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3930 0 0 {name=l391 lab=vdum}
C {lab_pin.sym} 1440 3900 0 0 {name=l392 lab=vcp}
C {lab_pin.sym} 1480 3870 0 0 {name=l393 lab=Bo4s}
C {lab_pin.sym} 1480 3900 0 0 {name=l394 lab=vdd}
T {MBP9C: output cascode} 1400 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3900 0 0 {name=MNW l=0.26u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3870 0 0 {name=l395 lab=vcp}
C {lab_pin.sym} 1860 3900 0 0 {name=l396 lab=icp_ref}
C {lab_pin.sym} 1900 3930 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 1900 3900 0 0 {name=l398 lab=vss}
T {MNW: 4 uA (2 units) into the vcp diode} 1820 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3900 0 0 {name=MPW l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 3930 0 0 {name=l399 lab=vcp}
C {lab_pin.sym} 2280 3900 0 0 {name=l400 lab=vcp}
C {lab_pin.sym} 2320 3870 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 2320 3900 0 0 {name=l402 lab=vdd}
T {MPW: vcp diode, long and narrow like MNV} 2240 3790 0 0 0.2 0.2 {}
