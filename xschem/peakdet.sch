v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet: minimum detector, divider level shift, active diode, hold cap, droop source} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=sig}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=pk}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vss}
T {100 kOhm, divider 0.5 with R2} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=sig}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=ls}
T {100 kOhm, with R1 about 5 uA from sig} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=ls}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {3 uA shifts ls down 0.15 V} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=ls}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {94 fF, R1 C1 = R2 (C2 + 20 fF)} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=sig}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=ls}
T {74 fF, keeps the divider flat} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=ls}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {follower, weak inversion at 3 uA} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l13 lab=pk}
C {lab_pin.sym} 180 250 0 0 {name=l14 lab=ls}
C {lab_pin.sym} 220 280 0 1 {name=l15 lab=x}
C {lab_pin.sym} 220 250 0 1 {name=l16 lab=pk}
T {3 uA, above the droop: M2 acts on attack only} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MX l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l17 lab=x}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l20 lab=vss}
T {pulls pk down, sinks 100s of uA} 560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l21 lab=pk}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=x}
C {lab_pin.sym} 620 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l24 lab=vss}
T {1.26 pF hold, droop 2 mV/ns} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CH model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l25 lab=pk}
C {lab_pin.sym} 800 280 0 0 {name=l26 lab=vss}
T {2.5 uA droop, tau about 30 ns} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 1020 280 0 1 {name=l29 lab=pk}
C {lab_pin.sym} 1020 250 0 1 {name=l30 lab=vdd}
