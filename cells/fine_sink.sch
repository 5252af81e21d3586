v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p102 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p103 lab=vbnc}
C {ipin.sym} -400 160 0 0 {name=p104 lab=enb}
C {opin.sym} -400 200 0 0 {name=p105 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=15u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {12.5 uA sink at gm/Id 18, five fingers of the bias_gen replica density, so the fine phase fits 22 ns at ss_cold} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1 w=5u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=cg}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=nd}
C {lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {weak inversion keeps it saturated at out = 0.25 V, 5 um halves the Cgd that couples the gate step into out} 790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MX w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l8 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1420 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {holds nd near 0.5 V while off, MN1 then sits 0.5 V below its on bias} 1490 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MXP w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l13 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2120 30 0 1 {name=l14 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2120 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {feeds MX and caps the reverse current through MN1 while preset holds out at ground} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MO0 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l16 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {pulls okb to 20 mV while the bias runs} 2890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MO1 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=okb}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up turns MXP off at power-down, else nd leaks 180 nA through MN0 at ff_hot} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 260 0 0 {name=CK0 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 290 0 1 {name=l25 sig_type=std_logic lab=nd}
T {fast part of the nd kick, cuts MN1 within the NAND edge} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=CK1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l26 sig_type=std_logic lab=enx}
C {lab_pin.sym} 1400 290 0 1 {name=l27 sig_type=std_logic lab=nd}
T {rest of the nd kick, two inverters later, once MW0 has let go of sn} 1490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=CC model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 290 0 1 {name=l29 sig_type=std_logic lab=cg}
T {steps cg by about the replica offset at each edge, so cg starts at its on level} 2190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 260 0 0 {name=MI0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 2780 260 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 290 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=l33 sig_type=std_logic lab=vss}
T {enb inverter, drives CC and the switches} 2890 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MI1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 550 0 1 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 520 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {enb inverter} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l38 sig_type=std_logic lab=enx}
C {lab_pin.sym} 680 520 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 550 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 520 0 1 {name=l41 sig_type=std_logic lab=vss}
T {second inverter, drives CK1} 790 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MI3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 550 0 1 {name=l44 sig_type=std_logic lab=enx}
C {lab_pin.sym} 1420 520 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {second inverter} 1490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MW0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2080 520 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 550 0 1 {name=l48 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2120 520 0 1 {name=l49 sig_type=std_logic lab=vss}
T {booster senses nd while on} 2190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MW1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l50 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2780 520 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 550 0 1 {name=l52 sig_type=std_logic lab=ndr}
C {lab_pin.sym} 2820 520 0 1 {name=l53 sig_type=std_logic lab=vss}
T {booster senses the replica while off} 2890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MR0 w=3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l54 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 780 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l57 sig_type=std_logic lab=vss}
T {a fifth of MN0, sets the nd target} 90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MR1 w=0.9u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 780 0 0 {name=l59 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 810 0 1 {name=l60 sig_type=std_logic lab=nref}
C {lab_pin.sym} 720 780 0 1 {name=l61 sig_type=std_logic lab=vss}
T {0.9 um sets nref 16 mV above the bias replica, the error the booster loses while it tracks the ramp} 790 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MQ0 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l62 sig_type=std_logic lab=ndr}
C {lab_pin.sym} 1380 780 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 810 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l65 sig_type=std_logic lab=vss}
T {replica current while off, a twentieth of the on value, so cg rests 0.1 to 0.15 V below its on level} 1490 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MQ1 w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 780 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 810 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l69 sig_type=std_logic lab=vss}
T {rest of the replica current, so the replica matches MN1 density while on} 2190 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 780 0 0 {name=MQ2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l70 sig_type=std_logic lab=ndr}
C {lab_pin.sym} 2780 780 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 810 0 1 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2820 780 0 1 {name=l73 sig_type=std_logic lab=vss}
T {switches MQ1 in while on} 2890 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MQ3 w=1.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l74 sig_type=std_logic lab=dq}
C {lab_pin.sym} -20 1040 0 0 {name=l75 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 1070 0 1 {name=l76 sig_type=std_logic lab=ndr}
C {lab_pin.sym} 20 1040 0 1 {name=l77 sig_type=std_logic lab=vss}
T {replica cascode, 5.2 uA at MN1 density while on} 90 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MQ4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1040 0 0 {name=l79 sig_type=std_logic lab=dq}
C {lab_pin.sym} 720 1070 0 1 {name=l80 sig_type=std_logic lab=dq}
C {lab_pin.sym} 720 1040 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {holds the replica drain near 0.6 V at tt, so its DIBL matches MN1} 790 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=MB0 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l82 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 1040 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1070 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1040 0 1 {name=l85 sig_type=std_logic lab=vss}
T {booster bias, 2.4 uA at tt} 1490 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MB1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1040 0 0 {name=l87 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 1070 0 1 {name=l88 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 1040 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {PMOS bias diode} 2190 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=MB2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l90 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2780 1040 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 1070 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1040 0 1 {name=l93 sig_type=std_logic lab=vss}
T {cascode bias} 2890 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MB3 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l95 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1330 0 1 {name=l96 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1300 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {long diode leaves MU0 and MU1 0.2 V at tt, 0.13 V at ss_cold} 90 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MS0 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1300 0 0 {name=l99 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1330 0 1 {name=l100 sig_type=std_logic lab=sa}
C {lab_pin.sym} 720 1300 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {follower load} 790 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MS1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1300 0 0 {name=l103 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 1330 0 1 {name=l104 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1420 1300 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {follower load} 1490 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MF0 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l106 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2080 1300 0 0 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l109 sig_type=std_logic lab=sa}
T {follower in its own well lifts sn by 0.45 V into the pair range} 2190 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MF1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l110 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2780 1300 0 0 {name=l111 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2820 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=l113 sig_type=std_logic lab=sr}
T {follower in its own well lifts nref} 2890 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MT0 w=6u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1560 0 0 {name=l115 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1590 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l117 sig_type=std_logic lab=vss}
T {pair tail, 5.8 uA at tt} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MD0 w=2u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l118 sig_type=std_logic lab=p0}
C {lab_pin.sym} 680 1560 0 0 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} 720 1590 0 1 {name=l120 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 1560 0 1 {name=l121 sig_type=std_logic lab=vss}
T {small pair keeps the follower and fold poles well above the crossing} 790 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MD1 w=2u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l122 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 1560 0 0 {name=l123 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1420 1590 0 1 {name=l124 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 1560 0 1 {name=l125 sig_type=std_logic lab=vss}
T {pair} 1490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MU0 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1560 0 0 {name=l127 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 1590 0 1 {name=l128 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2120 1560 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {fold source, 4.3 uA against 2.9 uA of pair current, same L as MB1 so the ratio holds over corners} 2190 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1560 0 0 {name=MU1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1560 0 0 {name=l131 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2820 1590 0 1 {name=l132 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2820 1560 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {fold source} 2890 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MK0 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l134 sig_type=std_logic lab=p0}
C {lab_pin.sym} -20 1820 0 0 {name=l135 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1850 0 1 {name=l136 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 1820 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {PMOS cascode, its Early voltage is over ten times the NMOS one} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1820 0 0 {name=MK1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 1 {name=l138 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 1820 0 0 {name=l139 sig_type=std_logic lab=pc}
C {lab_pin.sym} 720 1850 0 1 {name=l140 sig_type=std_logic lab=mg}
C {lab_pin.sym} 720 1820 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {PMOS cascode} 790 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=MC0 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 1 {name=l142 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1380 1820 0 0 {name=l143 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 1850 0 1 {name=l144 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1420 1820 0 1 {name=l145 sig_type=std_logic lab=vss}
T {long and wide so f0 sits near 0.25 V and MM0 keeps its output resistance} 1490 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MC1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l146 sig_type=std_logic lab=mg}
C {lab_pin.sym} 2080 1820 0 0 {name=l147 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2120 1850 0 1 {name=l148 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2120 1820 0 1 {name=l149 sig_type=std_logic lab=vss}
T {NMOS cascode} 2190 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=MM0 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 1 {name=l150 sig_type=std_logic lab=f0}
C {lab_pin.sym} 2780 1820 0 0 {name=l151 sig_type=std_logic lab=mgf}
C {lab_pin.sym} 2820 1850 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1820 0 1 {name=l153 sig_type=std_logic lab=vss}
T {mirror output, L = 2 um for its output resistance} 2890 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MM1 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l154 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 2080 0 0 {name=l155 sig_type=std_logic lab=mg}
C {lab_pin.sym} 20 2110 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l157 sig_type=std_logic lab=vss}
T {mirror input} 90 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2080 0 0 {name=MRF w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l158 sig_type=std_logic lab=mg}
C {lab_pin.sym} 680 2080 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2110 0 1 {name=l160 sig_type=std_logic lab=mgf}
C {lab_pin.sym} 720 2080 0 1 {name=l161 sig_type=std_logic lab=vss}
T {about 1 MOhm, with CF keeps the mirror path below the loop crossing} 790 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2080 0 0 {name=CF model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2050 0 1 {name=l162 sig_type=std_logic lab=mgf}
C {lab_pin.sym} 1400 2110 0 1 {name=l163 sig_type=std_logic lab=vss}
T {mirror filter, without it the phase margin falls to 20 degrees} 1490 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=CG model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l164 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2100 2110 0 1 {name=l165 sig_type=std_logic lab=vss}
T {dominant pole of both loops, 53 MHz crossing at tt} 2190 2020 0 0 0.2 0.2 {}
