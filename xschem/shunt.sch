v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt: compression shunt MS, its drive from out, and the branches that cut the TIA gain under compression} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=in}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=vc}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=g}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vss}
T {pull-up from vc, sets the mean of MS: MS = 2 (MU - MD - V_g/RG)} 120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MU l=0.3u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l1 lab=g}
C {lab_pin.sym} 140 0 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 180 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l4 lab=vdd}
T {L 0.5 for low V_T, on over the whole window of out} 320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MD l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=g}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=out}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=sd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {330 Ohm, sets the AC share: G_s about 2 / (RD + 1/gm_MD), 1.7 mS at tt. Scale RD and 1/CD together to rescale} 520 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RD w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l9 lab=sd}
C {lab_pin.sym} 560 30 0 0 {name=l10 lab=vss}
T {0.68 pF, bypasses RD above 700 MHz: phase lead in the TIA loop, only while MS conducts} 520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 590 0 0 {name=CD model=cap_cmim w=21.2e-6 l=21.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 560 0 0 {name=l39 lab=sd}
C {lab_pin.sym} 560 620 0 0 {name=l40 lab=vss}
T {diode, MS mirrors it 1:2} 720 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MG l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=g}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=g}
C {lab_pin.sym} 780 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l14 lab=vss}
T {sinks up to 1.5 mA, 2 x MG} 920 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MS l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=in}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=g}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vss}
T {1.5 kOhm, keeps the drive gain low while MG carries little current} 1120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=RG w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l19 lab=g}
C {lab_pin.sym} 1160 30 0 0 {name=l20 lab=vss}
T {half copy of the pull-up, MU/2} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=MU2 l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 290 0 1 {name=l21 lab=h}
C {lab_pin.sym} 140 260 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 180 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 180 260 0 1 {name=l24 lab=vdd}
T {diode, sets the ML ratio} 320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MH l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l25 lab=h}
C {lab_pin.sym} 340 260 0 0 {name=l26 lab=h}
C {lab_pin.sym} 380 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l28 lab=vss}
T {2 kOhm, keeps ML off near rest} 520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 260 0 0 {name=RH w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 230 0 0 {name=l29 lab=h}
C {lab_pin.sym} 560 290 0 0 {name=l30 lab=vss}
T {0.6 pF, h stays slow} 720 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 260 0 0 {name=CH model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l31 lab=h}
C {lab_pin.sym} 760 290 0 0 {name=l32 lab=vss}
T {6 x MH, takes M1 current as vc falls} 920 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=ML l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l33 lab=out}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=h}
C {lab_pin.sym} 980 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l36 lab=vss}
T {copy of MG on g: carries half of MS, so the switch closes once MS sinks twice the reference} 120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 800 0 0 {name=MK l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 770 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 140 800 0 0 {name=l42 lab=g}
C {lab_pin.sym} 180 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 180 800 0 1 {name=l44 lab=vss}
T {a tenth of the bias cell's 5u/0.5u diode on vbn: a reference of 3 to 6 uA over the corners} 320 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=MB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l45 lab=rr}
C {lab_pin.sym} 340 580 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 380 610 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 380 580 0 1 {name=l70 lab=vss}
T {mirror diode, L 0.5 so that MQ copies it closely} 120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 580 0 0 {name=MR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 610 0 1 {name=l71 lab=rr}
C {lab_pin.sym} 140 580 0 0 {name=l72 lab=rr}
C {lab_pin.sym} 180 550 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 580 0 1 {name=l74 lab=vdd}
T {1:1 with MR, holds sense at vdd until MK carries more than the reference} 320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MQ l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l75 lab=sense}
C {lab_pin.sym} 340 800 0 0 {name=l76 lab=rr}
C {lab_pin.sym} 380 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l78 lab=vdd}
T {lifts enable to vdd under compression} 520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l47 lab=enable}
C {lab_pin.sym} 540 800 0 0 {name=l48 lab=sense}
C {lab_pin.sym} 580 770 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 800 0 1 {name=l50 lab=vdd}
T {47 kOhm, holds MA off in the dark} 720 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 800 0 0 {name=RE w=0.5u l=93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 770 0 0 {name=l51 lab=enable}
C {lab_pin.sym} 760 830 0 0 {name=l52 lab=vss}
T {5.4 pF, the load is resistive from 150 MHz. 10.8 pF raised the PRBS pwd at ss_cold} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 800 0 0 {name=CA model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l53 lab=out}
C {lab_pin.sym} 960 830 0 0 {name=l54 lab=load}
T {8u, source at vss so that the full vdd drives it. With RA about 200 Ohm at out: a heavier load raised the PRBS pwd, a lighter one lost margin} 1120 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=MA l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l55 lab=bottom}
C {lab_pin.sym} 1140 800 0 0 {name=l56 lab=enable}
C {lab_pin.sym} 1180 830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1180 800 0 1 {name=l58 lab=vss}
T {51 kOhm, keeps CA's lower side at vss while MA is off} 1320 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 800 0 0 {name=RB w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 770 0 0 {name=l59 lab=bottom}
C {lab_pin.sym} 1360 830 0 0 {name=l60 lab=vss}
T {100 Ohm, sets the load with less spread than R_on} 520 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1060 0 0 {name=RA w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1030 0 0 {name=l65 lab=load}
C {lab_pin.sym} 560 1090 0 0 {name=l66 lab=bottom}
T {1 pF to vdd: MK against the reference slews it in about 0.2 us, so the switch does not follow the data} 120 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1060 0 0 {name=CS model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1030 0 0 {name=l67 lab=sense}
C {lab_pin.sym} 160 1090 0 0 {name=l68 lab=vdd}
