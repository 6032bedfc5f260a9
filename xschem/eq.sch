v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eq: AC-coupled cascode pre-stage, degenerated pair with constant-gm tails} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=in}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} 0 -130 0 0 {name=p8 lab=vq}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vss}
T {signal pre-stage, 1.2 mA, gm 19 mS at gm/Id 16} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=0.13u w=240u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=cb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=gb}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {cascode, MB size, keeps Miller off out} 380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MC l=0.13u w=240u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=cb}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {load 293 Ohm, drop 0.35 V, gain 5} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RB w=8e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=pb}
T {coupling 10 pF, plate 50 fF on out} 820 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=CCB model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=gb}
C {lab_pin.sym} 860 30 0 0 {name=l12 lab=in}
T {gate bias 1 MOhm, corner 16 kHz} 1040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RGB w=0.5e-6 l=1975e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=vga}
C {lab_pin.sym} 1080 30 0 0 {name=l14 lab=gb}
T {reference pre-stage, MB/8, 150 uA} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MA l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=ca}
C {lab_pin.sym} 180 260 0 0 {name=l16 lab=vga}
C {lab_pin.sym} 220 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l18 lab=vss}
T {cascode, MC/8} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MCA l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=pa}
C {lab_pin.sym} 400 260 0 0 {name=l20 lab=vcas}
C {lab_pin.sym} 440 290 0 1 {name=l21 lab=ca}
C {lab_pin.sym} 440 260 0 1 {name=l22 lab=vss}
T {8 RB, same drop as RB} 600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RA w=1e-6 l=8.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=l24 lab=pa}
T {1 MOhm, same RC as the gate bias} 820 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 260 0 0 {name=RFA w=0.5e-6 l=1975e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=pa}
C {lab_pin.sym} 860 290 0 0 {name=l26 lab=paf}
T {10 pF, bias noise common to both sides} 1040 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 260 0 0 {name=CFA model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 230 0 0 {name=l27 lab=paf}
C {lab_pin.sym} 1080 290 0 0 {name=l28 lab=vss}
T {bias diode, MB/15 at 80 uA} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MD l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l29 lab=cd}
C {lab_pin.sym} 180 520 0 0 {name=l30 lab=vga}
C {lab_pin.sym} 220 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l32 lab=vss}
T {its cascode, so MD sees the V_DS of MB} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MCD l=0.13u w=16u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l33 lab=vga}
C {lab_pin.sym} 400 520 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 440 550 0 1 {name=l35 lab=cd}
C {lab_pin.sym} 440 520 0 1 {name=l36 lab=vss}
T {cascode bias 0.26 V above vga} 600 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=RCAS w=1e-6 l=12.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l37 lab=vcas}
C {lab_pin.sym} 640 550 0 0 {name=l38 lab=vga}
T {holds the cascode gate at high frequency} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 520 0 0 {name=CCAS model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l39 lab=vcas}
C {lab_pin.sym} 860 550 0 0 {name=l40 lab=vss}
T {80 uA, 4x MP1} 1040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MP4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l42 lab=gp4}
C {lab_pin.sym} 1100 550 0 1 {name=l43 lab=vcas}
C {lab_pin.sym} 1100 520 0 1 {name=l44 lab=vdd}
T {pair, 960 uA, gm 11.4 mS at 8.7 uA/um; wider than the core density, so the sources sit higher and the tails keep 61 mV at ss_hot} 160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M1 l=0.3u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 180 780 0 0 {name=l46 lab=paf}
C {lab_pin.sym} 220 810 0 1 {name=l47 lab=sa}
C {lab_pin.sym} 220 780 0 1 {name=l48 lab=vss}
T {pair, matched to M1} 380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M2 l=0.3u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 400 780 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 440 810 0 1 {name=l51 lab=sb}
C {lab_pin.sym} 440 780 0 1 {name=l52 lab=vss}
T {Rs 400 Ohm, set on the bench for the 1/0.6 shelf (4.1 dB at tt)} 600 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=RS w=8e-6 l=12.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l53 lab=ma}
C {lab_pin.sym} 640 810 0 0 {name=l54 lab=mb}
T {Cs 398 pF, Rs Cs = 159 ns, zero 1.0 MHz} 820 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 780 0 0 {name=CS model=cap_cmim w=121.31e-6 l=121.31e-6 m=18 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l55 lab=ma}
C {lab_pin.sym} 860 810 0 0 {name=l56 lab=mb}
T {RD in two halves of 192 Ohm, gm RD/2 = 2.2, the boost's ceiling. More raises the noise at ss_hot, and the model's dynamic range there falls below 50.3 dB} 1040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=RDA w=16e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l57 lab=sa}
C {lab_pin.sym} 1080 810 0 0 {name=l58 lab=ma}
C {sg13g2_pr/rppd.sym} 1240 780 0 0 {name=RDB w=16e-6 l=11.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 750 0 0 {name=LRDBa lab=mb}
C {lab_pin.sym} 1240 810 0 0 {name=LRDBb lab=sb}
T {CE 0.78 pF across each half of RD: with MQ off this is the fixed response, 701 MHz at ff_hot, which is now the narrowest corner} 1400 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=CEA model=cap_cmim w=22.86e-6 l=22.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=LCEAa lab=sa}
C {lab_pin.sym} 1440 810 0 0 {name=LCEAb lab=ma}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=CEB model=cap_cmim w=22.86e-6 l=22.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=LCEBa lab=mb}
C {lab_pin.sym} 1600 810 0 0 {name=LCEBb lab=sb}
T {CD 3.5 pF in each half, in series with a triode: only the HF zero moves with vq. Larger CD moves the zero below 100 MHz and lowers the 500 MHz boost at ss_hot} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=CDA model=cap_cmim w=48.61e-6 l=48.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l59 lab=sa}
C {lab_pin.sym} 200 1070 0 0 {name=l60 lab=qa}
C {sg13g2_pr/cap_cmim.sym} 280 1040 0 0 {name=CDB model=cap_cmim w=48.61e-6 l=48.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=LCDBa lab=sb}
C {lab_pin.sym} 280 1070 0 0 {name=LCDBb lab=qb}
T {MQ 160/0.13 um, 10 Ohm at vq = vdd at tt, off in the fixed mode (vq at vss). Sources on ma and mb, which CS ties to the network's quiet middle above 2 MHz, so the signal does not modulate V_GS} 160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=MQA l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=LMQAd lab=qa}
C {lab_pin.sym} 180 1180 0 0 {name=LMQAg lab=vq}
C {lab_pin.sym} 220 1210 0 1 {name=LMQAs lab=ma}
C {lab_pin.sym} 220 1180 0 1 {name=LMQAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MQB l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=LMQBd lab=qb}
C {lab_pin.sym} 280 1180 0 0 {name=LMQBg lab=vq}
C {lab_pin.sym} 320 1210 0 1 {name=LMQBs lab=mb}
C {lab_pin.sym} 320 1180 0 1 {name=LMQBb lab=vss}
T {load 272 Ohm, gm RL/(1 + gm RD/2) = 1.0 as before} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RLP w=4e-6 l=3.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 1070 0 0 {name=l62 lab=outp}
T {matched to RLP} 600 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=RLN w=4e-6 l=3.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1010 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 640 1070 0 0 {name=l64 lab=outn}
T {tail, 48x MT0, 960 uA} 820 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1040 0 0 {name=MTA l=1u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1010 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 840 1040 0 0 {name=l66 lab=gt}
C {lab_pin.sym} 880 1070 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 880 1040 0 1 {name=l68 lab=vss}
T {tail, 48x MT0, 960 uA} 1040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MTB l=1u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l69 lab=sb}
C {lab_pin.sym} 1060 1040 0 0 {name=l70 lab=gt}
C {lab_pin.sym} 1100 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 1040 0 1 {name=l72 lab=vss}
T {tail mirror diode, 20 uA} 160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MT0 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l73 lab=gt}
C {lab_pin.sym} 180 1300 0 0 {name=l74 lab=gt}
C {lab_pin.sym} 220 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l76 lab=vss}
T {constant-gm core, pair density, 20 uA} 380 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MG1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l77 lab=g1}
C {lab_pin.sym} 400 1300 0 0 {name=l78 lab=g1}
C {lab_pin.sym} 440 1330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l80 lab=vss}
T {K = 4} 600 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MG2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l81 lab=gp}
C {lab_pin.sym} 620 1300 0 0 {name=l82 lab=g1}
C {lab_pin.sym} 660 1330 0 1 {name=l83 lab=rb}
C {lab_pin.sym} 660 1300 0 1 {name=l84 lab=vss}
T {sets gm of MG1, tracks Rs} 820 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 1300 0 0 {name=RG w=1e-6 l=25.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 1270 0 0 {name=l85 lab=rb}
C {lab_pin.sym} 860 1330 0 0 {name=l86 lab=vss}
T {mirror diode, 2 uA/um} 1040 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MP1 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1060 1300 0 0 {name=l88 lab=gp}
C {lab_pin.sym} 1100 1330 0 1 {name=l89 lab=gp}
C {lab_pin.sym} 1100 1300 0 1 {name=l90 lab=vdd}
T {copy into MG1} 160 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1560 0 0 {name=MP2 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 180 1560 0 0 {name=l92 lab=gp}
C {lab_pin.sym} 220 1590 0 1 {name=l93 lab=g1}
C {lab_pin.sym} 220 1560 0 1 {name=l94 lab=vdd}
T {copy into the tail diode} 380 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MP3 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 400 1560 0 0 {name=l96 lab=gp}
C {lab_pin.sym} 440 1590 0 1 {name=l97 lab=gt}
C {lab_pin.sym} 440 1560 0 1 {name=l98 lab=vdd}
T {start-up bleed, about 1 uA} 600 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MSU l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l99 lab=gp}
C {lab_pin.sym} 620 1560 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 660 1590 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 660 1560 0 1 {name=l102 lab=vss}
T {CCB bottom plate on out} 820 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 1560 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l103 lab=in}
C {lab_pin.sym} 860 1590 0 0 {name=l104 lab=vss}
T {wire loads} 1040 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1560 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 1530 0 0 {name=l105 lab=pb}
C {lab_pin.sym} 1080 1590 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1820 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l107 lab=gb}
C {lab_pin.sym} 200 1850 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1820 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 420 1850 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=CW5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 640 1850 0 0 {name=l112 lab=vss}
T {Cs bottom plate, 0.48% of Cs} 820 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 1820 0 0 {name=CW6 model=cparasitic C=1.91p spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l113 lab=mb}
C {lab_pin.sym} 860 1850 0 0 {name=l114 lab=vss}
T {MP4's gate filtered, 200 kOhm and 10 pF: the bias core's noise otherwise reaches pb through vcas and MC} 160 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=RG4 w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2050 0 0 {name=LRG4a lab=gp}
C {lab_pin.sym} 200 2110 0 0 {name=LRG4b lab=gp4}
C {sg13g2_pr/cap_cmim.sym} 400 2080 0 0 {name=CG4 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2050 0 0 {name=LCG4a lab=vdd}
C {lab_pin.sym} 400 2110 0 0 {name=LCG4b lab=gp4}
