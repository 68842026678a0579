v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: HBT CML output buffer on vcc. A small pre-amplifier pair (light load on the ring) drives the output pair's bases near vcc, so no device sees more than about 1.6 V Vce at vcc = 2.625 V; output 2.6 mA x 140 ohm = 365 mV a side into 150 fF.} -400 -400 0 0 0.4 0.4 {}
T {Every npn13G2 is the kit's 5-terminal form with its thermal node T on vss: self-heating off (a few K at these currents). With it on, the kit's VBIC stops ngspice's transient of the divider chain (timestep too small).} -400 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 0 0 0 {name=QB model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -50 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 50 0 0 {name=l3 lab=eb}
C {lab_pin.sym} 50 50 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 70 0 0 0 {name=l5 lab=vss}
T {QB: Nx=1 diode for the 100 uA of ibias, pin at Vbe + 0.1 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB w=1e-6 l=3.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l6 lab=eb}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=vss}
T {RB: 1 kohm: 0.1 V degeneration at 100 uA} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RAC w=2e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=ac}
T {RAC: 250 ohm common load: shifts the pre-amp 0.15 V under vcc, so the on output device has Vbc about 0.2 V, not 0.36 V} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RAP w=1e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l10 lab=ac}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=ap}
T {RAP: 500 ohm: 300 mV swing at 0.6 mA, RC about 20 ps into the output pair} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RAN w=1e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l12 lab=ac}
C {lab_pin.sym} 1040 30 0 0 {name=l13 lab=an}
T {RAN: 500 ohm} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1300 0 0 0 {name=QA1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -50 0 0 {name=l14 lab=an}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1320 50 0 0 {name=l16 lab=ea}
C {lab_pin.sym} 1350 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1370 0 0 0 {name=l18 lab=vss}
T {QA1: Nx=1 input pair: 0.3 mA a side, a few fF on the ring} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1560 0 0 0 {name=QA2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -50 0 0 {name=l19 lab=ap}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 1580 50 0 0 {name=l21 lab=ea}
C {lab_pin.sym} 1610 50 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1630 0 0 0 {name=l23 lab=vss}
T {QA2: Nx=1 input pair} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RAS w=2e-6 l=1.68e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l24 lab=ea}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=ta}
T {RAS: 250 ohm in series with the cascode: takes 0.15 V of its Vce (0.6 V left at ss_hot)} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 200 0 0 {name=QAT model=npn13G2_5t spiceprefix=X Nx=6}
C {lab_pin.sym} 20 150 0 0 {name=l26 lab=ca}
C {lab_pin.sym} -40 200 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=eta}
C {lab_pin.sym} 50 250 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 70 200 0 0 {name=l30 lab=vss}
T {QAT: Nx=6 tail: 0.6 mA} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RAT w=2e-6 l=1.04e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 170 0 0 {name=l31 lab=eta}
C {lab_pin.sym} 260 230 0 0 {name=l32 lab=vss}
T {RAT: 167 ohm: 0.1 V at 0.6 mA (1 kohm / 6)} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=ROP w=4e-6 l=2.07e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 520 230 0 0 {name=l34 lab=clk_p}
T {ROP: 150 ohm: the cascoded tail runs about 7 % lower, so 8 % more load keeps 300 mV a side at ss_hot and -40 C; RC = 150 ohm x 170 fF = 26 ps} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RON w=4e-6 l=2.07e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 780 230 0 0 {name=l36 lab=clk_n}
T {RON: 150 ohm} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 200 0 0 {name=QO1 model=npn13G2_5t spiceprefix=X Nx=3}
C {lab_pin.sym} 1060 150 0 0 {name=l37 lab=clk_n}
C {lab_pin.sym} 1000 200 0 0 {name=l38 lab=ap}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=eo}
C {lab_pin.sym} 1090 250 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1110 200 0 0 {name=l41 lab=vss}
T {QO1: Nx=3 output pair: 0.8 mA an emitter at full current, under the high-injection knee} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1300 200 0 0 {name=QO2 model=npn13G2_5t spiceprefix=X Nx=3}
C {lab_pin.sym} 1320 150 0 0 {name=l42 lab=clk_p}
C {lab_pin.sym} 1260 200 0 0 {name=l43 lab=an}
C {lab_pin.sym} 1320 250 0 0 {name=l44 lab=eo}
C {lab_pin.sym} 1350 250 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1370 200 0 0 {name=l46 lab=vss}
T {QO2: Nx=3 output pair} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1560 200 0 0 {name=QOT1 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 1580 150 0 0 {name=l47 lab=co}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1580 250 0 0 {name=l49 lab=eto}
C {lab_pin.sym} 1610 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1630 200 0 0 {name=l51 lab=vss}
T {QOT1: Nx=4, one of six in parallel: tail 2.6 mA (the model's Csub goes negative above Nx=15)} 1500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1820 200 0 0 {name=QOT2 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 1840 150 0 0 {name=l52 lab=co}
C {lab_pin.sym} 1780 200 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1840 250 0 0 {name=l54 lab=eto}
C {lab_pin.sym} 1870 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1890 200 0 0 {name=l56 lab=vss}
T {QOT2: Nx=4, tail unit} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 0 400 0 0 {name=QOT3 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 20 350 0 0 {name=l57 lab=co}
C {lab_pin.sym} -40 400 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 20 450 0 0 {name=l59 lab=eto}
C {lab_pin.sym} 50 450 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 70 400 0 0 {name=l61 lab=vss}
T {QOT3: Nx=4, tail unit} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 260 400 0 0 {name=QOT4 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 280 350 0 0 {name=l62 lab=co}
C {lab_pin.sym} 220 400 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 280 450 0 0 {name=l64 lab=eto}
C {lab_pin.sym} 310 450 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 330 400 0 0 {name=l66 lab=vss}
T {QOT4: Nx=4, tail unit} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 520 400 0 0 {name=QOT5 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 540 350 0 0 {name=l67 lab=co}
C {lab_pin.sym} 480 400 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 540 450 0 0 {name=l69 lab=eto}
C {lab_pin.sym} 570 450 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 590 400 0 0 {name=l71 lab=vss}
T {QOT5: Nx=4, tail unit} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 780 400 0 0 {name=QOT6 model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 800 350 0 0 {name=l72 lab=co}
C {lab_pin.sym} 740 400 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 800 450 0 0 {name=l74 lab=eto}
C {lab_pin.sym} 830 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 850 400 0 0 {name=l76 lab=vss}
T {QOT6: Nx=4, tail unit} 720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=ROT w=10e-6 l=1.37e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 370 0 0 {name=l77 lab=eto}
C {lab_pin.sym} 1040 430 0 0 {name=l78 lab=vss}
T {ROT: 42 ohm: 0.1 V at 2.4 mA (1 kohm / 24)} 980 450 0 0 0.2 0.2 {}
C {capa.sym} 1300 400 0 0 {name=Cw_ap m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 370 0 0 {name=l79 lab=ap}
C {lab_pin.sym} 1300 430 0 0 {name=l80 lab=vss}
T {Cw_ap: wire load estimate, until drawn} 1240 450 0 0 0.2 0.2 {}
C {capa.sym} 1560 400 0 0 {name=Cw_an m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 370 0 0 {name=l81 lab=an}
C {lab_pin.sym} 1560 430 0 0 {name=l82 lab=vss}
T {Cw_an: wire load estimate, until drawn} 1500 450 0 0 0.2 0.2 {}
C {capa.sym} 1820 400 0 0 {name=Cw_clk_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 370 0 0 {name=l83 lab=clk_p}
C {lab_pin.sym} 1820 430 0 0 {name=l84 lab=vss}
T {Cw_clk_p: wire load estimate, until drawn} 1760 450 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_clk_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l85 lab=clk_n}
C {lab_pin.sym} 0 630 0 0 {name=l86 lab=vss}
T {Cw_clk_n: wire load estimate, until drawn} -60 650 0 0 0.2 0.2 {}
T {Cascodes: with vcc up and no tail current the tails' collectors sit near vcc - 0.5 V (2.17 V at ff_cold, 105 C). QOC and QAC on cb = 0.66 vcc split it.} -400 780 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RCB1 w=1e-6 l=65.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 870 0 0 {name=lrcb1a lab=vcc}
C {lab_pin.sym} 0 930 0 0 {name=lrcb1b lab=cb}
T {RCB1: 17 kohm over RCB2's 33 kohm: cb = 0.66 vcc at 50 uA, 0.12 V lower at ss_hot under the cascodes' base current (beta near 300 at 105 C)} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 900 0 0 {name=RCB2 w=1e-6 l=126.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 260 870 0 0 {name=lrcb2a lab=cb}
C {lab_pin.sym} 260 930 0 0 {name=lrcb2b lab=vss}
T {RCB2: 33 kohm} 200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 780 900 0 0 {name=QOC model=npn13G2_5t spiceprefix=X Nx=4}
C {lab_pin.sym} 800 850 0 0 {name=lqocc lab=eo}
C {lab_pin.sym} 740 900 0 0 {name=lqocb lab=cb}
C {lab_pin.sym} 800 950 0 0 {name=lqoce lab=co}
C {lab_pin.sym} 830 950 0 0 {name=lqocs lab=vss}
C {lab_pin.sym} 850 900 0 0 {name=lqoct lab=vss}
T {QOC: Nx=4 cascode, 0.65 mA an emitter at 2.6 mA; one device, so eo carries less collector capacitance than the six tail units did} 720 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 900 0 0 {name=QAC model=npn13G2_5t spiceprefix=X Nx=2}
C {lab_pin.sym} 1060 850 0 0 {name=lqacc lab=ta}
C {lab_pin.sym} 1000 900 0 0 {name=lqacb lab=cb}
C {lab_pin.sym} 1060 950 0 0 {name=lqace lab=ca}
C {lab_pin.sym} 1090 950 0 0 {name=lqacs lab=vss}
C {lab_pin.sym} 1110 900 0 0 {name=lqact lab=vss}
T {QAC: Nx=2 cascode at 0.6 mA} 980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=CCB1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=lccb1a lab=vcc}
C {lab_pin.sym} 520 930 0 0 {name=lccb1b lab=cb}
T {CCB1: 0.98 pF from vcc over CCB2, the resistors' ratio: cb follows a 2 ns supply ramp at 0.66 vcc (with a capacitor to vss alone it lags)} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=CCB2 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=lccb2a lab=cb}
C {lab_pin.sym} 520 1130 0 0 {name=lccb2b lab=vss}
T {CCB2: 0.5 pF to vss, holds cb against the tails' swing through the cascodes} 460 1150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=clk_p}
C {opin.sym} -400 -240 0 0 {name=p4 lab=clk_n}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
