v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_dcoc: output low-pass and offset correction injector} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=sp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=sn}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=op}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=on}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vss}
T {low-pass, 250 kOhm, short to keep its capacitance off the output} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RFP w=0.5e-6 l=486.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=sp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=fp}
T {matched to RFP} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RFN w=0.5e-6 l=486.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=sn}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=fn}
T {94 pF across, pole 3.4 kHz, limits windup at light-on} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CF model=cap_cmim w=250e-6 l=250e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=fp}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=fn}
T {injector, 1 uA, long and wide for offset} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MIP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l7 lab=op}
C {lab_pin.sym} 840 0 0 0 {name=l8 lab=fp}
C {lab_pin.sym} 880 30 0 1 {name=l9 lab=si}
C {lab_pin.sym} 880 0 0 1 {name=l10 lab=vss}
T {matched to MIP} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MIN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 lab=on}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=fn}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=si}
C {lab_pin.sym} 1100 0 0 1 {name=l14 lab=vss}
T {injector tail, about 2 uA, 40 mV drop in the 40 kOhm bias resistors. Its loop gain holds the untrimmed offset near 10 mV at ss_hot} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTI l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=si}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=vss}
T {wire loads} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=CWF1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l19 lab=fp}
C {lab_pin.sym} 200 290 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 260 0 0 {name=CWF2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=fn}
C {lab_pin.sym} 420 290 0 0 {name=l22 lab=vss}
