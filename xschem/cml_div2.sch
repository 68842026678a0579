v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: HBT CML master-slave divide-by-2 on vcc. Clock enters through emitter followers (one Vbe down for the stacked clock pairs); latch outputs sit at vcc and swing I R = 0.4 mA x 875 ohm = 350 mV a side.} -400 -400 0 0 0.4 0.4 {}
T {Every npn13G2 is the kit's 5-terminal form with its thermal node T on vss: self-heating off (a few K at these currents). With it on, the kit's VBIC stops ngspice's transient of the divider chain (timestep too small).} -400 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 0 0 0 {name=QB model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -50 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 50 0 0 {name=l3 lab=eb}
C {lab_pin.sym} 50 50 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 70 0 0 0 {name=l5 lab=vss}
T {QB: Nx=1 diode for the 100 uA of ibias, pin at Vbe + 0.1 V (0.82..0.95 V)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB w=1e-6 l=3.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l6 lab=eb}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
T {RB: 1 kohm: 0.1 V degeneration at 100 uA} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 520 0 0 0 {name=QF1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -50 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 540 50 0 0 {name=l10 lab=ckp}
C {lab_pin.sym} 570 50 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 590 0 0 0 {name=l12 lab=vss}
T {QF1: Nx=1 EF: shifts the clock one Vbe down to the stacked clock pairs, small load on the ring} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 780 0 0 0 {name=QF2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -50 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 50 0 0 {name=l15 lab=ckn}
C {lab_pin.sym} 830 50 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 850 0 0 0 {name=l17 lab=vss}
T {QF2: Nx=1 EF, other side} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RFC1 w=1e-6 l=3.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 1040 30 0 0 {name=l19 lab=cf1}
T {RFC1: 1 kohm in the cascode's collector: takes 0.2 V of its Vce (0.6 V left at ss_hot)} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RFC2 w=1e-6 l=3.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l20 lab=ckn}
C {lab_pin.sym} 1300 30 0 0 {name=l21 lab=cf2}
T {RFC2: 1 kohm, other side} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1560 0 0 0 {name=QFS1 model=npn13G2_5t spiceprefix=X Nx=2}
C {lab_pin.sym} 1580 -50 0 0 {name=l22 lab=kf1}
C {lab_pin.sym} 1520 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1580 50 0 0 {name=l24 lab=ef1}
C {lab_pin.sym} 1610 50 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1630 0 0 0 {name=l26 lab=vss}
T {QFS1: Nx=2 sink: 200 uA, slews 15 fF by 350 mV in 26 ps} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RFS1 w=1e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=ef1}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
T {RFS1: 500 ohm: 0.1 V at 200 uA (1 kohm / 2)} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 200 0 0 {name=QFS2 model=npn13G2_5t spiceprefix=X Nx=2}
C {lab_pin.sym} 20 150 0 0 {name=l29 lab=kf2}
C {lab_pin.sym} -40 200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l31 lab=ef2}
C {lab_pin.sym} 50 250 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 70 200 0 0 {name=l33 lab=vss}
T {QFS2: Nx=2 sink, other side} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RFS2 w=1e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 170 0 0 {name=l34 lab=ef2}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=vss}
T {RFS2: 500 ohm} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RMP w=1e-6 l=3.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 170 0 0 {name=l36 lab=vcc}
C {lab_pin.sym} 520 230 0 0 {name=l37 lab=mp}
T {RMP: 875 ohm load: 350 mV swing at 0.4 mA, RC about 18 ps with 20 fF} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RMN w=1e-6 l=3.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l38 lab=vcc}
C {lab_pin.sym} 780 230 0 0 {name=l39 lab=mn}
T {RMN: 875 ohm load} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 200 0 0 {name=QMD1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 150 0 0 {name=l40 lab=mn}
C {lab_pin.sym} 1000 200 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=mt}
C {lab_pin.sym} 1090 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1110 200 0 0 {name=l44 lab=vss}
T {QMD1: Nx=1 data pair: 0.4 mA is near peak fT for one 0.07x0.9 um emitter} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1300 200 0 0 {name=QMD2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 150 0 0 {name=l45 lab=mp}
C {lab_pin.sym} 1260 200 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=mt}
C {lab_pin.sym} 1350 250 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1370 200 0 0 {name=l49 lab=vss}
T {QMD2: Nx=1 data pair} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1560 200 0 0 {name=QMX1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 150 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 1520 200 0 0 {name=l51 lab=mp}
C {lab_pin.sym} 1580 250 0 0 {name=l52 lab=mh}
C {lab_pin.sym} 1610 250 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1630 200 0 0 {name=l54 lab=vss}
T {QMX1: Nx=1 hold (cross-coupled) pair} 1500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1820 200 0 0 {name=QMX2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 150 0 0 {name=l55 lab=mp}
C {lab_pin.sym} 1780 200 0 0 {name=l56 lab=mn}
C {lab_pin.sym} 1840 250 0 0 {name=l57 lab=mh}
C {lab_pin.sym} 1870 250 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1890 200 0 0 {name=l59 lab=vss}
T {QMX2: Nx=1 hold pair} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 400 0 0 {name=QMC1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 20 350 0 0 {name=l60 lab=mt}
C {lab_pin.sym} -40 400 0 0 {name=l61 lab=ckp}
C {lab_pin.sym} 20 450 0 0 {name=l62 lab=tm}
C {lab_pin.sym} 50 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 70 400 0 0 {name=l64 lab=vss}
T {QMC1: Nx=1 clock pair, base one Vbe under the data pair} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 260 400 0 0 {name=QMC2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 280 350 0 0 {name=l65 lab=mh}
C {lab_pin.sym} 220 400 0 0 {name=l66 lab=ckn}
C {lab_pin.sym} 280 450 0 0 {name=l67 lab=tm}
C {lab_pin.sym} 310 450 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 330 400 0 0 {name=l69 lab=vss}
T {QMC2: Nx=1 clock pair} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 520 400 0 0 {name=QMT model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 540 350 0 0 {name=l70 lab=tm}
C {lab_pin.sym} 480 400 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 540 450 0 0 {name=l72 lab=etm}
C {lab_pin.sym} 570 450 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 590 400 0 0 {name=l74 lab=vss}
T {QMT: Nx=4 tail: 4 x 100 uA = 0.4 mA, Vce about 0.6 V} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RMT w=2e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 370 0 0 {name=l75 lab=etm}
C {lab_pin.sym} 780 430 0 0 {name=l76 lab=vss}
T {RMT: 250 ohm: 0.1 V at 0.4 mA (1 kohm / 4)} 720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RSP w=1e-6 l=3.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 370 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1040 430 0 0 {name=l78 lab=outp}
T {RSP: 875 ohm load} 980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RSN w=1e-6 l=3.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 370 0 0 {name=l79 lab=vcc}
C {lab_pin.sym} 1300 430 0 0 {name=l80 lab=outn}
T {RSN: 875 ohm load} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1560 400 0 0 {name=QSD1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 350 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1520 400 0 0 {name=l82 lab=mn}
C {lab_pin.sym} 1580 450 0 0 {name=l83 lab=st}
C {lab_pin.sym} 1610 450 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1630 400 0 0 {name=l85 lab=vss}
T {QSD1: Nx=1 data pair} 1500 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1820 400 0 0 {name=QSD2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 350 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 1780 400 0 0 {name=l87 lab=mp}
C {lab_pin.sym} 1840 450 0 0 {name=l88 lab=st}
C {lab_pin.sym} 1870 450 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1890 400 0 0 {name=l90 lab=vss}
T {QSD2: Nx=1 data pair} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 600 0 0 {name=QSX1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 20 550 0 0 {name=l91 lab=outn}
C {lab_pin.sym} -40 600 0 0 {name=l92 lab=outp}
C {lab_pin.sym} 20 650 0 0 {name=l93 lab=sh}
C {lab_pin.sym} 50 650 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 70 600 0 0 {name=l95 lab=vss}
T {QSX1: Nx=1 hold pair} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 260 600 0 0 {name=QSX2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 280 550 0 0 {name=l96 lab=outp}
C {lab_pin.sym} 220 600 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 280 650 0 0 {name=l98 lab=sh}
C {lab_pin.sym} 310 650 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 330 600 0 0 {name=l100 lab=vss}
T {QSX2: Nx=1 hold pair} 200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 520 600 0 0 {name=QSC1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 540 550 0 0 {name=l101 lab=st}
C {lab_pin.sym} 480 600 0 0 {name=l102 lab=ckn}
C {lab_pin.sym} 540 650 0 0 {name=l103 lab=ts}
C {lab_pin.sym} 570 650 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 590 600 0 0 {name=l105 lab=vss}
T {QSC1: Nx=1 clock pair} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 780 600 0 0 {name=QSC2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 800 550 0 0 {name=l106 lab=sh}
C {lab_pin.sym} 740 600 0 0 {name=l107 lab=ckp}
C {lab_pin.sym} 800 650 0 0 {name=l108 lab=ts}
C {lab_pin.sym} 830 650 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 850 600 0 0 {name=l110 lab=vss}
T {QSC2: Nx=1 clock pair} 720 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 600 0 0 {name=QST model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 550 0 0 {name=l111 lab=ts}
C {lab_pin.sym} 1000 600 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 1060 650 0 0 {name=l113 lab=ets}
C {lab_pin.sym} 1090 650 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1110 600 0 0 {name=l115 lab=vss}
T {QST: Nx=4 tail, 0.4 mA} 980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RST w=2e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 570 0 0 {name=l116 lab=ets}
C {lab_pin.sym} 1300 630 0 0 {name=l117 lab=vss}
T {RST: 250 ohm} 1240 650 0 0 0.2 0.2 {}
C {capa.sym} 1560 600 0 0 {name=Cw_ckp m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 570 0 0 {name=l118 lab=ckp}
C {lab_pin.sym} 1560 630 0 0 {name=l119 lab=vss}
T {Cw_ckp: wire load estimate, until drawn} 1500 650 0 0 0.2 0.2 {}
C {capa.sym} 1820 600 0 0 {name=Cw_ckn m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 570 0 0 {name=l120 lab=ckn}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=vss}
T {Cw_ckn: wire load estimate, until drawn} 1760 650 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw_mp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l122 lab=mp}
C {lab_pin.sym} 0 830 0 0 {name=l123 lab=vss}
T {Cw_mp: wire load estimate, until drawn} -60 850 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cw_mn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 770 0 0 {name=l124 lab=mn}
C {lab_pin.sym} 260 830 0 0 {name=l125 lab=vss}
T {Cw_mn: wire load estimate, until drawn} 200 850 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=Cw_outp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 520 830 0 0 {name=l127 lab=vss}
T {Cw_outp: wire load estimate, until drawn} 460 850 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=Cw_outn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 770 0 0 {name=l128 lab=outn}
C {lab_pin.sym} 780 830 0 0 {name=l129 lab=vss}
T {Cw_outn: wire load estimate, until drawn} 720 850 0 0 0.2 0.2 {}
T {Cascodes: with vcc up and no tail current (en low, or bias_gen starting) the followers' emitters sit near vcc - 0.5 V, and the sinks would hold all of it (2.1 V at ff_cold, 105 C). QFC1 and QFC2 on cb = 0.6 vcc split it, and RMB and RSB hold the latch tails' collectors down in that state.} -400 980 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RCB1 w=1e-6 l=153.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1070 0 0 {name=lrcb1a lab=vcc}
C {lab_pin.sym} 0 1130 0 0 {name=lrcb1b lab=cb}
T {RCB1: 40 kohm over RCB2's 60 kohm: cb = 0.6 vcc at 25 uA} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1100 0 0 {name=RCB2 w=1e-6 l=230.8e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 1070 0 0 {name=lrcb2a lab=cb}
C {lab_pin.sym} 260 1130 0 0 {name=lrcb2b lab=vss}
T {RCB2: 60 kohm; 24 kohm seen from cb, 40 mV under the cascodes' base current at ss_hot} 200 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 780 1100 0 0 {name=QFC1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1050 0 0 {name=lqfc1c lab=cf1}
C {lab_pin.sym} 740 1100 0 0 {name=lqfc1b lab=cb}
C {lab_pin.sym} 800 1150 0 0 {name=lqfc1e lab=kf1}
C {lab_pin.sym} 830 1150 0 0 {name=lqfc1s lab=vss}
C {lab_pin.sym} 850 1100 0 0 {name=lqfc1t lab=vss}
T {QFC1: Nx=1 cascode at the sink's 200 uA; QFS1 at 0.5 V running at ss_hot, under 1.2 V with no current} 720 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 1100 0 0 {name=QFC2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1050 0 0 {name=lqfc2c lab=cf2}
C {lab_pin.sym} 1000 1100 0 0 {name=lqfc2b lab=cb}
C {lab_pin.sym} 1060 1150 0 0 {name=lqfc2e lab=kf2}
C {lab_pin.sym} 1090 1150 0 0 {name=lqfc2s lab=vss}
C {lab_pin.sym} 1110 1100 0 0 {name=lqfc2t lab=vss}
T {QFC2: as QFC1} 980 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1100 0 0 {name=RMB w=1e-6 l=192.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 1070 0 0 {name=lrmba lab=tm}
C {lab_pin.sym} 1300 1130 0 0 {name=lrmbb lab=vss}
T {RMB: 50 kohm rppd bleed (in rhigh the deck's operating point at ff_cold, 105 C failed to converge): with no tail current it draws 30 uA through QF1 and the clock pair, holding QMT under 1.6 V (1.68 V at ff_cold, 105 C without it); 14 uA running} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1100 0 0 {name=RSB w=1e-6 l=192.3e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 1070 0 0 {name=lrsba lab=ts}
C {lab_pin.sym} 1560 1130 0 0 {name=lrsbb lab=vss}
T {RSB: as RMB, for QST} 1500 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=CCB1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=lccb1a lab=vcc}
C {lab_pin.sym} 520 1130 0 0 {name=lccb1b lab=cb}
T {CCB1: 0.6 pF from vcc over CCB2, the resistors' ratio: cb follows a 2 ns supply ramp at 0.6 vcc (with a capacitor to vss alone cb lagged, and the ramp put 1.90 V on QFC2)} 460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1300 0 0 {name=CCB2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=lccb2a lab=cb}
C {lab_pin.sym} 520 1330 0 0 {name=lccb2b lab=vss}
T {CCB2: 0.4 pF to vss, holds cb against the tails' swing through the cascodes} 460 1350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
