v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eq_qbias: fixed-mode vq, a copy of MQA's finger held at a set current above the pair's source level} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vfix}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vbn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vss}
T {The fixed point lies near MQA's threshold, where a triode replica at a V_DS that an amplifier can resolve} 0 -80 0 0 0.2 0.2 {}
T {does not stand for MQA at V_DS = 0. A diode at a fixed density followed the needed V_GS within 6 mV of one offset over the five corners.} 0 -60 0 0 0.2 0.2 {}
T {mirror diode, 2 uA/um} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP1 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 180 30 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 180 0 0 1 {name=l4 lab=vdd}
T {copy into MG1} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=g1}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {pair density, 20 uA} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MG1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vss}
T {K = 4} 900 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MG2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=gp}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=g1}
C {lab_pin.sym} 960 30 0 1 {name=l15 lab=rb}
C {lab_pin.sym} 960 0 0 1 {name=l16 lab=vss}
T {as the equaliser's RG} 1160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RG w=1e-6 l=25.65e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {start-up bleed, about 1 uA} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 0 {name=MSU l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l19 lab=gp}
C {lab_pin.sym} 140 260 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 180 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 180 260 0 1 {name=l22 lab=vss}
T {20 uA through RPB} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MSP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=pr}
C {lab_pin.sym} 400 260 0 0 {name=l24 lab=g1}
C {lab_pin.sym} 440 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l26 lab=vss}
T {the pre-stage's drop at tt} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=RPB w=0.5e-6 l=29.2e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 680 290 0 0 {name=l28 lab=pr}
T {copy of MG1 in the pair's place} 900 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=MF l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l30 lab=pr}
C {lab_pin.sym} 960 290 0 1 {name=l31 lab=sr}
C {lab_pin.sym} 960 260 0 1 {name=l32 lab=vss}
T {MF's 20 uA} 1160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MSF l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=sr}
C {lab_pin.sym} 1180 260 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 1220 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l36 lab=vss}
T {22 uA from vbp} 120 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 520 0 0 {name=MID l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 140 520 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 180 550 0 1 {name=l39 lab=vfix}
C {lab_pin.sym} 180 520 0 1 {name=l40 lab=vdd}
T {one finger of MQA, diode} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MQD l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l41 lab=vfix}
C {lab_pin.sym} 400 520 0 0 {name=l42 lab=vfix}
C {lab_pin.sym} 440 550 0 1 {name=l43 lab=sr}
C {lab_pin.sym} 440 520 0 1 {name=l44 lab=vss}
T {takes MQD's current back out of sr} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MSD l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l45 lab=sr}
C {lab_pin.sym} 660 520 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 700 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l48 lab=vss}
T {2 pF, filters vfix} 900 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 520 0 0 {name=CF w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l49 lab=vfix}
C {lab_pin.sym} 940 550 0 0 {name=l50 lab=vss}
