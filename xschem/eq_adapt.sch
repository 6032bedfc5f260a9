v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eq_adapt: square-law detectors, signal presence, limited transconductor, vq hold, mode switch} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -220 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -200 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -180 0 0 {name=p3 lab=adapt}
C {iopin.sym} 0 -160 0 0 {name=p4 lab=vq}
C {iopin.sym} 0 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -120 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p8 lab=vss}
T {input followers, 80 uA, light load on the eq outputs} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSFP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=sp}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MSFN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {80 uA from vbn} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MCSP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MCSN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 840 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 880 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l16 lab=vss}
T {bias diode, a detector device at its current} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPB l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vgb}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vgb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {2 pF, AC ground for the gate resistors} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=CGF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l25 lab=vgb}
C {lab_pin.sym} 200 290 0 0 {name=l26 lab=vdd}
T {high-band detector, 5 uA in weak inversion, 14 um^2 against offset} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MHP l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l28 lab=ghp}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=vh}
C {lab_pin.sym} 440 260 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MHN l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=ghn}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=vh}
C {lab_pin.sym} 660 260 0 1 {name=l34 lab=vdd}
T {whole-band detector, matched to MHP} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 0 {name=MWP l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 840 260 0 0 {name=l36 lab=gwp}
C {lab_pin.sym} 880 290 0 1 {name=l37 lab=vw}
C {lab_pin.sym} 880 260 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MWN l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l40 lab=gwn}
C {lab_pin.sym} 1100 290 0 1 {name=l41 lab=vw}
C {lab_pin.sym} 1100 260 0 1 {name=l42 lab=vdd}
T {no-signal replica} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MRP l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=vgb}
C {lab_pin.sym} 1320 290 0 1 {name=l45 lab=vr}
C {lab_pin.sym} 1320 260 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MRN l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 180 520 0 0 {name=l48 lab=vgb}
C {lab_pin.sym} 220 550 0 1 {name=l49 lab=vr}
C {lab_pin.sym} 220 520 0 1 {name=l50 lab=vdd}
T {high band, five units in (m=5)} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CHP1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 420 550 0 0 {name=l52 lab=ghp}
T {whole band, two units in and three to vdd (m=2, m=3): k = 2/5} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=CWP1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l61 lab=sp}
C {lab_pin.sym} 200 810 0 0 {name=l62 lab=gwp}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=CWP3 model=cap_cmim w=3.9e-6 l=3.9e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l65 lab=gwp}
C {lab_pin.sym} 640 810 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=CHN1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l71 lab=sn}
C {lab_pin.sym} 1300 810 0 0 {name=l72 lab=ghn}
C {sg13g2_pr/cap_cmim.sym} 1080 1040 0 0 {name=CWN1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1080 1010 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 1080 1070 0 0 {name=l82 lab=gwn}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CWN3 model=cap_cmim w=3.9e-6 l=3.9e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l85 lab=gwn}
C {lab_pin.sym} 200 1330 0 0 {name=l86 lab=vdd}
T {high-pass resistor, trimmed so the detectors balance on the fixed channel behind the 400 MHz fibre at tt, 150 uA pp, where its eye is widest} 820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 1300 0 0 {name=RHP w=2e-6 l=10.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1270 0 0 {name=l91 lab=ghp}
C {lab_pin.sym} 860 1330 0 0 {name=l92 lab=vgb}
C {sg13g2_pr/rppd.sym} 1080 1300 0 0 {name=RHN w=2e-6 l=10.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1270 0 0 {name=l93 lab=ghn}
C {lab_pin.sym} 1080 1330 0 0 {name=l94 lab=vgb}
T {gate bias 200 kOhm on every detector gate, so the gate loads match} 1260 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1300 0 0 {name=RBHP w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l95 lab=ghp}
C {lab_pin.sym} 1300 1330 0 0 {name=l96 lab=vgb}
C {sg13g2_pr/rppd.sym} 200 1560 0 0 {name=RBHN w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1530 0 0 {name=l97 lab=ghn}
C {lab_pin.sym} 200 1590 0 0 {name=l98 lab=vgb}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=RBWP w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1530 0 0 {name=l99 lab=gwp}
C {lab_pin.sym} 420 1590 0 0 {name=l100 lab=vgb}
C {sg13g2_pr/rppd.sym} 640 1560 0 0 {name=RBWN w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1530 0 0 {name=l101 lab=gwn}
C {lab_pin.sym} 640 1590 0 0 {name=l102 lab=vgb}
T {load 65 kOhm, 0.6 V at rest for the preamplifier at ss and -40 C} 820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 1560 0 0 {name=RLH w=1e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1530 0 0 {name=l103 lab=vh}
C {lab_pin.sym} 860 1590 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 1560 0 0 {name=RLW w=1e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1530 0 0 {name=l105 lab=vw}
C {lab_pin.sym} 1080 1590 0 0 {name=l106 lab=vss}
T {replica load 0.2% high, the presence threshold. About 1.2 mV at tt, it lies between the whole band's rise at 10 uA pp and at 50 uA pp.} 1260 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1560 0 0 {name=RLR w=1e-6 l=250.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1530 0 0 {name=l107 lab=vr}
C {lab_pin.sym} 1300 1590 0 0 {name=l108 lab=vss}
T {1.5 pF, 100 ns, keeps the pattern ripple small} 160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1820 0 0 {name=CFH model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l109 lab=vh}
C {lab_pin.sym} 200 1850 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 1820 0 0 {name=CFW model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l111 lab=vw}
C {lab_pin.sym} 420 1850 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=CFR model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l113 lab=vr}
C {lab_pin.sym} 640 1850 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MPT0 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1060 1820 0 0 {name=l120 lab=tb}
C {lab_pin.sym} 1100 1850 0 1 {name=l121 lab=tb}
C {lab_pin.sym} 1100 1820 0 1 {name=l122 lab=vdd}
T {an eighth by fingers, 1.25 uA} 1260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1820 0 0 {name=MPT1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1790 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 1820 0 0 {name=l124 lab=tb}
C {lab_pin.sym} 1320 1850 0 1 {name=l125 lab=tn}
C {lab_pin.sym} 1320 1820 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=MNT1 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l127 lab=tn}
C {lab_pin.sym} 180 2080 0 0 {name=l128 lab=tn}
C {lab_pin.sym} 220 2110 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=l130 lab=vss}
T {preamplifier tail} 380 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MAT l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l131 lab=at}
C {lab_pin.sym} 400 2080 0 0 {name=l132 lab=tn}
C {lab_pin.sym} 440 2110 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l134 lab=vss}
T {preamplifier, gain near 4} 600 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=MAP l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l135 lab=ap}
C {lab_pin.sym} 620 2080 0 0 {name=l136 lab=vh}
C {lab_pin.sym} 660 2110 0 1 {name=l137 lab=at}
C {lab_pin.sym} 660 2080 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2080 0 0 {name=MAN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2050 0 1 {name=l139 lab=an}
C {lab_pin.sym} 840 2080 0 0 {name=l140 lab=vw}
C {lab_pin.sym} 880 2110 0 1 {name=l141 lab=at}
C {lab_pin.sym} 880 2080 0 1 {name=l142 lab=vss}
T {300 kOhm} 1040 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2080 0 0 {name=RAP w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2050 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1080 2110 0 0 {name=l144 lab=ap}
C {sg13g2_pr/rppd.sym} 1300 2080 0 0 {name=RAN w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2050 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1300 2110 0 0 {name=l146 lab=an}
T {0.1 pF, 30 ns} 160 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2340 0 0 {name=CAP model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2310 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 200 2370 0 0 {name=l148 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 420 2340 0 0 {name=CAN model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 420 2370 0 0 {name=l150 lab=an}
T {second gain stage. Its loads equal the first stage's, so MBP's drain sits at its gate's level and MBP stays saturated at ff_hot.} 600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=MBT l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l151 lab=bt}
C {lab_pin.sym} 620 2340 0 0 {name=l152 lab=tn}
C {lab_pin.sym} 660 2370 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 660 2340 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2340 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2310 0 1 {name=l155 lab=cn}
C {lab_pin.sym} 840 2340 0 0 {name=l156 lab=ap}
C {lab_pin.sym} 880 2370 0 1 {name=l157 lab=bt}
C {lab_pin.sym} 880 2340 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2340 0 0 {name=MBN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 1 {name=l159 lab=cp}
C {lab_pin.sym} 1060 2340 0 0 {name=l160 lab=an}
C {lab_pin.sym} 1100 2370 0 1 {name=l161 lab=bt}
C {lab_pin.sym} 1100 2340 0 1 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 2340 0 0 {name=RCP w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2310 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1300 2370 0 0 {name=l164 lab=cp}
C {sg13g2_pr/rppd.sym} 200 2600 0 0 {name=RCN w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 200 2630 0 0 {name=l166 lab=cn}
T {tail, 5.25 times MNT1, the output current limit} 380 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MT l=4u w=42u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l167 lab=t1}
C {lab_pin.sym} 400 2600 0 0 {name=l168 lab=tn}
C {lab_pin.sym} 440 2630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 440 2600 0 1 {name=l170 lab=vss}
T {off in fixed mode} 600 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l171 lab=t2}
C {lab_pin.sym} 620 2600 0 0 {name=l172 lab=adapt}
C {lab_pin.sym} 660 2630 0 1 {name=l173 lab=t1}
C {lab_pin.sym} 660 2600 0 1 {name=l174 lab=vss}
T {off without signal} 820 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2600 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2570 0 1 {name=l175 lab=ts}
C {lab_pin.sym} 840 2600 0 0 {name=l176 lab=pres}
C {lab_pin.sym} 880 2630 0 1 {name=l177 lab=t2}
C {lab_pin.sym} 880 2600 0 1 {name=l178 lab=vss}
T {transconductor pair. It is narrow and its loads are wide, so it stays saturated with the last gain stage's output as its input level.} 1040 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=MIX l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l179 lab=dx}
C {lab_pin.sym} 1060 2600 0 0 {name=l180 lab=fp}
C {lab_pin.sym} 1100 2630 0 1 {name=l181 lab=ts}
C {lab_pin.sym} 1100 2600 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MIY l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l183 lab=dy}
C {lab_pin.sym} 1280 2600 0 0 {name=l184 lab=fn}
C {lab_pin.sym} 1320 2630 0 1 {name=l185 lab=ts}
C {lab_pin.sym} 1320 2600 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2860 0 0 {name=MPDX l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 180 2860 0 0 {name=l188 lab=dx}
C {lab_pin.sym} 220 2890 0 1 {name=l189 lab=dx}
C {lab_pin.sym} 220 2860 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2860 0 0 {name=MPDY l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 400 2860 0 0 {name=l192 lab=dy}
C {lab_pin.sym} 440 2890 0 1 {name=l193 lab=dy}
C {lab_pin.sym} 440 2860 0 1 {name=l194 lab=vdd}
T {sources into vq} 600 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2860 0 0 {name=MPQ l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 620 2860 0 0 {name=l196 lab=dx}
C {lab_pin.sym} 660 2890 0 1 {name=l197 lab=vq}
C {lab_pin.sym} 660 2860 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2860 0 0 {name=MPY l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2830 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 840 2860 0 0 {name=l200 lab=dy}
C {lab_pin.sym} 880 2890 0 1 {name=l201 lab=ny}
C {lab_pin.sym} 880 2860 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2860 0 0 {name=MNY l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 1 {name=l203 lab=ny}
C {lab_pin.sym} 1060 2860 0 0 {name=l204 lab=ny}
C {lab_pin.sym} 1100 2890 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1100 2860 0 1 {name=l206 lab=vss}
T {sinks from vq} 1260 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2860 0 0 {name=MNQ l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 1 {name=l207 lab=vq}
C {lab_pin.sym} 1280 2860 0 0 {name=l208 lab=ny}
C {lab_pin.sym} 1320 2890 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1320 2860 0 1 {name=l210 lab=vss}
T {hold 8 pF, 0.94 V/us at 7.5 uA} 160 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3120 0 0 {name=CHOLD1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 3090 0 0 {name=l211 lab=vq}
C {lab_pin.sym} 200 3150 0 0 {name=l212 lab=vss}
T {presence comparator tail} 600 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=MCT l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 1 {name=l215 lab=cs}
C {lab_pin.sym} 620 3120 0 0 {name=l216 lab=tn}
C {lab_pin.sym} 660 3150 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 660 3120 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3120 0 0 {name=MCL l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3090 0 1 {name=l219 lab=cl}
C {lab_pin.sym} 840 3120 0 0 {name=l220 lab=vr}
C {lab_pin.sym} 880 3150 0 1 {name=l221 lab=cs}
C {lab_pin.sym} 880 3120 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3120 0 0 {name=MCR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3090 0 1 {name=l223 lab=co}
C {lab_pin.sym} 1060 3120 0 0 {name=l224 lab=vw}
C {lab_pin.sym} 1100 3150 0 1 {name=l225 lab=cs}
C {lab_pin.sym} 1100 3120 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3120 0 0 {name=MCDL l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3090 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1280 3120 0 0 {name=l228 lab=cl}
C {lab_pin.sym} 1320 3150 0 1 {name=l229 lab=cl}
C {lab_pin.sym} 1320 3120 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3380 0 0 {name=MCDR l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3350 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 180 3380 0 0 {name=l232 lab=cl}
C {lab_pin.sym} 220 3410 0 1 {name=l233 lab=co}
C {lab_pin.sym} 220 3380 0 1 {name=l234 lab=vdd}
T {second stage, a copy of MCDL} 380 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3380 0 0 {name=MPS l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3350 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 400 3380 0 0 {name=l236 lab=co}
C {lab_pin.sym} 440 3410 0 1 {name=l237 lab=pa}
C {lab_pin.sym} 440 3380 0 1 {name=l238 lab=vdd}
T {its load, half of MCT, so the comparator trips at balance} 600 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=MNS l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 1 {name=l239 lab=pa}
C {lab_pin.sym} 620 3380 0 0 {name=l240 lab=tn}
C {lab_pin.sym} 660 3410 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 660 3380 0 1 {name=l242 lab=vss}
T {long inverters, little crowbar current} 820 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3380 0 0 {name=MI4P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3350 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 840 3380 0 0 {name=l244 lab=pa}
C {lab_pin.sym} 880 3410 0 1 {name=l245 lab=pb}
C {lab_pin.sym} 880 3380 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3380 0 0 {name=MI4N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3350 0 1 {name=l247 lab=pb}
C {lab_pin.sym} 1060 3380 0 0 {name=l248 lab=pa}
C {lab_pin.sym} 1100 3410 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1100 3380 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3380 0 0 {name=MI5P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3350 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1280 3380 0 0 {name=l252 lab=pb}
C {lab_pin.sym} 1320 3410 0 1 {name=l253 lab=pres}
C {lab_pin.sym} 1320 3380 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3640 0 0 {name=MI5N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3610 0 1 {name=l255 lab=pres}
C {lab_pin.sym} 180 3640 0 0 {name=l256 lab=pb}
C {lab_pin.sym} 220 3670 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 220 3640 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3640 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3610 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 400 3640 0 0 {name=l260 lab=adapt}
C {lab_pin.sym} 440 3670 0 1 {name=l261 lab=adapt_b}
C {lab_pin.sym} 440 3640 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3640 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3610 0 1 {name=l263 lab=adapt_b}
C {lab_pin.sym} 620 3640 0 0 {name=l264 lab=adapt}
C {lab_pin.sym} 660 3670 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 660 3640 0 1 {name=l266 lab=vss}
T {fixed mode: vq to vss, MQ off, the equaliser's own fixed response} 820 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3640 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3610 0 1 {name=l267 lab=vq}
C {lab_pin.sym} 840 3640 0 0 {name=l268 lab=adapt_b}
C {lab_pin.sym} 880 3670 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 880 3640 0 1 {name=l270 lab=vss}
T {wire loads} 380 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3900 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 3870 0 0 {name=l279 lab=inp}
C {lab_pin.sym} 420 3930 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 3870 0 0 {name=l281 lab=inn}
C {lab_pin.sym} 640 3930 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 3900 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 860 3870 0 0 {name=l283 lab=sp}
C {lab_pin.sym} 860 3930 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 3870 0 0 {name=l285 lab=sn}
C {lab_pin.sym} 1080 3930 0 0 {name=l286 lab=vss}

T {detector bias, 5 uA. Ten units of the bias block's diode in series follow its 50 uA at every corner. A single narrow device would spread the current from 3.1 to 5.5 uA over the corners, and the detectors' level with it.} 1480 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4200 0 0 {name=MNB1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4170 0 1 {name=l287 lab=vgb}
C {lab_pin.sym} 1500 4200 0 0 {name=l288 lab=vbn}
C {lab_pin.sym} 1540 4230 0 1 {name=l289 lab=nb1}
C {lab_pin.sym} 1540 4200 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4300 0 0 {name=MNB2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4270 0 1 {name=l291 lab=nb1}
C {lab_pin.sym} 1500 4300 0 0 {name=l292 lab=vbn}
C {lab_pin.sym} 1540 4330 0 1 {name=l293 lab=nb2}
C {lab_pin.sym} 1540 4300 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4400 0 0 {name=MNB3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4370 0 1 {name=l295 lab=nb2}
C {lab_pin.sym} 1500 4400 0 0 {name=l296 lab=vbn}
C {lab_pin.sym} 1540 4430 0 1 {name=l297 lab=nb3}
C {lab_pin.sym} 1540 4400 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4500 0 0 {name=MNB4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4470 0 1 {name=l299 lab=nb3}
C {lab_pin.sym} 1500 4500 0 0 {name=l300 lab=vbn}
C {lab_pin.sym} 1540 4530 0 1 {name=l301 lab=nb4}
C {lab_pin.sym} 1540 4500 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4600 0 0 {name=MNB5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4570 0 1 {name=l303 lab=nb4}
C {lab_pin.sym} 1500 4600 0 0 {name=l304 lab=vbn}
C {lab_pin.sym} 1540 4630 0 1 {name=l305 lab=nb5}
C {lab_pin.sym} 1540 4600 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4700 0 0 {name=MNB6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4670 0 1 {name=l307 lab=nb5}
C {lab_pin.sym} 1500 4700 0 0 {name=l308 lab=vbn}
C {lab_pin.sym} 1540 4730 0 1 {name=l309 lab=nb6}
C {lab_pin.sym} 1540 4700 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4800 0 0 {name=MNB7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4770 0 1 {name=l311 lab=nb6}
C {lab_pin.sym} 1500 4800 0 0 {name=l312 lab=vbn}
C {lab_pin.sym} 1540 4830 0 1 {name=l313 lab=nb7}
C {lab_pin.sym} 1540 4800 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4900 0 0 {name=MNB8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4870 0 1 {name=l315 lab=nb7}
C {lab_pin.sym} 1500 4900 0 0 {name=l316 lab=vbn}
C {lab_pin.sym} 1540 4930 0 1 {name=l317 lab=nb8}
C {lab_pin.sym} 1540 4900 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 5000 0 0 {name=MNB9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4970 0 1 {name=l319 lab=nb8}
C {lab_pin.sym} 1500 5000 0 0 {name=l320 lab=vbn}
C {lab_pin.sym} 1540 5030 0 1 {name=l321 lab=nb9}
C {lab_pin.sym} 1540 5000 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 5100 0 0 {name=MNB10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5070 0 1 {name=l323 lab=nb9}
C {lab_pin.sym} 1500 5100 0 0 {name=l324 lab=vbn}
C {lab_pin.sym} 1540 5130 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1540 5100 0 1 {name=l326 lab=vss}
T {tail reference, 10 uA, five units in series} 1700 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 4200 0 0 {name=MTR1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 4170 0 1 {name=l327 lab=tb}
C {lab_pin.sym} 1720 4200 0 0 {name=l328 lab=vbn}
C {lab_pin.sym} 1760 4230 0 1 {name=l329 lab=nt1}
C {lab_pin.sym} 1760 4200 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 4300 0 0 {name=MTR2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 4270 0 1 {name=l331 lab=nt1}
C {lab_pin.sym} 1720 4300 0 0 {name=l332 lab=vbn}
C {lab_pin.sym} 1760 4330 0 1 {name=l333 lab=nt2}
C {lab_pin.sym} 1760 4300 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 4400 0 0 {name=MTR3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 4370 0 1 {name=l335 lab=nt2}
C {lab_pin.sym} 1720 4400 0 0 {name=l336 lab=vbn}
C {lab_pin.sym} 1760 4430 0 1 {name=l337 lab=nt3}
C {lab_pin.sym} 1760 4400 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 4500 0 0 {name=MTR4 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 4470 0 1 {name=l339 lab=nt3}
C {lab_pin.sym} 1720 4500 0 0 {name=l340 lab=vbn}
C {lab_pin.sym} 1760 4530 0 1 {name=l341 lab=nt4}
C {lab_pin.sym} 1760 4500 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 4600 0 0 {name=MTR5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 4570 0 1 {name=l343 lab=nt4}
C {lab_pin.sym} 1720 4600 0 0 {name=l344 lab=vbn}
C {lab_pin.sym} 1760 4630 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1760 4600 0 1 {name=l346 lab=vss}
T {third and fourth gain stages, copies of the second, so 1 mV of detector difference steers the whole output current} 160 4110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MET l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4170 0 1 {name=l347 lab=et}
C {lab_pin.sym} 180 4200 0 0 {name=l348 lab=tn}
C {lab_pin.sym} 220 4230 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 220 4200 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4200 0 0 {name=MEP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4170 0 1 {name=l351 lab=en}
C {lab_pin.sym} 400 4200 0 0 {name=l352 lab=cp}
C {lab_pin.sym} 440 4230 0 1 {name=l353 lab=et}
C {lab_pin.sym} 440 4200 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4200 0 0 {name=MEN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4170 0 1 {name=l355 lab=ep}
C {lab_pin.sym} 620 4200 0 0 {name=l356 lab=cn}
C {lab_pin.sym} 660 4230 0 1 {name=l357 lab=et}
C {lab_pin.sym} 660 4200 0 1 {name=l358 lab=vss}
C {sg13g2_pr/rppd.sym} 860 4200 0 0 {name=REP w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 4170 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 860 4230 0 0 {name=l360 lab=ep}
C {sg13g2_pr/rppd.sym} 1080 4200 0 0 {name=REN w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 4170 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1080 4230 0 0 {name=l362 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4460 0 0 {name=MFT l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4430 0 1 {name=l363 lab=ft}
C {lab_pin.sym} 180 4460 0 0 {name=l364 lab=tn}
C {lab_pin.sym} 220 4490 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 220 4460 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4460 0 0 {name=MFP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4430 0 1 {name=l367 lab=fn}
C {lab_pin.sym} 400 4460 0 0 {name=l368 lab=ep}
C {lab_pin.sym} 440 4490 0 1 {name=l369 lab=ft}
C {lab_pin.sym} 440 4460 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4460 0 0 {name=MFN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4430 0 1 {name=l371 lab=fp}
C {lab_pin.sym} 620 4460 0 0 {name=l372 lab=en}
C {lab_pin.sym} 660 4490 0 1 {name=l373 lab=ft}
C {lab_pin.sym} 660 4460 0 1 {name=l374 lab=vss}
C {sg13g2_pr/rppd.sym} 860 4460 0 0 {name=RFP w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 4430 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 860 4490 0 0 {name=l376 lab=fp}
C {sg13g2_pr/rppd.sym} 1080 4460 0 0 {name=RFN w=0.5e-6 l=577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 4430 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1080 4490 0 0 {name=l378 lab=fn}