v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota5t: NMOS input five-transistor OTA, tail from vbn} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vbn}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vss}
T {75 uA at 10 uA/um} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT l=0.5u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {weak inversion, low V_T keeps the tail 0.2 V} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=mir}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {matches M1} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {long L for output resistance} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 250 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 220 280 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vdd}
T {out up to vdd - 0.1 V} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=out}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vdd}
