v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 100 uA in, vbn 10 uA/um and vbp 5 uA/um at L = 0.5 um} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=ibias}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vbn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vss}
T {input diode, 100 uA at 10 uA/um} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=s0}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {4x copy feeds the PMOS diode, 400 uA} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {PMOS diode, 400 uA at 5 uA/um, so MP's mirror ratio is 20 and the diode's noise is low} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {MP0/8 feeds the output NMOS diode} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=dp}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=dn}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=vdd}
T {NMOS diode, 50 uA at 10 uA/um} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=vss}
T {RC filters, 20 kOhm and 10 pF, corner 0.8 MHz, keep diode noise out of the mirrors} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 200 280 0 0 {name=l22 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 300 280 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=l25 lab=dp}
C {lab_pin.sym} 500 280 0 0 {name=l26 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l28 lab=vbp}
T {wire loads} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 800 280 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 250 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 900 280 0 0 {name=l32 lab=vss}
T {degeneration 0.15 V, cuts the mirror's noise by about 2.5} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 510 0 0 {name=RS0 w=2e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 480 0 0 {name=l33 lab=s0}
C {lab_pin.sym} 200 540 0 0 {name=l34 lab=vss}
T {RS0/4} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 510 0 0 {name=RS1 w=8e-6 l=11.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 480 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 400 540 0 0 {name=l36 lab=vss}
