v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_ring: three-stage differential HBT CML ring on vcc; each stage is a switching pair plus a cross-coupled (latch) pair on one resistor load; the latch holds the old state until the switching pair overcomes it, so the stage delay is about R C ln(2 Im/(Im - Il)): more main current Im (from tune) = faster; the ratio Im/Il, not the swing, sets the delay. A 5-bit differential cap_cmim bank on every stage output sets the band; a set band bit removes capacitance (band 0 slowest, band 31 fastest). tune: a current (about 12..93 uA over vctrl = 0..vdd at tt) into an npn diode, mirrored x4 into each stage's main tail. ibias: 100 uA into an npn diode.} -400 -800 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=tune}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=band4}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=band3}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=band0}
C {opin.sym} -400 -320 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=eb}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vss}
T {QB: Nx=2 diode for the 100 uA of ibias: 50 uA a unit emitter (pin about 0.95 V with RB)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RB w=1e-6 l=7.42e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l16 lab=eb}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=vss}
T {RB: 2 kohm, 0.2 V degeneration: mirrors set by emitter ratio, tail noise down 5x} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l18 lab=tune}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=tune}
C {lab_pin.sym} 660 30 0 0 {name=l20 lab=et}
C {lab_pin.sym} 660 0 0 0 {name=l21 lab=vss}
T {QT: Nx=1 diode taking the tune current from vco_ctl} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RT w=1e-6 l=7.42e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 -30 0 0 {name=l22 lab=et}
C {lab_pin.sym} 960 30 0 0 {name=l23 lab=vss}
T {RT: 2 kohm, as RB} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RLP1 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 -30 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 1280 30 0 0 {name=l25 lab=p1}
T {RLP1: 500 ohm load: swing (Im + Il) R, about 0.3 V a side at mid control} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RLN1 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 -30 0 0 {name=l26 lab=vcc}
C {lab_pin.sym} 1600 30 0 0 {name=l27 lab=n1}
T {RLN1: 500 ohm load} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=QS1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 1900 0 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1940 30 0 0 {name=l30 lab=em1}
C {lab_pin.sym} 1940 0 0 0 {name=l31 lab=vss}
T {QS1a: Nx=1 switching pair, 0.2..0.5 mA a device: near peak fT (about 300 GHz)} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=QS1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l32 lab=p1}
C {lab_pin.sym} 2220 0 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 2260 30 0 0 {name=l34 lab=em1}
C {lab_pin.sym} 2260 0 0 0 {name=l35 lab=vss}
T {QS1b: Nx=1} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QL1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l36 lab=n1}
C {lab_pin.sym} -20 260 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 20 290 0 0 {name=l38 lab=el1}
C {lab_pin.sym} 20 260 0 0 {name=l39 lab=vss}
T {QL1a: Nx=1 latch pair: hysteresis that tune overcomes} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 260 0 0 {name=QL1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 230 0 0 {name=l40 lab=p1}
C {lab_pin.sym} 300 260 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 340 290 0 0 {name=l42 lab=el1}
C {lab_pin.sym} 340 260 0 0 {name=l43 lab=vss}
T {QL1b: Nx=1} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 260 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 660 230 0 0 {name=l44 lab=em1}
C {lab_pin.sym} 620 260 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 660 290 0 0 {name=l46 lab=rm1}
C {lab_pin.sym} 660 260 0 0 {name=l47 lab=vss}
T {QM1: Nx=5: fixed main tail 250 uA (keeps the ring alive at vctrl = 0)} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=RM1 w=1e-6 l=2.81e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 230 0 0 {name=l48 lab=rm1}
C {lab_pin.sym} 960 290 0 0 {name=l49 lab=vss}
T {RM1: 4 kohm / 5 (2 kohm x 2 / Nx)} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1300 230 0 0 {name=l50 lab=em1}
C {lab_pin.sym} 1260 260 0 0 {name=l51 lab=tune}
C {lab_pin.sym} 1300 290 0 0 {name=l52 lab=rv1}
C {lab_pin.sym} 1300 260 0 0 {name=l53 lab=vss}
T {QV1: Nx=4: tune current x 4 added to the main tail} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=RV1 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=rv1}
C {lab_pin.sym} 1600 290 0 0 {name=l55 lab=vss}
T {RV1: 2 kohm / 4} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 260 0 0 {name=QLT1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1940 230 0 0 {name=l56 lab=el1}
C {lab_pin.sym} 1900 260 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 1940 290 0 0 {name=l58 lab=rl1}
C {lab_pin.sym} 1940 260 0 0 {name=l59 lab=vss}
T {QLT1: Nx=3: latch tail 150 uA} 1860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=RLT1 w=1e-6 l=4.86e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2240 230 0 0 {name=l60 lab=rl1}
C {lab_pin.sym} 2240 290 0 0 {name=l61 lab=vss}
T {RLT1: 4 kohm / 3} 2180 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=CwP1 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 490 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 0 550 0 0 {name=l63 lab=vss}
T {CwP1: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} -60 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 520 0 0 {name=CwN1 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 490 0 0 {name=l64 lab=n1}
C {lab_pin.sym} 320 550 0 0 {name=l65 lab=vss}
T {CwN1: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=CB1p0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 640 550 0 0 {name=l67 lab=x1p0}
T {CB1p0: 1 x 8 fF bank capacitor, bottom plate switched} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=CB1n0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l68 lab=n1}
C {lab_pin.sym} 960 550 0 0 {name=l69 lab=x1n0}
T {CB1n0: 1 x 8 fF} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l70 lab=x1p0}
C {lab_pin.sym} 1260 520 0 0 {name=l71 lab=g0}
C {lab_pin.sym} 1300 550 0 0 {name=l72 lab=x1n0}
C {lab_pin.sym} 1300 520 0 0 {name=l73 lab=vss}
T {MS10: 1 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 1220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MP1p0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l74 lab=x1p0}
C {lab_pin.sym} 1580 520 0 0 {name=l75 lab=g0}
C {lab_pin.sym} 1620 550 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l77 lab=vss}
T {MP1p0: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MP1n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l78 lab=x1n0}
C {lab_pin.sym} 1900 520 0 0 {name=l79 lab=g0}
C {lab_pin.sym} 1940 550 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l81 lab=vss}
T {MP1n0: minimum pull-down} 1860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 520 0 0 {name=CB1p1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 490 0 0 {name=l82 lab=p1}
C {lab_pin.sym} 2240 550 0 0 {name=l83 lab=x1p1}
T {CB1p1: 2 x 8 fF bank capacitor, bottom plate switched} 2180 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CB1n1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 0 810 0 0 {name=l85 lab=x1n1}
T {CB1n1: 2 x 8 fF} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MS11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l86 lab=x1p1}
C {lab_pin.sym} 300 780 0 0 {name=l87 lab=g1}
C {lab_pin.sym} 340 810 0 0 {name=l88 lab=x1n1}
C {lab_pin.sym} 340 780 0 0 {name=l89 lab=vss}
T {MS11: 2 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MP1p1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l90 lab=x1p1}
C {lab_pin.sym} 620 780 0 0 {name=l91 lab=g1}
C {lab_pin.sym} 660 810 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l93 lab=vss}
T {MP1p1: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MP1n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l94 lab=x1n1}
C {lab_pin.sym} 940 780 0 0 {name=l95 lab=g1}
C {lab_pin.sym} 980 810 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l97 lab=vss}
T {MP1n1: minimum pull-down} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=CB1p2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l98 lab=p1}
C {lab_pin.sym} 1280 810 0 0 {name=l99 lab=x1p2}
T {CB1p2: 4 x 8 fF bank capacitor, bottom plate switched} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=CB1n2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l100 lab=n1}
C {lab_pin.sym} 1600 810 0 0 {name=l101 lab=x1n2}
T {CB1n2: 4 x 8 fF} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=MS12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l102 lab=x1p2}
C {lab_pin.sym} 1900 780 0 0 {name=l103 lab=g2}
C {lab_pin.sym} 1940 810 0 0 {name=l104 lab=x1n2}
C {lab_pin.sym} 1940 780 0 0 {name=l105 lab=vss}
T {MS12: 4 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 780 0 0 {name=MP1p2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l106 lab=x1p2}
C {lab_pin.sym} 2220 780 0 0 {name=l107 lab=g2}
C {lab_pin.sym} 2260 810 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2260 780 0 0 {name=l109 lab=vss}
T {MP1p2: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 2180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MP1n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l110 lab=x1n2}
C {lab_pin.sym} -20 1040 0 0 {name=l111 lab=g2}
C {lab_pin.sym} 20 1070 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l113 lab=vss}
T {MP1n2: minimum pull-down} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1040 0 0 {name=CB1p3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l114 lab=p1}
C {lab_pin.sym} 320 1070 0 0 {name=l115 lab=x1p3}
T {CB1p3: 8 x 8 fF bank capacitor, bottom plate switched} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=CB1n3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l116 lab=n1}
C {lab_pin.sym} 640 1070 0 0 {name=l117 lab=x1n3}
T {CB1n3: 8 x 8 fF} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MS13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l118 lab=x1p3}
C {lab_pin.sym} 940 1040 0 0 {name=l119 lab=g3}
C {lab_pin.sym} 980 1070 0 0 {name=l120 lab=x1n3}
C {lab_pin.sym} 980 1040 0 0 {name=l121 lab=vss}
T {MS13: 8 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MP1p3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l122 lab=x1p3}
C {lab_pin.sym} 1260 1040 0 0 {name=l123 lab=g3}
C {lab_pin.sym} 1300 1070 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1300 1040 0 0 {name=l125 lab=vss}
T {MP1p3: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MP1n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l126 lab=x1n3}
C {lab_pin.sym} 1580 1040 0 0 {name=l127 lab=g3}
C {lab_pin.sym} 1620 1070 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l129 lab=vss}
T {MP1n3: minimum pull-down} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1040 0 0 {name=CB1p4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l130 lab=p1}
C {lab_pin.sym} 1920 1070 0 0 {name=l131 lab=x1p4}
T {CB1p4: 16 x 8 fF bank capacitor, bottom plate switched} 1860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1040 0 0 {name=CB1n4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1010 0 0 {name=l132 lab=n1}
C {lab_pin.sym} 2240 1070 0 0 {name=l133 lab=x1n4}
T {CB1n4: 16 x 8 fF} 2180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MS14 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l134 lab=x1p4}
C {lab_pin.sym} -20 1300 0 0 {name=l135 lab=g4}
C {lab_pin.sym} 20 1330 0 0 {name=l136 lab=x1n4}
C {lab_pin.sym} 20 1300 0 0 {name=l137 lab=vss}
T {MS14: 16 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MP1p4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l138 lab=x1p4}
C {lab_pin.sym} 300 1300 0 0 {name=l139 lab=g4}
C {lab_pin.sym} 340 1330 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 340 1300 0 0 {name=l141 lab=vss}
T {MP1p4: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MP1n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l142 lab=x1n4}
C {lab_pin.sym} 620 1300 0 0 {name=l143 lab=g4}
C {lab_pin.sym} 660 1330 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l145 lab=vss}
T {MP1n4: minimum pull-down} 580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1300 0 0 {name=RLP2 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 1270 0 0 {name=l146 lab=vcc}
C {lab_pin.sym} 960 1330 0 0 {name=l147 lab=p2}
T {RLP2: 500 ohm load: swing (Im + Il) R, about 0.3 V a side at mid control} 900 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1300 0 0 {name=RLN2 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 1270 0 0 {name=l148 lab=vcc}
C {lab_pin.sym} 1280 1330 0 0 {name=l149 lab=n2}
T {RLN2: 500 ohm load} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1300 0 0 {name=QS2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1270 0 0 {name=l150 lab=n2}
C {lab_pin.sym} 1580 1300 0 0 {name=l151 lab=p1}
C {lab_pin.sym} 1620 1330 0 0 {name=l152 lab=em2}
C {lab_pin.sym} 1620 1300 0 0 {name=l153 lab=vss}
T {QS2a: Nx=1 switching pair, 0.2..0.5 mA a device: near peak fT (about 300 GHz)} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 1300 0 0 {name=QS2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 1270 0 0 {name=l154 lab=p2}
C {lab_pin.sym} 1900 1300 0 0 {name=l155 lab=n1}
C {lab_pin.sym} 1940 1330 0 0 {name=l156 lab=em2}
C {lab_pin.sym} 1940 1300 0 0 {name=l157 lab=vss}
T {QS2b: Nx=1} 1860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1300 0 0 {name=QL2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1270 0 0 {name=l158 lab=n2}
C {lab_pin.sym} 2220 1300 0 0 {name=l159 lab=p2}
C {lab_pin.sym} 2260 1330 0 0 {name=l160 lab=el2}
C {lab_pin.sym} 2260 1300 0 0 {name=l161 lab=vss}
T {QL2a: Nx=1 latch pair: hysteresis that tune overcomes} 2180 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QL2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 0 {name=l162 lab=p2}
C {lab_pin.sym} -20 1560 0 0 {name=l163 lab=n2}
C {lab_pin.sym} 20 1590 0 0 {name=l164 lab=el2}
C {lab_pin.sym} 20 1560 0 0 {name=l165 lab=vss}
T {QL2b: Nx=1} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1560 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 340 1530 0 0 {name=l166 lab=em2}
C {lab_pin.sym} 300 1560 0 0 {name=l167 lab=ibias}
C {lab_pin.sym} 340 1590 0 0 {name=l168 lab=rm2}
C {lab_pin.sym} 340 1560 0 0 {name=l169 lab=vss}
T {QM2: Nx=5: fixed main tail 250 uA (keeps the ring alive at vctrl = 0)} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=RM2 w=1e-6 l=2.81e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 1530 0 0 {name=l170 lab=rm2}
C {lab_pin.sym} 640 1590 0 0 {name=l171 lab=vss}
T {RM2: 4 kohm / 5 (2 kohm x 2 / Nx)} 580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1560 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 980 1530 0 0 {name=l172 lab=em2}
C {lab_pin.sym} 940 1560 0 0 {name=l173 lab=tune}
C {lab_pin.sym} 980 1590 0 0 {name=l174 lab=rv2}
C {lab_pin.sym} 980 1560 0 0 {name=l175 lab=vss}
T {QV2: Nx=4: tune current x 4 added to the main tail} 900 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1560 0 0 {name=RV2 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 1530 0 0 {name=l176 lab=rv2}
C {lab_pin.sym} 1280 1590 0 0 {name=l177 lab=vss}
T {RV2: 2 kohm / 4} 1220 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1560 0 0 {name=QLT2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1620 1530 0 0 {name=l178 lab=el2}
C {lab_pin.sym} 1580 1560 0 0 {name=l179 lab=ibias}
C {lab_pin.sym} 1620 1590 0 0 {name=l180 lab=rl2}
C {lab_pin.sym} 1620 1560 0 0 {name=l181 lab=vss}
T {QLT2: Nx=3: latch tail 150 uA} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1560 0 0 {name=RLT2 w=1e-6 l=4.86e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1920 1530 0 0 {name=l182 lab=rl2}
C {lab_pin.sym} 1920 1590 0 0 {name=l183 lab=vss}
T {RLT2: 4 kohm / 3} 1860 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 1560 0 0 {name=CwP2 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1530 0 0 {name=l184 lab=p2}
C {lab_pin.sym} 2240 1590 0 0 {name=l185 lab=vss}
T {CwP2: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} 2180 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=CwN2 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1790 0 0 {name=l186 lab=n2}
C {lab_pin.sym} 0 1850 0 0 {name=l187 lab=vss}
T {CwN2: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=CB2p0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l188 lab=p2}
C {lab_pin.sym} 320 1850 0 0 {name=l189 lab=x2p0}
T {CB2p0: 1 x 8 fF bank capacitor, bottom plate switched} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=CB2n0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l190 lab=n2}
C {lab_pin.sym} 640 1850 0 0 {name=l191 lab=x2n0}
T {CB2n0: 1 x 8 fF} 580 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MS20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 0 {name=l192 lab=x2p0}
C {lab_pin.sym} 940 1820 0 0 {name=l193 lab=g0}
C {lab_pin.sym} 980 1850 0 0 {name=l194 lab=x2n0}
C {lab_pin.sym} 980 1820 0 0 {name=l195 lab=vss}
T {MS20: 1 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 900 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1820 0 0 {name=MP2p0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l196 lab=x2p0}
C {lab_pin.sym} 1260 1820 0 0 {name=l197 lab=g0}
C {lab_pin.sym} 1300 1850 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1300 1820 0 0 {name=l199 lab=vss}
T {MP2p0: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 1220 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MP2n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l200 lab=x2n0}
C {lab_pin.sym} 1580 1820 0 0 {name=l201 lab=g0}
C {lab_pin.sym} 1620 1850 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1620 1820 0 0 {name=l203 lab=vss}
T {MP2n0: minimum pull-down} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1820 0 0 {name=CB2p1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1790 0 0 {name=l204 lab=p2}
C {lab_pin.sym} 1920 1850 0 0 {name=l205 lab=x2p1}
T {CB2p1: 2 x 8 fF bank capacitor, bottom plate switched} 1860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1820 0 0 {name=CB2n1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 0 {name=l206 lab=n2}
C {lab_pin.sym} 2240 1850 0 0 {name=l207 lab=x2n1}
T {CB2n1: 2 x 8 fF} 2180 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MS21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l208 lab=x2p1}
C {lab_pin.sym} -20 2080 0 0 {name=l209 lab=g1}
C {lab_pin.sym} 20 2110 0 0 {name=l210 lab=x2n1}
C {lab_pin.sym} 20 2080 0 0 {name=l211 lab=vss}
T {MS21: 2 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=MP2p1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 0 {name=l212 lab=x2p1}
C {lab_pin.sym} 300 2080 0 0 {name=l213 lab=g1}
C {lab_pin.sym} 340 2110 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 340 2080 0 0 {name=l215 lab=vss}
T {MP2p1: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=MP2n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 0 {name=l216 lab=x2n1}
C {lab_pin.sym} 620 2080 0 0 {name=l217 lab=g1}
C {lab_pin.sym} 660 2110 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 660 2080 0 0 {name=l219 lab=vss}
T {MP2n1: minimum pull-down} 580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2080 0 0 {name=CB2p2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2050 0 0 {name=l220 lab=p2}
C {lab_pin.sym} 960 2110 0 0 {name=l221 lab=x2p2}
T {CB2p2: 4 x 8 fF bank capacitor, bottom plate switched} 900 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2080 0 0 {name=CB2n2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l222 lab=n2}
C {lab_pin.sym} 1280 2110 0 0 {name=l223 lab=x2n2}
T {CB2n2: 4 x 8 fF} 1220 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MS22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l224 lab=x2p2}
C {lab_pin.sym} 1580 2080 0 0 {name=l225 lab=g2}
C {lab_pin.sym} 1620 2110 0 0 {name=l226 lab=x2n2}
C {lab_pin.sym} 1620 2080 0 0 {name=l227 lab=vss}
T {MS22: 4 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 1540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2080 0 0 {name=MP2p2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l228 lab=x2p2}
C {lab_pin.sym} 1900 2080 0 0 {name=l229 lab=g2}
C {lab_pin.sym} 1940 2110 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1940 2080 0 0 {name=l231 lab=vss}
T {MP2p2: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 1860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2080 0 0 {name=MP2n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2050 0 0 {name=l232 lab=x2n2}
C {lab_pin.sym} 2220 2080 0 0 {name=l233 lab=g2}
C {lab_pin.sym} 2260 2110 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 2260 2080 0 0 {name=l235 lab=vss}
T {MP2n2: minimum pull-down} 2180 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CB2p3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l236 lab=p2}
C {lab_pin.sym} 0 2370 0 0 {name=l237 lab=x2p3}
T {CB2p3: 8 x 8 fF bank capacitor, bottom plate switched} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2340 0 0 {name=CB2n3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l238 lab=n2}
C {lab_pin.sym} 320 2370 0 0 {name=l239 lab=x2n3}
T {CB2n3: 8 x 8 fF} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=MS23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 0 {name=l240 lab=x2p3}
C {lab_pin.sym} 620 2340 0 0 {name=l241 lab=g3}
C {lab_pin.sym} 660 2370 0 0 {name=l242 lab=x2n3}
C {lab_pin.sym} 660 2340 0 0 {name=l243 lab=vss}
T {MS23: 8 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 580 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=MP2p3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l244 lab=x2p3}
C {lab_pin.sym} 940 2340 0 0 {name=l245 lab=g3}
C {lab_pin.sym} 980 2370 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l247 lab=vss}
T {MP2p3: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 900 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2340 0 0 {name=MP2n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l248 lab=x2n3}
C {lab_pin.sym} 1260 2340 0 0 {name=l249 lab=g3}
C {lab_pin.sym} 1300 2370 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1300 2340 0 0 {name=l251 lab=vss}
T {MP2n3: minimum pull-down} 1220 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2340 0 0 {name=CB2p4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 0 {name=l252 lab=p2}
C {lab_pin.sym} 1600 2370 0 0 {name=l253 lab=x2p4}
T {CB2p4: 16 x 8 fF bank capacitor, bottom plate switched} 1540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2340 0 0 {name=CB2n4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2310 0 0 {name=l254 lab=n2}
C {lab_pin.sym} 1920 2370 0 0 {name=l255 lab=x2n4}
T {CB2n4: 16 x 8 fF} 1860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2340 0 0 {name=MS24 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 0 {name=l256 lab=x2p4}
C {lab_pin.sym} 2220 2340 0 0 {name=l257 lab=g4}
C {lab_pin.sym} 2260 2370 0 0 {name=l258 lab=x2n4}
C {lab_pin.sym} 2260 2340 0 0 {name=l259 lab=vss}
T {MS24: 16 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 2180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MP2p4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l260 lab=x2p4}
C {lab_pin.sym} -20 2600 0 0 {name=l261 lab=g4}
C {lab_pin.sym} 20 2630 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l263 lab=vss}
T {MP2p4: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MP2n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 0 {name=l264 lab=x2n4}
C {lab_pin.sym} 300 2600 0 0 {name=l265 lab=g4}
C {lab_pin.sym} 340 2630 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 340 2600 0 0 {name=l267 lab=vss}
T {MP2n4: minimum pull-down} 260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2600 0 0 {name=RLP3 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 2570 0 0 {name=l268 lab=vcc}
C {lab_pin.sym} 640 2630 0 0 {name=l269 lab=outp}
T {RLP3: 500 ohm load: swing (Im + Il) R, about 0.3 V a side at mid control} 580 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2600 0 0 {name=RLN3 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 2570 0 0 {name=l270 lab=vcc}
C {lab_pin.sym} 960 2630 0 0 {name=l271 lab=outn}
T {RLN3: 500 ohm load} 900 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 2600 0 0 {name=QS3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 2570 0 0 {name=l272 lab=outn}
C {lab_pin.sym} 1260 2600 0 0 {name=l273 lab=p2}
C {lab_pin.sym} 1300 2630 0 0 {name=l274 lab=em3}
C {lab_pin.sym} 1300 2600 0 0 {name=l275 lab=vss}
T {QS3a: Nx=1 switching pair, 0.2..0.5 mA a device: near peak fT (about 300 GHz)} 1220 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 2600 0 0 {name=QS3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2570 0 0 {name=l276 lab=outp}
C {lab_pin.sym} 1580 2600 0 0 {name=l277 lab=n2}
C {lab_pin.sym} 1620 2630 0 0 {name=l278 lab=em3}
C {lab_pin.sym} 1620 2600 0 0 {name=l279 lab=vss}
T {QS3b: Nx=1} 1540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 2600 0 0 {name=QL3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 2570 0 0 {name=l280 lab=outn}
C {lab_pin.sym} 1900 2600 0 0 {name=l281 lab=outp}
C {lab_pin.sym} 1940 2630 0 0 {name=l282 lab=el3}
C {lab_pin.sym} 1940 2600 0 0 {name=l283 lab=vss}
T {QL3a: Nx=1 latch pair: hysteresis that tune overcomes} 1860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 2600 0 0 {name=QL3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 2570 0 0 {name=l284 lab=outp}
C {lab_pin.sym} 2220 2600 0 0 {name=l285 lab=outn}
C {lab_pin.sym} 2260 2630 0 0 {name=l286 lab=el3}
C {lab_pin.sym} 2260 2600 0 0 {name=l287 lab=vss}
T {QL3b: Nx=1} 2180 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2860 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 2830 0 0 {name=l288 lab=em3}
C {lab_pin.sym} -20 2860 0 0 {name=l289 lab=ibias}
C {lab_pin.sym} 20 2890 0 0 {name=l290 lab=rm3}
C {lab_pin.sym} 20 2860 0 0 {name=l291 lab=vss}
T {QM3: Nx=5: fixed main tail 250 uA (keeps the ring alive at vctrl = 0)} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2860 0 0 {name=RM3 w=1e-6 l=2.81e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 2830 0 0 {name=l292 lab=rm3}
C {lab_pin.sym} 320 2890 0 0 {name=l293 lab=vss}
T {RM3: 4 kohm / 5 (2 kohm x 2 / Nx)} 260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 2860 0 0 {name=QV3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 660 2830 0 0 {name=l294 lab=em3}
C {lab_pin.sym} 620 2860 0 0 {name=l295 lab=tune}
C {lab_pin.sym} 660 2890 0 0 {name=l296 lab=rv3}
C {lab_pin.sym} 660 2860 0 0 {name=l297 lab=vss}
T {QV3: Nx=4: tune current x 4 added to the main tail} 580 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2860 0 0 {name=RV3 w=2e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 2830 0 0 {name=l298 lab=rv3}
C {lab_pin.sym} 960 2890 0 0 {name=l299 lab=vss}
T {RV3: 2 kohm / 4} 900 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 2860 0 0 {name=QLT3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1300 2830 0 0 {name=l300 lab=el3}
C {lab_pin.sym} 1260 2860 0 0 {name=l301 lab=ibias}
C {lab_pin.sym} 1300 2890 0 0 {name=l302 lab=rl3}
C {lab_pin.sym} 1300 2860 0 0 {name=l303 lab=vss}
T {QLT3: Nx=3: latch tail 150 uA} 1220 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2860 0 0 {name=RLT3 w=1e-6 l=4.86e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 2830 0 0 {name=l304 lab=rl3}
C {lab_pin.sym} 1600 2890 0 0 {name=l305 lab=vss}
T {RLT3: 4 kohm / 3} 1540 2910 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 2860 0 0 {name=CwP3 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 2830 0 0 {name=l306 lab=outp}
C {lab_pin.sym} 1920 2890 0 0 {name=l307 lab=vss}
T {CwP3: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} 1860 2910 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 2860 0 0 {name=CwN3 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2830 0 0 {name=l308 lab=outn}
C {lab_pin.sym} 2240 2890 0 0 {name=l309 lab=vss}
T {CwN3: wire load estimate, until drawn (24 fF: band 31 at 0.6 of bare speed)} 2180 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3120 0 0 {name=CB3p0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l310 lab=outp}
C {lab_pin.sym} 0 3150 0 0 {name=l311 lab=x3p0}
T {CB3p0: 1 x 8 fF bank capacitor, bottom plate switched} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3120 0 0 {name=CB3n0 model=cap_cmim w=2.31e-6 l=2.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3090 0 0 {name=l312 lab=outn}
C {lab_pin.sym} 320 3150 0 0 {name=l313 lab=x3n0}
T {CB3n0: 1 x 8 fF} 260 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=MS30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l314 lab=x3p0}
C {lab_pin.sym} 620 3120 0 0 {name=l315 lab=g0}
C {lab_pin.sym} 660 3150 0 0 {name=l316 lab=x3n0}
C {lab_pin.sym} 660 3120 0 0 {name=l317 lab=vss}
T {MS30: 1 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 580 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3120 0 0 {name=MP3p0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l318 lab=x3p0}
C {lab_pin.sym} 940 3120 0 0 {name=l319 lab=g0}
C {lab_pin.sym} 980 3150 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 980 3120 0 0 {name=l321 lab=vss}
T {MP3p0: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 900 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3120 0 0 {name=MP3n0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 0 {name=l322 lab=x3n0}
C {lab_pin.sym} 1260 3120 0 0 {name=l323 lab=g0}
C {lab_pin.sym} 1300 3150 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 1300 3120 0 0 {name=l325 lab=vss}
T {MP3n0: minimum pull-down} 1220 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3120 0 0 {name=CB3p1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3090 0 0 {name=l326 lab=outp}
C {lab_pin.sym} 1600 3150 0 0 {name=l327 lab=x3p1}
T {CB3p1: 2 x 8 fF bank capacitor, bottom plate switched} 1540 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 3120 0 0 {name=CB3n1 model=cap_cmim w=3.27e-6 l=3.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 3090 0 0 {name=l328 lab=outn}
C {lab_pin.sym} 1920 3150 0 0 {name=l329 lab=x3n1}
T {CB3n1: 2 x 8 fF} 1860 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3120 0 0 {name=MS31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3090 0 0 {name=l330 lab=x3p1}
C {lab_pin.sym} 2220 3120 0 0 {name=l331 lab=g1}
C {lab_pin.sym} 2260 3150 0 0 {name=l332 lab=x3n1}
C {lab_pin.sym} 2260 3120 0 0 {name=l333 lab=vss}
T {MS31: 2 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 2180 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MP3p1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l334 lab=x3p1}
C {lab_pin.sym} -20 3380 0 0 {name=l335 lab=g1}
C {lab_pin.sym} 20 3410 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 20 3380 0 0 {name=l337 lab=vss}
T {MP3p1: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3380 0 0 {name=MP3n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 0 {name=l338 lab=x3n1}
C {lab_pin.sym} 300 3380 0 0 {name=l339 lab=g1}
C {lab_pin.sym} 340 3410 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 340 3380 0 0 {name=l341 lab=vss}
T {MP3n1: minimum pull-down} 260 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3380 0 0 {name=CB3p2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3350 0 0 {name=l342 lab=outp}
C {lab_pin.sym} 640 3410 0 0 {name=l343 lab=x3p2}
T {CB3p2: 4 x 8 fF bank capacitor, bottom plate switched} 580 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3380 0 0 {name=CB3n2 model=cap_cmim w=4.62e-6 l=4.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3350 0 0 {name=l344 lab=outn}
C {lab_pin.sym} 960 3410 0 0 {name=l345 lab=x3n2}
T {CB3n2: 4 x 8 fF} 900 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3380 0 0 {name=MS32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 0 {name=l346 lab=x3p2}
C {lab_pin.sym} 1260 3380 0 0 {name=l347 lab=g2}
C {lab_pin.sym} 1300 3410 0 0 {name=l348 lab=x3n2}
C {lab_pin.sym} 1300 3380 0 0 {name=l349 lab=vss}
T {MS32: 4 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 1220 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MP3p2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l350 lab=x3p2}
C {lab_pin.sym} 1580 3380 0 0 {name=l351 lab=g2}
C {lab_pin.sym} 1620 3410 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 1620 3380 0 0 {name=l353 lab=vss}
T {MP3p2: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 1540 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3380 0 0 {name=MP3n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3350 0 0 {name=l354 lab=x3n2}
C {lab_pin.sym} 1900 3380 0 0 {name=l355 lab=g2}
C {lab_pin.sym} 1940 3410 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 1940 3380 0 0 {name=l357 lab=vss}
T {MP3n2: minimum pull-down} 1860 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 3380 0 0 {name=CB3p3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 3350 0 0 {name=l358 lab=outp}
C {lab_pin.sym} 2240 3410 0 0 {name=l359 lab=x3p3}
T {CB3p3: 8 x 8 fF bank capacitor, bottom plate switched} 2180 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3640 0 0 {name=CB3n3 model=cap_cmim w=6.53e-6 l=6.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3610 0 0 {name=l360 lab=outn}
C {lab_pin.sym} 0 3670 0 0 {name=l361 lab=x3n3}
T {CB3n3: 8 x 8 fF} -60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3640 0 0 {name=MS33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3610 0 0 {name=l362 lab=x3p3}
C {lab_pin.sym} 300 3640 0 0 {name=l363 lab=g3}
C {lab_pin.sym} 340 3670 0 0 {name=l364 lab=x3n3}
C {lab_pin.sym} 340 3640 0 0 {name=l365 lab=vss}
T {MS33: 8 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 260 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3640 0 0 {name=MP3p3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3610 0 0 {name=l366 lab=x3p3}
C {lab_pin.sym} 620 3640 0 0 {name=l367 lab=g3}
C {lab_pin.sym} 660 3670 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 660 3640 0 0 {name=l369 lab=vss}
T {MP3p3: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 580 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3640 0 0 {name=MP3n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 0 {name=l370 lab=x3n3}
C {lab_pin.sym} 940 3640 0 0 {name=l371 lab=g3}
C {lab_pin.sym} 980 3670 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 980 3640 0 0 {name=l373 lab=vss}
T {MP3n3: minimum pull-down} 900 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3640 0 0 {name=CB3p4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 0 {name=l374 lab=outp}
C {lab_pin.sym} 1280 3670 0 0 {name=l375 lab=x3p4}
T {CB3p4: 16 x 8 fF bank capacitor, bottom plate switched} 1220 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3640 0 0 {name=CB3n4 model=cap_cmim w=9.24e-6 l=9.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3610 0 0 {name=l376 lab=outn}
C {lab_pin.sym} 1600 3670 0 0 {name=l377 lab=x3n4}
T {CB3n4: 16 x 8 fF} 1540 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3640 0 0 {name=MS34 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 3610 0 0 {name=l378 lab=x3p4}
C {lab_pin.sym} 1900 3640 0 0 {name=l379 lab=g4}
C {lab_pin.sym} 1940 3670 0 0 {name=l380 lab=x3n4}
C {lab_pin.sym} 1940 3640 0 0 {name=l381 lab=vss}
T {MS34: 16 x 0.5u/0.13u switch between the two bottom plates: in series with Cu/2 (differential), so half the width and half the off-state parasitic of a switch to vss} 1860 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3640 0 0 {name=MP3p4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3610 0 0 {name=l382 lab=x3p4}
C {lab_pin.sym} 2220 3640 0 0 {name=l383 lab=g4}
C {lab_pin.sym} 2260 3670 0 0 {name=l384 lab=vss}
C {lab_pin.sym} 2260 3640 0 0 {name=l385 lab=vss}
T {MP3p4: minimum pull-down: holds the bottom plate at 0 V against gate leakage when on} 2180 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MP3n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l386 lab=x3n4}
C {lab_pin.sym} -20 3900 0 0 {name=l387 lab=g4}
C {lab_pin.sym} 20 3930 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l389 lab=vss}
T {MP3n4: minimum pull-down} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 3900 0 0 {name=RU0 w=0.5e-6 l=35.07e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 3870 0 0 {name=l390 lab=vcc}
C {lab_pin.sym} 320 3930 0 0 {name=l391 lab=g0}
T {RU0: 104 kohm: with RD0, g0 = 0.48 vcc (1.14..1.26 V, under 1.32 V) when band0 = 0; 12 uA} 260 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 3900 0 0 {name=RD0 w=0.5e-6 l=32.36e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 3870 0 0 {name=l392 lab=g0}
C {lab_pin.sym} 640 3930 0 0 {name=l393 lab=vss}
T {RD0: 96 kohm} 580 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3900 0 0 {name=MI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3870 0 0 {name=l394 lab=g0}
C {lab_pin.sym} 940 3900 0 0 {name=l395 lab=band0}
C {lab_pin.sym} 980 3930 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 980 3900 0 0 {name=l397 lab=vss}
T {MI0: 1u/0.13u inverter pull-down: band0 = 1 takes g0 to 0 V and removes that bank bit} 900 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3900 0 0 {name=CG0 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 0 {name=l398 lab=g0}
C {lab_pin.sym} 1280 3930 0 0 {name=l399 lab=vss}
T {CG0: 100 fF: holds g0 against coupling from the switches} 1220 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 3900 0 0 {name=RU1 w=0.5e-6 l=35.07e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 3870 0 0 {name=l400 lab=vcc}
C {lab_pin.sym} 1600 3930 0 0 {name=l401 lab=g1}
T {RU1: 104 kohm: with RD1, g1 = 0.48 vcc (1.14..1.26 V, under 1.32 V) when band1 = 0; 12 uA} 1540 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 3900 0 0 {name=RD1 w=0.5e-6 l=32.36e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1920 3870 0 0 {name=l402 lab=g1}
C {lab_pin.sym} 1920 3930 0 0 {name=l403 lab=vss}
T {RD1: 96 kohm} 1860 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3900 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3870 0 0 {name=l404 lab=g1}
C {lab_pin.sym} 2220 3900 0 0 {name=l405 lab=band1}
C {lab_pin.sym} 2260 3930 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 2260 3900 0 0 {name=l407 lab=vss}
T {MI1: 1u/0.13u inverter pull-down: band1 = 1 takes g1 to 0 V and removes that bank bit} 2180 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=CG1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4130 0 0 {name=l408 lab=g1}
C {lab_pin.sym} 0 4190 0 0 {name=l409 lab=vss}
T {CG1: 100 fF: holds g1 against coupling from the switches} -60 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 4160 0 0 {name=RU2 w=0.5e-6 l=35.07e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 4130 0 0 {name=l410 lab=vcc}
C {lab_pin.sym} 320 4190 0 0 {name=l411 lab=g2}
T {RU2: 104 kohm: with RD2, g2 = 0.48 vcc (1.14..1.26 V, under 1.32 V) when band2 = 0; 12 uA} 260 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 4160 0 0 {name=RD2 w=0.5e-6 l=32.36e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 4130 0 0 {name=l412 lab=g2}
C {lab_pin.sym} 640 4190 0 0 {name=l413 lab=vss}
T {RD2: 96 kohm} 580 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4160 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4130 0 0 {name=l414 lab=g2}
C {lab_pin.sym} 940 4160 0 0 {name=l415 lab=band2}
C {lab_pin.sym} 980 4190 0 0 {name=l416 lab=vss}
C {lab_pin.sym} 980 4160 0 0 {name=l417 lab=vss}
T {MI2: 1u/0.13u inverter pull-down: band2 = 1 takes g2 to 0 V and removes that bank bit} 900 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 4160 0 0 {name=CG2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 0 {name=l418 lab=g2}
C {lab_pin.sym} 1280 4190 0 0 {name=l419 lab=vss}
T {CG2: 100 fF: holds g2 against coupling from the switches} 1220 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 4160 0 0 {name=RU3 w=0.5e-6 l=35.07e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 4130 0 0 {name=l420 lab=vcc}
C {lab_pin.sym} 1600 4190 0 0 {name=l421 lab=g3}
T {RU3: 104 kohm: with RD3, g3 = 0.48 vcc (1.14..1.26 V, under 1.32 V) when band3 = 0; 12 uA} 1540 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 4160 0 0 {name=RD3 w=0.5e-6 l=32.36e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1920 4130 0 0 {name=l422 lab=g3}
C {lab_pin.sym} 1920 4190 0 0 {name=l423 lab=vss}
T {RD3: 96 kohm} 1860 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4160 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4130 0 0 {name=l424 lab=g3}
C {lab_pin.sym} 2220 4160 0 0 {name=l425 lab=band3}
C {lab_pin.sym} 2260 4190 0 0 {name=l426 lab=vss}
C {lab_pin.sym} 2260 4160 0 0 {name=l427 lab=vss}
T {MI3: 1u/0.13u inverter pull-down: band3 = 1 takes g3 to 0 V and removes that bank bit} 2180 4210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4420 0 0 {name=CG3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4390 0 0 {name=l428 lab=g3}
C {lab_pin.sym} 0 4450 0 0 {name=l429 lab=vss}
T {CG3: 100 fF: holds g3 against coupling from the switches} -60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 4420 0 0 {name=RU4 w=0.5e-6 l=35.07e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 4390 0 0 {name=l430 lab=vcc}
C {lab_pin.sym} 320 4450 0 0 {name=l431 lab=g4}
T {RU4: 104 kohm: with RD4, g4 = 0.48 vcc (1.14..1.26 V, under 1.32 V) when band4 = 0; 12 uA} 260 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 4420 0 0 {name=RD4 w=0.5e-6 l=32.36e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 4390 0 0 {name=l432 lab=g4}
C {lab_pin.sym} 640 4450 0 0 {name=l433 lab=vss}
T {RD4: 96 kohm} 580 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4420 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4390 0 0 {name=l434 lab=g4}
C {lab_pin.sym} 940 4420 0 0 {name=l435 lab=band4}
C {lab_pin.sym} 980 4450 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 980 4420 0 0 {name=l437 lab=vss}
T {MI4: 1u/0.13u inverter pull-down: band4 = 1 takes g4 to 0 V and removes that bank bit} 900 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 4420 0 0 {name=CG4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 4390 0 0 {name=l438 lab=g4}
C {lab_pin.sym} 1280 4450 0 0 {name=l439 lab=vss}
T {CG4: 100 fF: holds g4 against coupling from the switches} 1220 4470 0 0 0.2 0.2 {}
