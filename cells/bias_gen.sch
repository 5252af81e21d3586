v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p102 lab=pd}
C {opin.sym} -400 120 0 0 {name=p103 lab=idet}
C {opin.sym} -400 160 0 0 {name=p104 lab=vbp}
C {opin.sym} -400 200 0 0 {name=p105 lab=vbpc}
C {opin.sym} -400 240 0 0 {name=p106 lab=vbn}
C {opin.sym} -400 280 0 0 {name=p107 lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vng}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vng}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {unit diode, W/L 2 at gm/Id 10 keeps the loop gain near 0.53} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2a w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=vng}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=nr}
C {lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {one of four units of MN1, K = 4} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2b w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l8 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vng}
C {lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {one of four units of MN1, K = 4} 1490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2c w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l12 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2080 0 0 0 {name=l13 sig_type=std_logic lab=vng}
C {lab_pin.sym} 2120 30 0 1 {name=l14 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2120 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {one of four units of MN1, K = 4} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN2d w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l16 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=vng}
C {lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {one of four units of MN1, K = 4} 2890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l20 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 290 0 1 {name=l21 sig_type=std_logic lab=vss}
T {38 squares, about 10 kOhm for Iref of 10 uA} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MP3 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l22 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 680 260 0 0 {name=l23 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 720 230 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 260 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {gm/Id 8, L 1u keeps the mirror-gate pole fast for a 25 ns wake} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MP4 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l26 sig_type=std_logic lab=vng}
C {lab_pin.sym} 1380 260 0 0 {name=l27 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1420 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 260 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {feeds MN1, same as MP3} 1490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP5 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l30 sig_type=std_logic lab=idet}
C {lab_pin.sym} 2080 260 0 0 {name=l31 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2120 230 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {idet copy, 1:1, its drain sits near the diode voltage of MP3} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=MP6 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 260 0 0 {name=l35 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2820 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 260 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {feeds the fine sink replica, 1:1} 2890 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP7 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -20 520 0 0 {name=l39 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 490 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {feeds the NMOS cascode diode, 1:1} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MNR1 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 520 0 0 {name=l43 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 550 0 1 {name=l44 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 720 520 0 1 {name=l45 sig_type=std_logic lab=vss}
T {replica cascode, L 1u for less DIBL} 790 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MNR0 w=12u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l46 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 1380 520 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l49 sig_type=std_logic lab=vss}
T {replica of fine_sink MN0, gm/Id 18} 1490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNB w=0.8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2080 520 0 0 {name=l51 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 550 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l53 sig_type=std_logic lab=vss}
T {diode sets vbnc so the replica MN0 sits at 0.10 V Vds at tt} 2190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MNP1a w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2780 520 0 0 {name=l55 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2820 550 0 1 {name=l56 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2820 520 0 1 {name=l57 sig_type=std_logic lab=vss}
T {sink for the coarse replica, copy of the replica cascode} 2890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNP1b w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 780 0 0 {name=l59 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 810 0 1 {name=l60 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 20 780 0 1 {name=l61 sig_type=std_logic lab=vss}
T {second unit, 20 uA in all} 90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MNP0a w=12u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l62 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 680 780 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 810 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l65 sig_type=std_logic lab=vss}
T {copy of MN0, 10 uA} 790 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MNP0b w=12u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l66 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1380 780 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 810 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l69 sig_type=std_logic lab=vss}
T {second unit, 20 uA charges C1 quickly at wake} 1490 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNQ1 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2080 780 0 0 {name=l71 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 810 0 1 {name=l72 sig_type=std_logic lab=nbq}
C {lab_pin.sym} 2120 780 0 1 {name=l73 sig_type=std_logic lab=vss}
T {sink for the PMOS cascode diode, copy of the replica cascode} 2190 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=MNQ0 w=12u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l74 sig_type=std_logic lab=nbq}
C {lab_pin.sym} 2780 780 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 810 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=l77 sig_type=std_logic lab=vss}
T {copy of MN0, 10 uA} 2890 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPR0 w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l78 sig_type=std_logic lab=npr}
C {lab_pin.sym} -20 1040 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1010 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {two fingers of coarse MP0, 1/4 at 20 uA} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MPR1 w=6u l=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 1040 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 1010 0 1 {name=l84 sig_type=std_logic lab=npr}
C {lab_pin.sym} 720 1040 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {two fingers of coarse MP1, 1/4} 790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MPB w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l86 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1040 0 0 {name=l87 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 1010 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1040 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {diode sets vbpc so MP0 has 0.19 V Vsd at tt} 1490 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l90 sig_type=std_logic lab=st}
C {lab_pin.sym} 2080 1040 0 0 {name=l91 sig_type=std_logic lab=vng}
C {lab_pin.sym} 2120 1070 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 1 {name=l93 sig_type=std_logic lab=vss}
T {pulls st low once the core runs} 2190 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=MS1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l94 sig_type=std_logic lab=st}
C {lab_pin.sym} 2780 1040 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1010 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1040 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.6 uA while awake} 2890 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l98 sig_type=std_logic lab=vpg}
C {lab_pin.sym} -20 1300 0 0 {name=l99 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 1330 0 1 {name=l100 sig_type=std_logic lab=nst}
C {lab_pin.sym} 20 1300 0 1 {name=l101 sig_type=std_logic lab=vss}
T {start-up kick on the mirror gate} 90 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MS4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l102 sig_type=std_logic lab=nst}
C {lab_pin.sym} 680 1300 0 0 {name=l103 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 720 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1300 0 1 {name=l105 sig_type=std_logic lab=vss}
T {blocks the kick in power-down} 790 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MI0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l106 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1380 1300 0 0 {name=l107 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l109 sig_type=std_logic lab=vss}
T {pd inverter} 1490 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MI1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l110 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2080 1300 0 0 {name=l111 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 1270 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {pd inverter} 2190 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MD0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 1 {name=l114 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2780 1300 0 0 {name=l115 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2820 1270 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1300 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {power-down switch} 2890 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MD1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l118 sig_type=std_logic lab=vng}
C {lab_pin.sym} -20 1560 0 0 {name=l119 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1590 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l121 sig_type=std_logic lab=vss}
T {power-down switch} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MD2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 1560 0 0 {name=l123 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 1590 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1560 0 1 {name=l125 sig_type=std_logic lab=vss}
T {power-down switch} 790 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MD3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l126 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1380 1560 0 0 {name=l127 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 1590 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1560 0 1 {name=l129 sig_type=std_logic lab=vss}
T {power-down switch} 1490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MD4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 1 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 1560 0 0 {name=l131 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 1530 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1560 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {power-down switch} 2190 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=MD5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1590 0 1 {name=l134 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2780 1560 0 0 {name=l135 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2820 1530 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1560 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {power-down switch} 2890 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1850 0 1 {name=l139 sig_type=std_logic lab=vbp}
T {0.6 pF holds vbp against the coarse switching} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1820 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1790 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1850 0 1 {name=l141 sig_type=std_logic lab=vbpc}
T {0.3 pF takes the charge of the coarse cascode gate} 790 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1820 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1790 0 1 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 1850 0 1 {name=l143 sig_type=std_logic lab=vss}
T {0.6 pF holds vbn against the fine switching} 1490 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1820 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l144 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2100 1850 0 1 {name=l145 sig_type=std_logic lab=vss}
T {0.3 pF, vbnc drives only replica gates} 2190 1760 0 0 0.2 0.2 {}
