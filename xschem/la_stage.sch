v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_stage: NMOS pair, PMOS diode loads shunted by PMOS sources} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=vss}
T {pair, 300 uA, gm 3 mS, mid L for headroom} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNP l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {matched to MNP} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNN l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {tail, 600 uA at 10 uA/um} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MT l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {diode, 28% of the load width sets the gain} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MDP l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 880 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 880 0 0 1 {name=l16 lab=vdd}
T {matched to MDP} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MDN l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 1100 30 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 1100 0 0 1 {name=l20 lab=vdd}
T {shunt source, gate on the output mean} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MSP l=0.13u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=cm}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {matched to MSP} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MSN l=0.13u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=cm}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {gate resistor, inductive load peaks the stage} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RGP w=1e-6 l=26.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 420 290 0 0 {name=l30 lab=gp}
T {matched to RGP} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RGN w=1e-6 l=26.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 640 290 0 0 {name=l32 lab=gn}
T {output mean, 20 kOhm, 7% of the diode load} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 260 0 0 {name=RCP w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 860 290 0 0 {name=l34 lab=cm}
T {matched to RCP} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RCN w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1080 290 0 0 {name=l36 lab=cm}
T {wire loads} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 260 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1300 290 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 520 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 200 550 0 0 {name=l40 lab=vss}
