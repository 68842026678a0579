v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_ctl: vctrl to the ring's tune current. Thick-oxide pmos pair on vcc, gates at vctrl and at vref = vdd/2, each with source degeneration RS, sharing a 120 uA tail; the vref side's drain is the tune current into the ring's npn diode: about 53 uA at vctrl = vdd/2 (tt), rising about 70 uA/V, linear over 0..vdd; the tail rises when hot (rhigh RB), which offsets most of the ring's slow-down with temperature. vctrl sees only a thick-oxide gate.} -400 -800 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 -520 0 0 {name=p2 lab=tune}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR1 w=0.5e-6 l=38.19e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l7 lab=vref}
T {RR1: 20 kohm: vref = vdd/2, 30 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RR2 w=0.5e-6 l=38.19e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=vss}
T {RR2: 20 kohm} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CR model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 640 30 0 0 {name=l11 lab=vss}
T {CR: 2 pF: vref noise (10 kohm) cut above 8 MHz} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=vcc}
T {MB: 10u/2u hv pmos diode, 20 uA; L = 2u for low flicker in the tail} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=RB w=0.5e-6 l=23.57e-6 model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1280 -30 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1280 30 0 0 {name=l17 lab=vss}
T {RB: 70 kohm rhigh: 20 uA; its negative TC raises the tail when hot, against the ring's slow-down} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MT l=2u w=10u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=ts}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l20 lab=vcc}
C {lab_pin.sym} 1620 0 0 0 {name=l21 lab=vcc}
T {MT: 6 x 10u/2u tail, 120 uA; ts at most 2.0 V (tt): stays saturated} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RS1 w=1e-6 l=15.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1920 -30 0 0 {name=l22 lab=ts}
C {lab_pin.sym} 1920 30 0 0 {name=l23 lab=s1}
T {RS1: 4 kohm degeneration: with 1/gm of MP, about 70 uA/V} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=RS2 w=1e-6 l=15.12e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 2240 -30 0 0 {name=l24 lab=ts}
C {lab_pin.sym} 2240 30 0 0 {name=l25 lab=s2}
T {RS2: 4 kohm} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=s1}
C {lab_pin.sym} 20 260 0 0 {name=l29 lab=s1}
T {MP1: 40u/1u hv pmos, gate = vctrl (thick oxide: pA of gate current); L 2x min against flicker} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MP2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l30 lab=tune}
C {lab_pin.sym} 300 260 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 340 230 0 0 {name=l32 lab=s2}
C {lab_pin.sym} 340 260 0 0 {name=l33 lab=s2}
T {MP2: 40u/1u, gate = vref; its drain current is the tune current} 260 310 0 0 0.2 0.2 {}
