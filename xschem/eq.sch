v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eq: matched pre-stages, degenerated pair with constant-gm tails} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vss}
T {pre-stage on out, about 1.1 mA, gm 7 mS} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=pa}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {pre-stage on ref_f, matched to MA} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MB l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {420 Ohm, gain 2.3, drop 0.36 V} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RA w=4e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=pa}
T {matched to RA} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 0 0 0 {name=RB w=4e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 30 0 0 {name=l12 lab=pb}
T {pair, 200 uA, gm 2.2 mS} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M1 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pa}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=sa}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {pair, matched to M1} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=sb}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=vss}
T {Rs 610 Ohm, gm Rs/2 = 0.67} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=RS w=4e-6 l=9.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l21 lab=sa}
C {lab_pin.sym} 200 290 0 0 {name=l22 lab=sb}
T {Cs 270 pF, Rs Cs = 159 ns, zero 1.0 MHz} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=CS model=cap_cmim w=141.4e-6 l=141.4e-6 m=9 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=sa}
C {lab_pin.sym} 420 290 0 0 {name=l24 lab=sb}
T {load 700 Ohm, HF gain 1} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RLP w=4e-6 l=10.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=l26 lab=outp}
T {matched to RLP} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 260 0 0 {name=RLN w=4e-6 l=10.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 860 290 0 0 {name=l28 lab=outn}
T {tail, 10x MT0} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MTA l=1u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=sa}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=gt}
C {lab_pin.sym} 1100 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=vss}
T {tail, 10x MT0} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MTB l=1u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 1280 260 0 0 {name=l34 lab=gt}
C {lab_pin.sym} 1320 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l36 lab=vss}
T {constant-gm core, pair density, 20 uA} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MG1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l37 lab=g1}
C {lab_pin.sym} 180 520 0 0 {name=l38 lab=g1}
C {lab_pin.sym} 220 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l40 lab=vss}
T {K = 4} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MG2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 400 520 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 440 550 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 440 520 0 1 {name=l44 lab=vss}
T {sets gm of MG1, tracks Rs} 600 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=RG w=1e-6 l=25.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l45 lab=rb}
C {lab_pin.sym} 640 550 0 0 {name=l46 lab=vss}
T {mirror diode, 2 uA/um for headroom} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=MP1 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 840 520 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 880 550 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 880 520 0 1 {name=l50 lab=vdd}
T {copy into MG1} 1040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MP2 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l52 lab=gp}
C {lab_pin.sym} 1100 550 0 1 {name=l53 lab=g1}
C {lab_pin.sym} 1100 520 0 1 {name=l54 lab=vdd}
T {copy into the tail diode} 1260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MP3 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l56 lab=gp}
C {lab_pin.sym} 1320 550 0 1 {name=l57 lab=gt}
C {lab_pin.sym} 1320 520 0 1 {name=l58 lab=vdd}
T {tail mirror diode, 20 uA} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MT0 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l59 lab=gt}
C {lab_pin.sym} 180 780 0 0 {name=l60 lab=gt}
C {lab_pin.sym} 220 810 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l62 lab=vss}
T {start-up bleed, about 1 uA, never zero} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MSU l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l63 lab=gp}
C {lab_pin.sym} 400 780 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 440 810 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l66 lab=vss}
T {wire loads} 600 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 780 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 640 810 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 780 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 860 810 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 780 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1080 810 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 780 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1300 810 0 0 {name=l74 lab=vss}
T {Cs plate to substrate, half each side} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1040 0 0 {name=CW5 model=cparasitic C=1p spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l75 lab=sa}
C {lab_pin.sym} 200 1070 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1040 0 0 {name=CW6 model=cparasitic C=1p spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 420 1070 0 0 {name=l78 lab=vss}
