v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: rppd-referenced currents and buffered preset voltage} -400 -600 0 0 0.4 0.4 {}
T {Two self-biased cores on vcc: PTAT (dVbe/R1) and CTAT (Vbe/R2); every output is 0.7 PTAT + 1 CTAT,} -400 -560 0 0 0.25 0.25 {}
T {icp_ref 9.34..10.55 uA over tt, ss_hot, ff_cold (12% max-min). vmid = vdd/2 by equal rppd; vhi, vlo = vmid +/- I0 Roff,} -400 -535 0 0 0.25 0.25 {}
T {a ratio of rppd (process-free). vpre: symmetric OTA, hv pmos pair on vcc (input 0.35..0.85 V), outputs on vdd.} -400 -510 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=vsel1}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vsel0}
C {opin.sym} -400 -110 0 0 {name=p4 lab=icp_ref}
C {opin.sym} -400 -80 0 0 {name=p5 lab=i_ring}
C {opin.sym} -400 160 0 0 {name=p12 lab=i_ctl}
C {opin.sym} -400 -50 0 0 {name=p6 lab=i_div}
C {opin.sym} -400 -20 0 0 {name=p7 lab=i_buf}
C {opin.sym} -400 10 0 0 {name=p8 lab=vpre}
C {opin.sym} -400 190 0 0 {name=p13 lab=enhb}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
T {en inverter, slow glue} 140 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 600 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 640 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 -200 0 0 {name=l8 lab=vss}
T {level shifter: hv nmos pull-downs 4x the pmos} 980 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -200 0 0 {name=MNL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 0 {name=l9 lab=enhb}
C {lab_pin.sym} 1020 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1060 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -200 0 0 {name=MNL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 0 {name=l13 lab=enh}
C {lab_pin.sym} 1440 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1480 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -200 0 0 {name=MPL1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l17 lab=enhb}
C {lab_pin.sym} 1860 -200 0 0 {name=l18 lab=enh}
C {lab_pin.sym} 1900 -230 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1900 -200 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MPL2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 0 {name=l21 lab=enh}
C {lab_pin.sym} 2280 -200 0 0 {name=l22 lab=enhb}
C {lab_pin.sym} 2320 -230 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 2320 -200 0 0 {name=l24 lab=vcc}
T {PTAT mirror 1:1, l=2u for low CLM} 140 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l25 lab=g1}
C {lab_pin.sym} 180 60 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 220 60 0 0 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 60 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 600 60 0 0 {name=l30 lab=g1}
C {lab_pin.sym} 640 30 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 640 60 0 0 {name=l32 lab=vcc}
T {Q1 to Q4 are the kit's 5-terminal npn13G2_5t with T on vss: self-heating off, below 0.1 K at their 10 to 20 uA. On, the VBIC thermal node went to NaN at 105 C in the whole loop (timestep too small in Q1).} 980 -215 0 0 0.18 0.18 {}
T {PTAT core: Q1 1x diode} 980 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 60 0 0 {name=Q1 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 10 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 1000 60 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1060 110 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1090 110 0 0 {name=l36 lab=vss}
T {Q2 8x: I = VT ln8 / R1, 14 uA tt, collector through MK2} 1400 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2_5t.sym} 1460 60 0 0 {name=Q2 model=npn13G2_5t spiceprefix=X Nx=8}
C {lab_pin.sym} 1480 10 0 0 {name=l37 lab=c2}
C {lab_pin.sym} 1420 60 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1480 110 0 0 {name=l39 lab=e2}
C {lab_pin.sym} 1510 110 0 0 {name=l40 lab=vss}
T {R1 about 3.9k: sets PTAT current} 1820 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1880 60 0 0 {name=R1 w=1u l=15u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1880 30 0 0 {name=l41 lab=e2}
C {lab_pin.sym} 1880 90 0 0 {name=l42 lab=vss}
T {start-up: kicks b1 while s1 low} 2240 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 60 0 0 {name=MSU1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 90 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 2280 60 0 0 {name=l44 lab=s1}
C {lab_pin.sym} 2320 30 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 2320 60 0 0 {name=l46 lab=vcc}
T {senses core current (~1/8)} 140 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=MP4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 180 320 0 0 {name=l48 lab=g1}
C {lab_pin.sym} 220 290 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 220 320 0 0 {name=l50 lab=vcc}
T {weak pull-down, ~0.2 uA} 560 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 320 0 0 {name=MNS1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 600 320 0 0 {name=l52 lab=en}
C {lab_pin.sym} 640 350 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l54 lab=vss}
T {en low: start-up off} 980 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 320 0 0 {name=MPS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 350 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 1020 320 0 0 {name=l56 lab=enh}
C {lab_pin.sym} 1060 290 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 1060 320 0 0 {name=l58 lab=vcc}
T {en low: mirrors off} 1400 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 320 0 0 {name=MPO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 350 0 0 {name=l59 lab=g1}
C {lab_pin.sym} 1440 320 0 0 {name=l60 lab=enh}
C {lab_pin.sym} 1480 290 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 1480 320 0 0 {name=l62 lab=vcc}
T {en low: core off} 1820 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 320 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 1860 320 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1900 350 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1900 320 0 0 {name=l66 lab=vss}
T {CTAT mirror 1:1} 2240 245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 320 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 350 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 2280 320 0 0 {name=l68 lab=g2}
C {lab_pin.sym} 2320 290 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 2320 320 0 0 {name=l70 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 580 0 0 {name=MP6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l71 lab=x2}
C {lab_pin.sym} 180 580 0 0 {name=l72 lab=g2}
C {lab_pin.sym} 220 550 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 220 580 0 0 {name=l74 lab=vcc}
T {follower: puts Vbe(Q3) on R2, collector through MK4} 560 505 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2_5t.sym} 620 580 0 0 {name=Q4 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 640 530 0 0 {name=l75 lab=c4}
C {lab_pin.sym} 580 580 0 0 {name=l76 lab=x2}
C {lab_pin.sym} 640 630 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 670 630 0 0 {name=l78 lab=vss}
T {Q3: I = Vbe / R2, 10 uA tt} 980 505 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2_5t.sym} 1040 580 0 0 {name=Q3 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 530 0 0 {name=l79 lab=c3}
C {lab_pin.sym} 1000 580 0 0 {name=l80 lab=y2}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1090 630 0 0 {name=l82 lab=vss}
T {R2 about 74k} 1400 505 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1460 580 0 0 {name=R2 w=1u l=285u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l83 lab=y2}
C {lab_pin.sym} 1460 610 0 0 {name=l84 lab=vss}
T {Q2 and Q4 collectors behind hv nmos cascodes: with en low and through the start-up the pmos gates sit near vcc, and a cascode keeps each npn under 1.6 V} 140 3585 0 0 0.18 0.18 {}
T {Q2 cascode: c2 about one Vbe} 140 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3700 0 0 {name=MK2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=lk211 lab=g1}
C {lab_pin.sym} 180 3700 0 0 {name=lk212 lab=k2}
C {lab_pin.sym} 220 3730 0 0 {name=lk213 lab=c2}
C {lab_pin.sym} 220 3700 0 0 {name=lk214 lab=vss}
T {about 1 uA into k2 while en high} 560 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3700 0 0 {name=MPK2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3730 0 0 {name=lk221 lab=k2}
C {lab_pin.sym} 600 3700 0 0 {name=lk222 lab=enhb}
C {lab_pin.sym} 640 3670 0 0 {name=lk223 lab=vcc}
C {lab_pin.sym} 640 3700 0 0 {name=lk224 lab=vcc}
T {k2: one hv Vgs over one Vbe} 980 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3700 0 0 {name=MDK2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3670 0 0 {name=lk231 lab=k2}
C {lab_pin.sym} 1020 3700 0 0 {name=lk232 lab=k2}
C {lab_pin.sym} 1060 3730 0 0 {name=lk233 lab=k2e}
C {lab_pin.sym} 1060 3700 0 0 {name=lk234 lab=vss}
T {Vbe for k2} 1400 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2_5t.sym} 1460 3700 0 0 {name=QK2 model=npn13G2_5t spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 3650 0 0 {name=lk241 lab=k2e}
C {lab_pin.sym} 1420 3700 0 0 {name=lk242 lab=k2e}
C {lab_pin.sym} 1480 3750 0 0 {name=lk243 lab=vss}
C {lab_pin.sym} 1510 3750 0 0 {name=lk244 lab=vss}
C {lab_pin.sym} 1530 3700 0 0 {name=lk245 lab=vss}
T {Q4 cascode: c4 about x2} 1820 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 3700 0 0 {name=MK4 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3670 0 0 {name=lk411 lab=g2}
C {lab_pin.sym} 1860 3700 0 0 {name=lk412 lab=k4}
C {lab_pin.sym} 1900 3730 0 0 {name=lk413 lab=c4}
C {lab_pin.sym} 1900 3700 0 0 {name=lk414 lab=vss}
T {about 1 uA into k4 while en high} 140 3885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3960 0 0 {name=MPK4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3990 0 0 {name=lk421 lab=k4}
C {lab_pin.sym} 180 3960 0 0 {name=lk422 lab=enhb}
C {lab_pin.sym} 220 3930 0 0 {name=lk423 lab=vcc}
C {lab_pin.sym} 220 3960 0 0 {name=lk424 lab=vcc}
T {k4: one hv Vgs over Q4's base, so Q4 keeps about one Vbe} 560 3885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3960 0 0 {name=MDK4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3930 0 0 {name=lk431 lab=k4}
C {lab_pin.sym} 600 3960 0 0 {name=lk432 lab=k4}
C {lab_pin.sym} 640 3990 0 0 {name=lk433 lab=x2}
C {lab_pin.sym} 640 3960 0 0 {name=lk434 lab=vss}
T {100 fF on c2: without it the PTAT loop stopped Q1 on timestep too small in the tuning bench (ss_hot, 105 C)} 980 3885 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3960 0 0 {name=CC2 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1040 3930 0 0 {name=lk511 lab=c2}
C {lab_pin.sym} 1040 3990 0 0 {name=lk512 lab=vss}
T {100 fF on c4, as on c2} 1400 3885 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 3960 0 0 {name=CC4 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1460 3930 0 0 {name=lk521 lab=c4}
C {lab_pin.sym} 1460 3990 0 0 {name=lk522 lab=vss}
T {1 pF: loop compensation} 1820 505 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1880 580 0 0 {name=CX w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1880 550 0 0 {name=l85 lab=x2}
C {lab_pin.sym} 1880 610 0 0 {name=l86 lab=vss}
T {45k: Q3 at two Vbe less 0.45 V (1.6 V limit at -40 C)} 2180 505 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2240 580 0 0 {name=RC3 w=0.5u l=86.5u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 2240 550 0 0 {name=l79a lab=x2}
C {lab_pin.sym} 2240 610 0 0 {name=l79b lab=c3}
T {start-up} 2240 505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 580 0 0 {name=MSU2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 610 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 2280 580 0 0 {name=l88 lab=s2}
C {lab_pin.sym} 2320 550 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 2320 580 0 0 {name=l90 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 840 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l91 lab=s2}
C {lab_pin.sym} 180 840 0 0 {name=l92 lab=g2}
C {lab_pin.sym} 220 810 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 220 840 0 0 {name=l94 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 840 0 0 {name=MNS2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 600 840 0 0 {name=l96 lab=en}
C {lab_pin.sym} 640 870 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 640 840 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 840 0 0 {name=MPS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l99 lab=s2}
C {lab_pin.sym} 1020 840 0 0 {name=l100 lab=enh}
C {lab_pin.sym} 1060 810 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 1060 840 0 0 {name=l102 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 840 0 0 {name=MPO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 870 0 0 {name=l103 lab=g2}
C {lab_pin.sym} 1440 840 0 0 {name=l104 lab=enh}
C {lab_pin.sym} 1480 810 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1480 840 0 0 {name=l106 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 840 0 0 {name=MNO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 810 0 0 {name=l107 lab=y2}
C {lab_pin.sym} 1860 840 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 1900 870 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1900 840 0 0 {name=l110 lab=vss}
T {i_ring 100 uA: PTAT share (0.7: slight +TC offsets rppd at ss_hot)} 2240 765 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 840 0 0 {name=MOringP l=2u w=14.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l111 lab=i_ring}
C {lab_pin.sym} 2280 840 0 0 {name=l112 lab=g1}
C {lab_pin.sym} 2320 810 0 0 {name=l113 lab=vcc}
C {lab_pin.sym} 2320 840 0 0 {name=l114 lab=vcc}
T {CTAT share} 140 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=MOringC l=2u w=20.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l115 lab=i_ring}
C {lab_pin.sym} 180 1100 0 0 {name=l116 lab=g2}
C {lab_pin.sym} 220 1070 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 220 1100 0 0 {name=l118 lab=vcc}
T {i_div 200 uA (m=2): both cml_div2 share it, 100 uA into each one's npn diode; PTAT share (0.7: slight +TC offsets rppd at ss_hot)} 560 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1100 0 0 {name=MOdivP l=2u w=14.4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1130 0 0 {name=l119 lab=i_div}
C {lab_pin.sym} 600 1100 0 0 {name=l120 lab=g1}
C {lab_pin.sym} 640 1070 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 640 1100 0 0 {name=l122 lab=vcc}
T {CTAT share} 980 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MOdivC l=2u w=20.6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l123 lab=i_div}
C {lab_pin.sym} 1020 1100 0 0 {name=l124 lab=g2}
C {lab_pin.sym} 1060 1070 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 1060 1100 0 0 {name=l126 lab=vcc}
T {i_buf 100 uA: PTAT share (0.7: slight +TC offsets rppd at ss_hot)} 1400 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1100 0 0 {name=MObufP l=2u w=14.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1130 0 0 {name=l127 lab=i_buf}
C {lab_pin.sym} 1440 1100 0 0 {name=l128 lab=g1}
C {lab_pin.sym} 1480 1070 0 0 {name=l129 lab=vcc}
C {lab_pin.sym} 1480 1100 0 0 {name=l130 lab=vcc}
T {CTAT share} 1820 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1100 0 0 {name=MObufC l=2u w=20.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1130 0 0 {name=l131 lab=i_buf}
C {lab_pin.sym} 1860 1100 0 0 {name=l132 lab=g2}
C {lab_pin.sym} 1900 1070 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 1900 1100 0 0 {name=l134 lab=vcc}
T {10 uA: 0.85 PTAT + 1 CTAT, more +TC for the vdd mirror} 2240 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1100 0 0 {name=MHP l=2u w=1.54u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 0 {name=l135 lab=h}
C {lab_pin.sym} 2280 1100 0 0 {name=l136 lab=g1}
C {lab_pin.sym} 2320 1070 0 0 {name=l137 lab=vcc}
C {lab_pin.sym} 2320 1100 0 0 {name=l138 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1360 0 0 {name=MHC l=2u w=1.81u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l139 lab=h}
C {lab_pin.sym} 180 1360 0 0 {name=l140 lab=g2}
C {lab_pin.sym} 220 1330 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 220 1360 0 0 {name=l142 lab=vcc}
T {nmos diode} 560 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1360 0 0 {name=MNH l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l143 lab=h}
C {lab_pin.sym} 600 1360 0 0 {name=l144 lab=h}
C {lab_pin.sym} 640 1390 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 640 1360 0 0 {name=l146 lab=vss}
T {pulls 10 uA from the vdd mirror} 980 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1360 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l147 lab=k}
C {lab_pin.sym} 1020 1360 0 0 {name=l148 lab=h}
C {lab_pin.sym} 1060 1390 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1060 1360 0 0 {name=l150 lab=vss}
T {vdd mirror diode} 1400 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1360 0 0 {name=MPK l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1390 0 0 {name=l151 lab=k}
C {lab_pin.sym} 1440 1360 0 0 {name=l152 lab=k}
C {lab_pin.sym} 1480 1330 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1480 1360 0 0 {name=l154 lab=vdd}
T {en low: vdd mirror off} 1820 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=MPKO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l155 lab=k}
C {lab_pin.sym} 1860 1360 0 0 {name=l156 lab=en}
C {lab_pin.sym} 1900 1330 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1900 1360 0 0 {name=l158 lab=vdd}
T {icp_ref 10 uA into cp diode} 2240 1285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1360 0 0 {name=MPICP l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 0 {name=l159 lab=icp_ref}
C {lab_pin.sym} 2280 1360 0 0 {name=l160 lab=k}
C {lab_pin.sym} 2320 1330 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2320 1360 0 0 {name=l162 lab=vdd}
T {I0 10 uA: vhi = vmid + I0 Roff} 140 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1620 0 0 {name=MPI0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l163 lab=vhi}
C {lab_pin.sym} 180 1620 0 0 {name=l164 lab=k}
C {lab_pin.sym} 220 1590 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 220 1620 0 0 {name=l166 lab=vdd}
T {I0 sink: vlo = vmid - I0 Roff} 560 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1620 0 0 {name=MNI0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=l167 lab=vlo}
C {lab_pin.sym} 600 1620 0 0 {name=l168 lab=h}
C {lab_pin.sym} 640 1650 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 640 1620 0 0 {name=l170 lab=vss}
T {i_ctl sink, 16 x I0: vco_ctl's tail and its filter's fast charge} 3560 5745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 5820 0 0 {name=MNCTL l=2u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 5790 0 0 {name=l900 lab=i_ctl}
C {lab_pin.sym} 3600 5820 0 0 {name=l901 lab=h}
C {lab_pin.sym} 3640 5850 0 0 {name=l902 lab=vss}
C {lab_pin.sym} 3640 5820 0 0 {name=l903 lab=vss}
T {divider 12k+12k: vmid = vdd/2} 980 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1620 0 0 {name=RD1 w=1u l=46u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1040 1590 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1040 1650 0 0 {name=l172 lab=vmid}
C {sg13g2_pr/rppd.sym} 1460 1620 0 0 {name=RD2 w=1u l=46u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 0 {name=l173 lab=vmid}
C {lab_pin.sym} 1460 1650 0 0 {name=l174 lab=vss}
T {Roff 21k: vpre steps 0.2 V after the buffer gain} 1820 1545 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1880 1620 0 0 {name=RO1 w=1u l=81.4u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1880 1590 0 0 {name=l175 lab=vhi}
C {lab_pin.sym} 1880 1650 0 0 {name=l176 lab=vmid}
C {sg13g2_pr/rppd.sym} 2300 1620 0 0 {name=RO2 w=1u l=81.4u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 2300 1590 0 0 {name=l177 lab=vmid}
C {lab_pin.sym} 2300 1650 0 0 {name=l178 lab=vlo}
T {select decode, static glue} 140 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=MPV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1910 0 0 {name=l179 lab=v1b}
C {lab_pin.sym} 180 1880 0 0 {name=l180 lab=vsel1}
C {lab_pin.sym} 220 1850 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 220 1880 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1880 0 0 {name=MNV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l183 lab=v1b}
C {lab_pin.sym} 600 1880 0 0 {name=l184 lab=vsel1}
C {lab_pin.sym} 640 1910 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 640 1880 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1880 0 0 {name=MPV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1910 0 0 {name=l187 lab=v0b}
C {lab_pin.sym} 1020 1880 0 0 {name=l188 lab=vsel0}
C {lab_pin.sym} 1060 1850 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1060 1880 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1880 0 0 {name=MNV0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1850 0 0 {name=l191 lab=v0b}
C {lab_pin.sym} 1440 1880 0 0 {name=l192 lab=vsel0}
C {lab_pin.sym} 1480 1910 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1480 1880 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1880 0 0 {name=MPSLa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1910 0 0 {name=l195 lab=slob}
C {lab_pin.sym} 1860 1880 0 0 {name=l196 lab=v1b}
C {lab_pin.sym} 1900 1850 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1900 1880 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1880 0 0 {name=MPSLb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1910 0 0 {name=l199 lab=slob}
C {lab_pin.sym} 2280 1880 0 0 {name=l200 lab=vsel0}
C {lab_pin.sym} 2320 1850 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2320 1880 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2140 0 0 {name=MNSLa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l203 lab=slob}
C {lab_pin.sym} 180 2140 0 0 {name=l204 lab=v1b}
C {lab_pin.sym} 220 2170 0 0 {name=l205 lab=nSL}
C {lab_pin.sym} 220 2140 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2140 0 0 {name=MNSLb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l207 lab=nSL}
C {lab_pin.sym} 600 2140 0 0 {name=l208 lab=vsel0}
C {lab_pin.sym} 640 2170 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 640 2140 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2140 0 0 {name=MPSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l211 lab=slo}
C {lab_pin.sym} 1020 2140 0 0 {name=l212 lab=slob}
C {lab_pin.sym} 1060 2110 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1060 2140 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2140 0 0 {name=MNSL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 0 {name=l215 lab=slo}
C {lab_pin.sym} 1440 2140 0 0 {name=l216 lab=slob}
C {lab_pin.sym} 1480 2170 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1480 2140 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2140 0 0 {name=MPSHa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2170 0 0 {name=l219 lab=shib}
C {lab_pin.sym} 1860 2140 0 0 {name=l220 lab=vsel1}
C {lab_pin.sym} 1900 2110 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1900 2140 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2140 0 0 {name=MPSHb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 0 {name=l223 lab=shib}
C {lab_pin.sym} 2280 2140 0 0 {name=l224 lab=v0b}
C {lab_pin.sym} 2320 2110 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2320 2140 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MNSHa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l227 lab=shib}
C {lab_pin.sym} 180 2400 0 0 {name=l228 lab=vsel1}
C {lab_pin.sym} 220 2430 0 0 {name=l229 lab=nSH}
C {lab_pin.sym} 220 2400 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=MNSHb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l231 lab=nSH}
C {lab_pin.sym} 600 2400 0 0 {name=l232 lab=v0b}
C {lab_pin.sym} 640 2430 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 640 2400 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=MPSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 0 {name=l235 lab=shi}
C {lab_pin.sym} 1020 2400 0 0 {name=l236 lab=shib}
C {lab_pin.sym} 1060 2370 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2400 0 0 {name=MNSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 0 {name=l239 lab=shi}
C {lab_pin.sym} 1440 2400 0 0 {name=l240 lab=shib}
C {lab_pin.sym} 1480 2430 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1480 2400 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2400 0 0 {name=MPSMa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2430 0 0 {name=l243 lab=smidb}
C {lab_pin.sym} 1860 2400 0 0 {name=l244 lab=slob}
C {lab_pin.sym} 1900 2370 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1900 2400 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2400 0 0 {name=MPSMb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2430 0 0 {name=l247 lab=smidb}
C {lab_pin.sym} 2280 2400 0 0 {name=l248 lab=shib}
C {lab_pin.sym} 2320 2370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2320 2400 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2660 0 0 {name=MNSMa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l251 lab=smidb}
C {lab_pin.sym} 180 2660 0 0 {name=l252 lab=slob}
C {lab_pin.sym} 220 2690 0 0 {name=l253 lab=nSM}
C {lab_pin.sym} 220 2660 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2660 0 0 {name=MNSMb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l255 lab=nSM}
C {lab_pin.sym} 600 2660 0 0 {name=l256 lab=shib}
C {lab_pin.sym} 640 2690 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 640 2660 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2660 0 0 {name=MPSM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 0 {name=l259 lab=smid}
C {lab_pin.sym} 1020 2660 0 0 {name=l260 lab=smidb}
C {lab_pin.sym} 1060 2630 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1060 2660 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2660 0 0 {name=MNSM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 0 {name=l263 lab=smid}
C {lab_pin.sym} 1440 2660 0 0 {name=l264 lab=smidb}
C {lab_pin.sym} 1480 2690 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1480 2660 0 0 {name=l266 lab=vss}
T {mux TG vmid} 1820 2585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2660 0 0 {name=MTNmid l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2630 0 0 {name=l267 lab=vin}
C {lab_pin.sym} 1860 2660 0 0 {name=l268 lab=smid}
C {lab_pin.sym} 1900 2690 0 0 {name=l269 lab=vmid}
C {lab_pin.sym} 1900 2660 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2660 0 0 {name=MTPmid l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2690 0 0 {name=l271 lab=vin}
C {lab_pin.sym} 2280 2660 0 0 {name=l272 lab=smidb}
C {lab_pin.sym} 2320 2630 0 0 {name=l273 lab=vmid}
C {lab_pin.sym} 2320 2660 0 0 {name=l274 lab=vdd}
T {mux TG vlo} 140 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2920 0 0 {name=MTNlo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l275 lab=vin}
C {lab_pin.sym} 180 2920 0 0 {name=l276 lab=slo}
C {lab_pin.sym} 220 2950 0 0 {name=l277 lab=vlo}
C {lab_pin.sym} 220 2920 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2920 0 0 {name=MTPlo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2950 0 0 {name=l279 lab=vin}
C {lab_pin.sym} 600 2920 0 0 {name=l280 lab=slob}
C {lab_pin.sym} 640 2890 0 0 {name=l281 lab=vlo}
C {lab_pin.sym} 640 2920 0 0 {name=l282 lab=vdd}
T {mux TG vhi} 980 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2920 0 0 {name=MTNhi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 0 {name=l283 lab=vin}
C {lab_pin.sym} 1020 2920 0 0 {name=l284 lab=shi}
C {lab_pin.sym} 1060 2950 0 0 {name=l285 lab=vhi}
C {lab_pin.sym} 1060 2920 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2920 0 0 {name=MTPhi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2950 0 0 {name=l287 lab=vin}
C {lab_pin.sym} 1440 2920 0 0 {name=l288 lab=shib}
C {lab_pin.sym} 1480 2890 0 0 {name=l289 lab=vhi}
C {lab_pin.sym} 1480 2920 0 0 {name=l290 lab=vdd}
T {tail 80 uA: slews the dlf preset load of 156 pF within the bias wait} 1820 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2920 0 0 {name=MTTP l=2u w=11.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2950 0 0 {name=l291 lab=tail}
C {lab_pin.sym} 1860 2920 0 0 {name=l292 lab=g1}
C {lab_pin.sym} 1900 2890 0 0 {name=l293 lab=vcc}
C {lab_pin.sym} 1900 2920 0 0 {name=l294 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2920 0 0 {name=MTTC l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2950 0 0 {name=l295 lab=tail}
C {lab_pin.sym} 2280 2920 0 0 {name=l296 lab=g2}
C {lab_pin.sym} 2320 2890 0 0 {name=l297 lab=vcc}
C {lab_pin.sym} 2320 2920 0 0 {name=l298 lab=vcc}
T {pair: in+ to the pull-down side} 140 3105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3180 0 0 {name=MA l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3210 0 0 {name=l299 lab=na}
C {lab_pin.sym} 180 3180 0 0 {name=l300 lab=vin}
C {lab_pin.sym} 220 3150 0 0 {name=l301 lab=tail}
C {lab_pin.sym} 220 3180 0 0 {name=l302 lab=tail}
T {in- = vpre} 560 3105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3180 0 0 {name=MB l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3210 0 0 {name=l303 lab=nb}
C {lab_pin.sym} 600 3180 0 0 {name=l304 lab=vpre}
C {lab_pin.sym} 640 3150 0 0 {name=l305 lab=tail}
C {lab_pin.sym} 640 3180 0 0 {name=l306 lab=tail}
T {load diodes 20 uA, thin oxide: the diode holds na, nb under 0.7 V} 980 3105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3180 0 0 {name=MNA l=2u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3150 0 0 {name=l307 lab=na}
C {lab_pin.sym} 1020 3180 0 0 {name=l308 lab=na}
C {lab_pin.sym} 1060 3210 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1060 3180 0 0 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3180 0 0 {name=MNB l=2u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3150 0 0 {name=l311 lab=nb}
C {lab_pin.sym} 1440 3180 0 0 {name=l312 lab=nb}
C {lab_pin.sym} 1480 3210 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1480 3180 0 0 {name=l314 lab=vss}
T {pull-down x5: 100 uA, 200 max} 1820 3105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3180 0 0 {name=MNAO l=2u w=90u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3150 0 0 {name=l315 lab=vpre}
C {lab_pin.sym} 1860 3180 0 0 {name=l316 lab=na}
C {lab_pin.sym} 1900 3210 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1900 3180 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3180 0 0 {name=MNB2 l=2u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3150 0 0 {name=l319 lab=pd}
C {lab_pin.sym} 2280 3180 0 0 {name=l320 lab=nb}
C {lab_pin.sym} 2320 3210 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 2320 3180 0 0 {name=l322 lab=vss}
T {vdd mirror diode} 140 3365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3440 0 0 {name=MPD l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 0 {name=l323 lab=pd}
C {lab_pin.sym} 180 3440 0 0 {name=l324 lab=pd}
C {lab_pin.sym} 220 3410 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 220 3440 0 0 {name=l326 lab=vdd}
T {pull-up x5: 100 uA, 200 max} 560 3365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3440 0 0 {name=MPO l=2u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3470 0 0 {name=l327 lab=vpre}
C {lab_pin.sym} 600 3440 0 0 {name=l328 lab=pd}
C {lab_pin.sym} 640 3410 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 640 3440 0 0 {name=l330 lab=vdd}
T {en low: pull-up off} 980 3365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3440 0 0 {name=MPDO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3470 0 0 {name=l331 lab=pd}
C {lab_pin.sym} 1020 3440 0 0 {name=l332 lab=en}
C {lab_pin.sym} 1060 3410 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1060 3440 0 0 {name=l334 lab=vdd}
T {en low: vpre to 0} 1400 3365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3440 0 0 {name=MNVO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3410 0 0 {name=l335 lab=vpre}
C {lab_pin.sym} 1440 3440 0 0 {name=l336 lab=enb}
C {lab_pin.sym} 1480 3470 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 1480 3440 0 0 {name=l338 lab=vss}
T {10 pF: holds the unloaded margin} 1820 3365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1880 3440 0 0 {name=CVP w=82u l=82u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1880 3410 0 0 {name=l339 lab=vpre}
C {lab_pin.sym} 1880 3470 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1110 60 0 0 {name=l910 lab=vss}
C {lab_pin.sym} 1530 60 0 0 {name=l920 lab=vss}
C {lab_pin.sym} 690 580 0 0 {name=l930 lab=vss}
C {lab_pin.sym} 1110 580 0 0 {name=l940 lab=vss}
