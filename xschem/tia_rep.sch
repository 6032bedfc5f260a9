v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_rep: dark replica of the TIA at 1/8 scale} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=ref}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=vc}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vbp}
C {iopin.sym} 0 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -100 0 0 {name=p5 lab=vss}
T {M1/8} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l1 lab=ref}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=rin}
C {lab_pin.sym} 180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l4 lab=vss}
T {MP/8} 320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP l=0.5u w=200u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=ref}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {8 Rf} 520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=Rf w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 560 30 0 0 {name=l10 lab=rin}
T {2.4 pF, dominant pole keeps the replica loop stable} 720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 760 30 0 0 {name=l12 lab=vss}
T {wire load} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 260 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 230 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 160 290 0 0 {name=l18 lab=vss}
T {ML branch of the shunt at 1/8, so ref follows the dark level that ML sets and no latch forms} 120 340 0 0 0.2 0.2 {}
T {MU2/8, 9.4u} 120 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 460 0 0 {name=MU2 l=0.3u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 140 460 0 0 {name=l20 lab=vc}
C {lab_pin.sym} 180 490 0 1 {name=l21 lab=h}
C {lab_pin.sym} 180 460 0 1 {name=l22 lab=vdd}
T {MH/8} 320 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 460 0 0 {name=MH l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l23 lab=h}
C {lab_pin.sym} 340 460 0 0 {name=l24 lab=h}
C {lab_pin.sym} 380 490 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 380 460 0 1 {name=l26 lab=vss}
T {8 RH, 17 kOhm} 520 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 460 0 0 {name=RH w=1u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 430 0 0 {name=l27 lab=h}
C {lab_pin.sym} 560 490 0 0 {name=l28 lab=vss}
T {CH/8} 720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 460 0 0 {name=CH model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 430 0 0 {name=l29 lab=h}
C {lab_pin.sym} 760 490 0 0 {name=l30 lab=vss}
T {ML/8} 920 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=ML l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l31 lab=ref}
C {lab_pin.sym} 940 460 0 0 {name=l32 lab=h}
C {lab_pin.sym} 980 490 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 980 460 0 1 {name=l34 lab=vss}
