v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML at vcc to a CMOS clock at vdd. cap_cmim couples each CML side into a thin-oxide inverter biased at its own trip point by a replica (so the thin gates only ever see 0..vdd); the two sides are squared and held complementary by a weak cross-coupled pair, which sets the duty by the inp/inn crossing. The vcc pin connects to nothing inside (the caps take the CML directly); it stays for the fixed port order.} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRN l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MRN: replica of the first inverter, same size (a 1/4-size replica's narrow-width Vt moved vb and cost 3 % of duty), input tied to output: vb = the trip point} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MRP l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {MRP: replica pmos, as MAP} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
T {CB: 100 fF decoupling of vb (8.2 x 8.2 um)} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CA model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=xa}
T {CA: 100 fF coupling: 97% of the CML swing reaches xa; the plate at vcc is a MIM, not a gate} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CBN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=xb}
T {CBN: 100 fF coupling, other side} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RA w=0.5e-6 l=6.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=xa}
T {RA: 20 kohm bias: 2 ns with 100 fF (corner 80 MHz, 5x under 0.4 GHz); the start-up offset settles in about 6 ns} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=RBN w=0.5e-6 l=6.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1560 -30 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1560 30 0 0 {name=l18 lab=xb}
T {RBN: 20 kohm bias, other side} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MAN l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l19 lab=ya}
C {lab_pin.sym} 1800 0 0 0 {name=l20 lab=xa}
C {lab_pin.sym} 1840 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l22 lab=vss}
T {MAN: first inverter 2/4 um, biased at its trip point (about 0.2 mA); twice the second stage, so its own load is light and it reaches the rails at 2.2 GHz at ss_hot} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MAP l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=ya}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=xa}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
T {MAP: pmos 4/0.13 um} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MBN l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l27 lab=yb}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=xb}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vss}
T {MBN: first inverter, other side} 200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MBP l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=yb}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=xb}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l34 lab=vdd}
T {MBP: pmos} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MA2N l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l35 lab=za}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=ya}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l38 lab=vss}
T {MA2N: second inverter 1/2 um: same ratio, so its trip point is ya's mid-level} 720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MA2P l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=za}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=ya}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=vdd}
T {MA2P: pmos} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MB2N l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=zb}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=yb}
C {lab_pin.sym} 1320 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vss}
T {MB2N: second inverter, other side} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MB2P l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l47 lab=zb}
C {lab_pin.sym} 1540 200 0 0 {name=l48 lab=yb}
C {lab_pin.sym} 1580 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=vdd}
T {MB2P: pmos} 1500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MXAN l=0.26e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l51 lab=za}
C {lab_pin.sym} 1800 200 0 0 {name=l52 lab=zb}
C {lab_pin.sym} 1840 230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l54 lab=vss}
T {MXAN: weak cross-coupled inverter (about 1/3 of the second stage's drive): keeps za, zb complementary, so the duty follows the inp/inn crossing} 1760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MXAP l=0.26e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l55 lab=za}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=zb}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=vdd}
T {MXAP: pmos} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MXBN l=0.26e-6 w=0.3e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l59 lab=zb}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=za}
C {lab_pin.sym} 280 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l62 lab=vss}
T {MXBN: weak cross-coupled inverter} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MXBP l=0.26e-6 w=0.6e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l63 lab=zb}
C {lab_pin.sym} 500 400 0 0 {name=l64 lab=za}
C {lab_pin.sym} 540 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l66 lab=vdd}
T {MXBP: pmos} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MA3N l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l67 lab=out}
C {lab_pin.sym} 760 400 0 0 {name=l68 lab=za}
C {lab_pin.sym} 800 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l70 lab=vss}
T {MA3N: output driver 2/4 um: about 20 ps into the /M's clock (about 10 fF) and 10 fF of wire} 720 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MA3P l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l71 lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=za}
C {lab_pin.sym} 1060 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l74 lab=vdd}
T {MA3P: pmos} 980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MB3N l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l75 lab=outd}
C {lab_pin.sym} 1280 400 0 0 {name=l76 lab=zb}
C {lab_pin.sym} 1320 430 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l78 lab=vss}
T {MB3N: matched dummy driver on zb} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MB3P l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 0 {name=l79 lab=outd}
C {lab_pin.sym} 1540 400 0 0 {name=l80 lab=zb}
C {lab_pin.sym} 1580 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=vdd}
T {MB3P: pmos} 1500 450 0 0 0.2 0.2 {}
C {capa.sym} 1820 400 0 0 {name=Cw_xa m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 370 0 0 {name=l83 lab=xa}
C {lab_pin.sym} 1820 430 0 0 {name=l84 lab=vss}
T {Cw_xa: wire load estimate, until drawn} 1760 450 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_xb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l85 lab=xb}
C {lab_pin.sym} 0 630 0 0 {name=l86 lab=vss}
T {Cw_xb: wire load estimate, until drawn} -60 650 0 0 0.2 0.2 {}
C {capa.sym} 260 600 0 0 {name=Cw_za m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 570 0 0 {name=l87 lab=za}
C {lab_pin.sym} 260 630 0 0 {name=l88 lab=vss}
T {Cw_za: wire load estimate, until drawn} 200 650 0 0 0.2 0.2 {}
C {capa.sym} 520 600 0 0 {name=Cw_zb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 570 0 0 {name=l89 lab=zb}
C {lab_pin.sym} 520 630 0 0 {name=l90 lab=vss}
T {Cw_zb: wire load estimate, until drawn} 460 650 0 0 0.2 0.2 {}
C {capa.sym} 780 600 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 570 0 0 {name=l91 lab=out}
C {lab_pin.sym} 780 630 0 0 {name=l92 lab=vss}
T {Cw_out: wire load estimate, until drawn} 720 650 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=Cw_outd m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 570 0 0 {name=l93 lab=outd}
C {lab_pin.sym} 1040 630 0 0 {name=l94 lab=vss}
T {Cw_outd: wire load estimate, until drawn} 980 650 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
