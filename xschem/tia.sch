v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: shunt-feedback TIA, M1 common source with PMOS load and rppd feedback} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=in}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=vbp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vss}
T {gm 51 mS at 6 mA, W kept small for C_gd} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l4 lab=vss}
T {6.2 mA from vbp at 4 uA/um, L 0.5 for the mirror ratio and r_o} 320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP l=0.5u w=1600u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {1.35 kOhm, 700 MHz at ss_hot with C_gd of M1 across it} 520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=Rf w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 560 30 0 0 {name=l10 lab=in}
