v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_stage: NMOS pair, PMOS diode loads with a level-shifted gate, shunting PMOS sources, shift clamp} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=vss}
T {pair, 345 uA, gm 3.5 mS, short L for a light gate load} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNP l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {matched to MNP} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNN l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {tail, 0.69 mA at 2.9 uA/um for a low V_DSsat} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MT l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbt}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {tail reference diode, 27 uA} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MBD l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=vbt}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 880 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l16 lab=vss}
T {27 uA from vbp} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MBT l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1100 30 0 1 {name=l19 lab=vbt}
C {lab_pin.sym} 1100 0 0 1 {name=l20 lab=vdd}
T {shift reference, 29 uA, long L against DIBL} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vbs}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {diode, width sets the stage gain} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MDP l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {matched to MDP} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MDN l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=vdd}
T {shunt source, gate on the gate mean} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MSP l=0.13u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=cm}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vdd}
T {matched to MSP} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 0 {name=MSN l=0.13u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l38 lab=cm}
C {lab_pin.sym} 880 290 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 880 260 0 1 {name=l40 lab=vdd}
T {shift reference diode} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MBS l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l41 lab=vbs}
C {lab_pin.sym} 1060 260 0 0 {name=l42 lab=vbs}
C {lab_pin.sym} 1100 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l44 lab=vss}
T {13 kOhm, gate shift up to 0.37 V at 31 uA, peaks the load} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RGP w=1e-6 l=50.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 200 550 0 0 {name=l46 lab=gp}
T {matched to RGP} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RGN w=1e-6 l=50.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 420 550 0 0 {name=l48 lab=gn}
T {shift sink, 31 uA unclamped} 600 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MGP l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 620 520 0 0 {name=l50 lab=vbs}
C {lab_pin.sym} 660 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l52 lab=vss}
T {matched to MGP} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 520 0 0 {name=MGN l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 840 520 0 0 {name=l54 lab=vbs}
C {lab_pin.sym} 880 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 880 520 0 1 {name=l56 lab=vss}
T {gate mean, 20 kOhm} 1040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RCP w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 1080 550 0 0 {name=l58 lab=cm}
T {matched to RCP} 1260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RCN w=0.5e-6 l=38.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l59 lab=gn}
C {lab_pin.sym} 1300 550 0 0 {name=l60 lab=cm}
T {wire loads} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 780 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 200 810 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 780 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 420 810 0 0 {name=l64 lab=vss}
T {output mean, 50 kOhm each, light on the outputs} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=ROP w=0.5e-6 l=97.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 200 1070 0 0 {name=l66 lab=ocm}
T {matched to ROP} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RON w=0.5e-6 l=97.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 420 1070 0 0 {name=l68 lab=ocm}
T {shift sense, weak inversion, same L as the loads so its threshold tracks theirs} 600 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MCP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l69 lab=ocm}
C {lab_pin.sym} 620 1040 0 0 {name=l70 lab=cm}
C {lab_pin.sym} 660 1070 0 1 {name=l71 lab=sd}
C {lab_pin.sym} 660 1040 0 1 {name=l72 lab=vdd}
T {sense diode} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1040 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1010 0 1 {name=l73 lab=sd}
C {lab_pin.sym} 840 1040 0 0 {name=l74 lab=sd}
C {lab_pin.sym} 880 1070 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 880 1040 0 1 {name=l76 lab=vss}
T {12x, steals from the shift reference} 1040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MSM l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l77 lab=vbs}
C {lab_pin.sym} 1060 1040 0 0 {name=l78 lab=sd}
C {lab_pin.sym} 1100 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 1040 0 1 {name=l80 lab=vss}
T {0.3 pF, dominant pole of the clamp loop} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1040 0 0 {name=CSD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l81 lab=sd}
C {lab_pin.sym} 1300 1070 0 0 {name=l82 lab=vss}
