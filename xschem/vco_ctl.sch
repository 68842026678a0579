v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_ctl: vctrl to the ring's tune current} -400 -800 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 -520 0 0 {name=p2 lab=tune}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=i_ctl}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=enhb}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RR1 w=0.5e-6 l=58.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l7 lab=vref}
T {RR1: 160 kohm: vref = vdd/2, 4 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RR2 w=0.5e-6 l=58.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=vss}
T {RR2: 160 kohm} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=CR l=10u w=20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l8a lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8b lab=vref}
C {lab_pin.sym} 660 30 0 0 {name=l8c lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l8d lab=vss}
T {CR: thin nmos gate, about 38 pF: the divider's noise cut above 100 kHz, and the tail's turn-on kick through MP2 held to 5 mV} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MB l=2u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=i_ctl}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=i_ctl}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=vcc}
T {MB: hv pmos diode on i_ctl from bias_gen, about 160 uA, so that the fast charge settles in 0.1 us (1.5 us at 20 uA)} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=RF w=0.5e-6 l=36.76e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 -30 0 0 {name=l16 lab=i_ctl}
C {lab_pin.sym} 1280 30 0 0 {name=l17 lab=gf}
T {RF: 100 kohm filter resistor. At 10 Mohm a leak of tens of nA (the benches' 100 Mohm node shunts) pulled gf 0.4 V low, doubled the tail and put MT in triode} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CF model=cap_cmim w=146e-6 l=146e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=gf}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=vcc}
T {CF: 32 pF to vcc, pole near 50 kHz} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MF l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l20 lab=i_ctl}
C {lab_pin.sym} 1900 0 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1940 30 0 0 {name=l22 lab=gf}
C {lab_pin.sym} 1940 0 0 0 {name=l23 lab=i_ctl}
T {MF: fast charge, shorts RF while y is low; its well on i_ctl, so no junction leaks into gf at 105 C} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MT l=2u w=10u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l24 lab=vcc}
C {lab_pin.sym} 2220 0 0 0 {name=l25 lab=gf}
C {lab_pin.sym} 2260 30 0 0 {name=l26 lab=ts}
C {lab_pin.sym} 2260 0 0 0 {name=l27 lab=vcc}
T {MT: 3 x MB, tail about 480 uA} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MY l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=vcc}
C {lab_pin.sym} -20 260 0 0 {name=l29 lab=i_ctl}
C {lab_pin.sym} 20 290 0 0 {name=l30 lab=y}
C {lab_pin.sym} 20 260 0 0 {name=l31 lab=vcc}
T {MY: timer current, about i_ctl / 160} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=CY model=cap_cmim w=46.2e-6 l=46.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l32 lab=y}
C {lab_pin.sym} 320 290 0 0 {name=l33 lab=vss}
T {CY: 3.2 pF: y passes MF's threshold about 3 us after enable} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MRY l=80u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 260 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 660 290 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l37 lab=vss}
T {MRY: bleed of y while i_ctl is off} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=MRE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l50 lab=y}
C {lab_pin.sym} 2220 260 0 0 {name=l51 lab=enhb}
C {lab_pin.sym} 2260 290 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l53 lab=vss}
T {MRE: hard reset of y while en is low; CY empty within 0.1 us, so any disable re-arms the fast charge} 2180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=RS1 w=2e-6 l=9.23e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 960 230 0 0 {name=l38 lab=ts}
C {lab_pin.sym} 960 290 0 0 {name=l39 lab=s1}
T {RS1: 1.2 kohm degeneration} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=RS2 w=2e-6 l=9.23e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 230 0 0 {name=l40 lab=ts}
C {lab_pin.sym} 1280 290 0 0 {name=l41 lab=s2}
T {RS2: 1.2 kohm} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MP1 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1580 260 0 0 {name=l43 lab=vctrl}
C {lab_pin.sym} 1620 290 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l45 lab=s1}
T {MP1: 160u/1u, gate = vctrl (thick oxide: pA of gate current)} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 260 0 0 {name=MP2 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l46 lab=s2}
C {lab_pin.sym} 1900 260 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 1940 290 0 0 {name=l48 lab=tune}
C {lab_pin.sym} 1940 260 0 0 {name=l49 lab=s2}
T {MP2: 160u/1u, gate = vref; its drain current is the tune current} 1860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MIP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} -20 520 0 0 {name=l102 lab=y}
C {lab_pin.sym} 20 550 0 0 {name=l103 lab=yb}
C {lab_pin.sym} 20 520 0 0 {name=l104 lab=vcc}
T {MIP: yb = not y, high while young; weak, so yb falls at y near 0.8 V} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l105 lab=yb}
C {lab_pin.sym} 300 520 0 0 {name=l106 lab=y}
C {lab_pin.sym} 340 550 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l108 lab=vss}
T {MIN} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=RFA w=1e-6 l=76.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 640 490 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 640 550 0 0 {name=l110 lab=fm}
T {RFA: 20 kohm: fast divider, 30 uA from vdd} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MFA l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l111 lab=fm}
C {lab_pin.sym} 940 520 0 0 {name=l112 lab=yb}
C {lab_pin.sym} 980 550 0 0 {name=l113 lab=vref}
C {lab_pin.sym} 980 520 0 0 {name=l114 lab=vss}
T {MFA: ties the fast divider to vref while young; no current through it, so it opens without a kick} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RFB w=1e-6 l=76.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1600 490 0 0 {name=l119 lab=fm}
C {lab_pin.sym} 1600 550 0 0 {name=l120 lab=vss}
T {RFB: 20 kohm: vref settles in 0.2 us after the tail's kick} 1540 570 0 0 0.2 0.2 {}
